* startup: 10 us supply ramp, the slicer settles low, then a -40 dBm pulse is sliced
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
iref vdda iref 1u
rrate rate vdda 1k

* antenna: 2 us of carrier at -40 dBm available from 50 ohm, 1.1 ms after the ramp starts
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
venv env 0 pwl(0 0 1.1m 0 1.10001m 1 1.10201m 1 1.10202m 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate dout bbout bbout vdda 0 vddd 0 prelume_analog

.control
save v(dout) v(vddd) v(bbout) v(xana.thr) v(xana.xamp.inn) v(xana.xamp.inp) v(env)
tran 20n 1.104m 0 20n
* settled: bbout, thr and both amplifier inputs stay within 20 mV of their final
* values, and DOUT stays low, up to the pulse
let window = (time gt 10u) and (time lt 1.099m)
meas tran bbout_ref find v(bbout) at=1.099m
meas tran inn_ref find v(xana.xamp.inn) at=1.099m
meas tran inp_ref find v(xana.xamp.inp) at=1.099m
meas tran thr_ref find v(xana.thr) at=1.099m
let moving = (abs(v(bbout) - bbout_ref) gt 0.02) or (abs(v(xana.xamp.inn) - inn_ref) gt 0.02) or (abs(v(xana.xamp.inp) - inp_ref) gt 0.02) or (abs(v(xana.thr) - thr_ref) gt 0.02)
let high = v(dout) gt 0.5 * v(vddd)
let last_bad = vecmax(time * window * (moving or high))
let settle_us = 1e6 * (last_bad gt 10u) * abs(last_bad - 10u)
print settle_us
print bbout_ref
let pulse = (time gt 1.1m) and (time lt 1.103m)
let pulse_sliced = vecmax(pulse * high)
print pulse_sliced
.endc
