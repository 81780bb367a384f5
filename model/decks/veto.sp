* veto: peak follower and veto of the comparator, bbout stepped up to its rail and back to idle

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u

* bbout in four steps from idle to its upper rail, 0.5 us each and 1 us at the top, then down to
* idle at 4 V/us, about the slope at which bbout leaves its rail after a strong one
.param step = {(bbout_high - bbout_idle) / 4}
.param t_fall = {3.5u + (bbout_high - bbout_idle) / 4e6}
vthr thr 0 {thr_idle}
vbbout bbout 0 pwl(0 {bbout_idle} 1u {bbout_idle} 1.01u {bbout_idle + step} 1.5u {bbout_idle + step}
+ 1.51u {bbout_idle + 2 * step} 2u {bbout_idle + 2 * step} 2.01u {bbout_idle + 3 * step}
+ 2.5u {bbout_idle + 3 * step} 2.51u {bbout_high} 3.5u {bbout_high} {t_fall} {bbout_idle} 9u {bbout_idle})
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
.csparam t_top = {3.5u}

.control
tran 5n 9u

* pk against bbout at idle and at the end of each step
meas tran veto_bbout_0 find v(bbout) at=0.99u
meas tran veto_pk_0 find v(xcmp.pk) at=0.99u
meas tran veto_bbout_1 find v(bbout) at=1.49u
meas tran veto_pk_1 find v(xcmp.pk) at=1.49u
meas tran veto_bbout_2 find v(bbout) at=1.99u
meas tran veto_pk_2 find v(xcmp.pk) at=1.99u
meas tran veto_bbout_3 find v(bbout) at=2.49u
meas tran veto_pk_3 find v(xcmp.pk) at=2.49u
meas tran veto_bbout_4 find v(bbout) at=3.49u
meas tran veto_pk_4 find v(xcmp.pk) at=3.49u
print veto_bbout_0 veto_pk_0 veto_bbout_1 veto_pk_1 veto_bbout_2 veto_pk_2
print veto_bbout_3 veto_pk_3 veto_bbout_4 veto_pk_4

* bbout and pk where the falling bbout forces DOUT low
meas tran veto_at_bbout find v(bbout) when v(dout)=$&half fall=1
meas tran veto_at_pk find v(xcmp.pk) when v(dout)=$&half fall=1
let veto_trip_mv = 1000 * (veto_at_bbout - veto_at_pk)
print veto_at_bbout veto_at_pk veto_trip_mv

* pk's decay with bbout back at idle, 50 to 250 mV below its top, and the pk at which the veto lets go
let decay_start = veto_pk_4 - 0.05
let decay_end = veto_pk_4 - 0.25
meas tran veto_t1 when v(xcmp.pk)=$&decay_start fall=1 from=$&t_top
meas tran veto_t2 when v(xcmp.pk)=$&decay_end fall=1 from=$&t_top
let veto_decay_v_per_us = 0.2 / (veto_t2 - veto_t1) / 1e6
meas tran veto_floor_v find v(xcmp.pk) when v(xcmp.veto)=$&half fall=1 from=$&t_top
print veto_decay_v_per_us veto_floor_v
.endc
.end
