* threshold: averager and leak bandwidth from bbout to thr, and thr's drift through a run of ones

vdda vdda 0 {vdd}
iref vdda iref 1u

* bbout at its idle level from the chain run; DOUT low (averager on), leak off and no hold to start
* At 1 us DOUT goes high and bbout steps by a one of hold_step, which thr must not follow with the leak off;
* it moves only by the leakage on its node.
vbbout bbout 0 dc {bbout_idle} ac 1 pwl(0 {bbout_idle} 1u {bbout_idle} 1.01u {bbout_idle + hold_step})
vdout dout 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
vleak leak_n 0 {vdd}
vhold hold 0 0

xbias iref vb iamp icmp ioff bbout ithr por vdda 0 bias
xthr bbout dout ioff ithr thr hold leak_n por vdda 0 threshold
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
cwire_thr thr 0 15f
cwire_ioff ioff 0 20f

.csparam supply = {vdd}
.csparam t_run = {1.01u + hold_span}
.csparam span = {hold_span}

.control
op
ac dec 40 0.1 10meg
wrdata threshold_on.txt v(thr)

* thr through the run of ones, leak off
tran 100n $&t_run
meas tran thr_start find v(thr) at=0.9u
meas tran thr_held find v(thr) at=$&t_run
let thr_drift = (thr_held - thr_start) / $&span
print thr_drift

* the leak alone, with DOUT high and the leak on
alter vdout dc=$&supply
alter vleak dc=0
op
ac dec 40 0.1 10meg
wrdata threshold_off.txt v(thr)

.endc
.end
