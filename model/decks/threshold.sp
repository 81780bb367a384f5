* threshold: averager and leak bandwidth from bbout to thr, and thr's drift through a run of ones

vdda vdda 0 {vdd}
iref vdda iref 1u

* bbout at its idle level from the chain run; DOUT low (averager on), leak off and no hold to start
* At 1 us DOUT goes high and bbout steps by a one of hold_step, which thr must not follow with the leak off;
* it moves only by the leakage on its node.
vbbout bbout 0 dc {bbout_idle} ac 1 pwl(0 {bbout_idle} 1u {bbout_idle} 1.01u {bbout_idle + hold_step})
vdout dout 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
vleak leak_n 0 dc {vdd} pwl(0 {vdd} {1.01u + hold_span} {vdd} {1.02u + hold_span} 0)
vrate_n rate_n 0 {(1 - rate) * vdd}
vhold hold 0 0

xbias iref vb iamp icmp ioff bbout ithr rate_n por pore vdda 0 bias
xthr bbout dout ioff ithr thr hold leak_n por vdda 0 threshold
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
cwire_thr thr 0 15f
cwire_ioff ioff 0 20f

.csparam t_run = {1.01u + hold_span}
.csparam t_leak = {3u + hold_span}
.csparam t_stop = {21u + hold_span}
.csparam t_leak_end = {20u + hold_span}
.csparam span = {hold_span}

.control
op
ac dec 40 0.1 10meg
wrdata threshold_on.txt v(thr)

* thr through the run of ones, leak off, then with the leak on
* With DOUT high the averager's mirror output sits with its source on DOUT, so the leak can only
* pull thr up, at the slope of half its tail on cavg.
tran 100n $&t_stop
meas tran thr_start find v(thr) at=0.9u
meas tran thr_held find v(thr) at=$&t_run
let thr_drift = (thr_held - thr_start) / $&span
meas tran thr_leak_start find v(thr) at=$&t_leak
meas tran thr_leak_end find v(thr) at=$&t_leak_end
let leak_slope = (thr_leak_end - thr_leak_start) / ($&t_leak_end - $&t_leak)
print thr_drift leak_slope

.endc
.end
