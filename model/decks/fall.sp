* fall: DOUT after a one at the strongest input at 125 kb/s, with thr as the slicer sees it moved toward bbout by shift

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate 0 0
vrate_n rate_n 0 {vdd}
vhold hold 0 0
* The leak is on in the operating point, as in the correlator's reset, and off from 1 us. With
* it off there, a state with DOUT high and thr far under bbout also solves.
vleak leak_n 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})

* bbout at its upper rail for one bit, held there for exit after the carrier stops, then down
* to idle at 4 V/us, about the slope at which it leaves the rail
.param bit = 8u
.param t_on = 5u
.param t_off = {t_on + bit}
.param t_fall = {t_off + exit}
vbbout bbout 0 pwl(0 {bbout_idle} {t_on} {bbout_idle} {t_on + 50n} {bbout_high} {t_fall} {bbout_high}
+ {t_fall + (bbout_high - bbout_idle) / 4e6} {bbout_idle})

xbias iref vb iamp icmp ioff bbout ithr rate_n por pore vdda 0 bias
xthr bbout dout ioff ithr thr hold leak_n por vdda 0 threshold
vshift thr thr_slicer {-shift}
xcmp bbout thr_slicer icmp hold rate dout vdda 0 vddd 0 comparator
vpark_amp iamp vdda 0
cwire_thr thr 0 15f
cwire_dout dout 0 20f

.csparam half = {vdd / 2}
.csparam t_off = {t_off}
.csparam t_stop = {t_off + 2 * bit}
.csparam bit = {bit}

.control
tran 10n $&t_stop
meas tran fall_dout_rise when v(dout)=$&half rise=1
meas tran fall_dout_last when v(dout)=$&half fall=last
meas tran fall_dout_end find v(dout) at=$&t_stop
let fall_bits = (fall_dout_last - $&t_off) / $&bit
let fall_rise_bits = (fall_dout_rise - 5u) / $&bit
let fall_end_share = fall_dout_end / (2 * $&half)
print fall_bits fall_rise_bits fall_end_share
.endc
.end
