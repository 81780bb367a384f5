* comparator: trip points of the slicer input against thr, rising and falling, at rate 1

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u

* thr at its idle level from the chain run; bbout swept 15 mV either side of it at 3 mV/us, then
* stepped in 10 ns from idle to 40 mV above thr and back, where the veto must stay off
vthr thr 0 {thr_idle}
vbbout bbout 0 pwl(0 {thr_idle - 15m} 1u {thr_idle - 15m} 11u {thr_idle + 15m} 21u {thr_idle - 15m}
+ 21.5u {bbout_idle} 22u {bbout_idle} 22.01u {thr_idle + 40m} 23u {thr_idle + 40m}
+ 23.01u {bbout_idle} 24u {bbout_idle})
vhold hold 0 0

xbias iref vb iamp icmp ioff isink ithr rate_n por pore vdda 0 bias
vrate_n rate_n 0 0
xcmp bbout thr icmp hold vdda dout vdda 0 vddd 0 comparator
vpark_amp iamp vdda 0
vpark_thr ithr vdda 0
vpark_off ioff 0 0
vpark_sink isink vdda 0
cwire_dout dout 0 20f

.csparam half = {vdd / 2}
.csparam thr_ref = {thr_idle}

.control
* The band filter's own delay is a pole of the model, so trips and delays are taken at its output.
* On this ramp the trip points include the comparator's delay, so they sit wider apart than the
* static hysteresis, which is gone at ff, 1.08 V and 85 C. The model's slicer latches at them.
tran 10n 24u
meas tran trip_up find v(xcmp.band) when v(dout)=$&half rise=1
meas tran trip_down find v(xcmp.band) when v(dout)=$&half fall=1
meas tran rise_delay trig v(xcmp.band) val=$&thr_ref rise=1 td=21.9u targ v(dout) val=$&half rise=1 td=21.9u
meas tran fall_delay trig v(xcmp.band) val=$&thr_ref fall=1 td=22.9u targ v(dout) val=$&half fall=1 td=22.9u
meas tran veto_top max v(xcmp.veto) from=21.9u to=24u
let veto_share = veto_top / (2 * $&half)
let comparator_rise_ns = 1e9 * rise_delay
let comparator_fall_ns = 1e9 * fall_delay
print comparator_rise_ns comparator_fall_ns veto_share
let trip_up_mv = 1000 * (trip_up - thr_ref)
let trip_down_mv = 1000 * (trip_down - thr_ref)
print trip_up_mv trip_down_mv
.endc
.end
