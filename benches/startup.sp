* startup: 10 us supply ramp, the slicer settles low, then a -40 dBm pulse is sliced
.include ../cells/prelume_analog.spice
.param ramp = 10u
.csparam ramp = {ramp}

* supplies
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
iref vdda iref 1u
rrate rate vdda 1k

* antenna: 0.3 us of carrier at -40 dBm available from 50 ohm, 1.09 ms after the ramp ends.
* DOUT rises 0.03 to 0.15 us after the carrier over levels and corners (make eye), and every us of
* carrier costs about 55k points.
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
.param pulse_at = {ramp + 1.09m}
venv env 0 pwl(0 0 {pulse_at} 0 {pulse_at + 10n} 1 {pulse_at + 0.31u} 1 {pulse_at + 0.32u} 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
save v(dout) v(vddd) v(bbout) v(xana.thr) v(xana.xamp.inn) v(xana.xamp.inp) v(env)
let t_stop = ramp + 1.091m
let t_ref = ramp + 1.089m
let t_pulse = ramp + 1.09m
* 50 ns ceiling: the start-up switches' kick moves the amplifier's inputs in tens of nanoseconds,
* and with 200 ns ngspice stopped there on a time step too small in about one mismatch sample in
* ten (as in startup_rest).
* The pulse's carrier took four fifths of the points under gear. The trapezoidal rule, as in the
* carrier benches, takes a third of them away.
option method=trap
tran 50n $&t_stop 0 50n
* settled: bbout, thr and both amplifier inputs stay within 20 mV of their final
* values, and DOUT stays low, up to the pulse
let window = (time gt ramp) and (time lt t_ref)
meas tran bbout_ref find v(bbout) at=$&t_ref
meas tran inn_ref find v(xana.xamp.inn) at=$&t_ref
meas tran inp_ref find v(xana.xamp.inp) at=$&t_ref
meas tran thr_ref find v(xana.thr) at=$&t_ref
let moving = (abs(v(bbout) - bbout_ref) gt 0.02) or (abs(v(xana.xamp.inn) - inn_ref) gt 0.02) or (abs(v(xana.xamp.inp) - inp_ref) gt 0.02) or (abs(v(xana.thr) - thr_ref) gt 0.02)
let high = v(dout) gt 0.5 * v(vddd)
let last_bad = vecmax(time * window * (moving or high))
let settle_us = 1e6 * (last_bad gt ramp) * abs(last_bad - ramp)
print settle_us
print bbout_ref
let pulse = (time gt t_pulse) and (time lt t_pulse + 1u)
let pulse_sliced = vecmax(pulse * high)
print pulse_sliced
.endc
