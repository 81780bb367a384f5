* startup_rest: 10 us supply ramp, no RF; where the amplifier rests 60 us after it
* rest_mv is the charge that the start-up leaves on Cf against the other side, as a voltage at bbout:
* (inn - fb) - (inp - ref). The pseudo-resistors carry equal drops at rest, so it is bbout's distance
* from the level they settle it to, without the input pair's offset. They remove it only over
* tens of milliseconds at ss_cold, so it has to be small when the power-on pulse ends. That is 20 to
* 29 us after the ramp, and the figure is read 30 us later, when nothing at the inputs moves but the
* pseudo-resistors. Read at 250 us instead, the failing samples of the circuit before the kicked
* switches gave the same to 1 mV; at ff_hot the pseudo-resistors take a few mV off by then.
* One rate: nothing in the amplifier or its start-up changes with RATE.
.include ../cells/prelume_analog.spice
.param ramp = 10u
.csparam ramp = {ramp}

* supplies
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
iref vdda iref 1u
rrate rate vdda 1k

* antenna: the 50 ohm source with no carrier
rsrc rfin 0 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
save v(bbout) v(xana.xamp.inn) v(xana.xamp.inp) v(xana.xamp.ref)
let t_rest = ramp + 60u
* 50 ns ceiling: the start-up switches' kick moves the inputs in tens of nanoseconds, and with a
* 200 ns ceiling ngspice stopped there on a time step too small in about one mismatch sample in
* ten (100 ns: 3 of 210 runs; 50 ns: none of 210 runs over five corners, gear and trapezoidal,
* scratch runs).
tran 50n $&t_rest 0 50n
meas tran bbout_rest find v(bbout) at=$&t_rest
meas tran inn_rest find v(xana.xamp.inn) at=$&t_rest
meas tran inp_rest find v(xana.xamp.inp) at=$&t_rest
meas tran ref_rest find v(xana.xamp.ref) at=$&t_rest
let rest_mv = 1e3 * abs((inn_rest - bbout_rest) - (inp_rest - ref_rest))
print rest_mv
.endc
