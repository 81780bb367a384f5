* comparator: trip points of bbout against thr, rising and falling

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u

* thr at its idle level from the chain run; bbout swept 15 mV either side of it, slowly
vthr thr 0 {thr_idle}
vbbout bbout 0 pwl(0 {thr_idle - 15m} 1u {thr_idle - 15m} 11u {thr_idle + 15m} 21u {thr_idle - 15m})
vhold hold 0 0

xbias iref vdda vb iamp icmp ioff isink ithr por vdda 0 bias
xcmp bbout thr icmp hold dout vdda 0 vddd 0 comparator
vpark_amp iamp vdda 0
vpark_thr ithr vdda 0
vpark_off ioff 0 0
vpark_sink isink vdda 0
cwire_dout dout 0 20f

.csparam half = {vdd / 2}
.csparam thr_ref = {thr_idle}

.control
tran 20n 21u
meas tran trip_up find v(bbout) when v(dout)=$&half rise=1
meas tran trip_down find v(bbout) when v(dout)=$&half fall=1
let trip_up_mv = 1000 * (trip_up - thr_ref)
let trip_down_mv = 1000 * (trip_down - thr_ref)
print trip_up_mv trip_down_mv
.endc
.end
