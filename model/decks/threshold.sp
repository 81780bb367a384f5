* threshold: averager and leak bandwidth from bbout to thr, DOUT low and high, both rates

vdda vdda 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {vdd}
rrate rate_src rate 1k

* bbout at its idle level from the chain run; DOUT low (averager on) to start
vbbout bbout 0 dc {bbout_idle} ac 1
vdout dout 0 0

xbias iref rate vb iamp icmp ioff bbout ithr por vdda 0 bias
xthr bbout dout ioff ithr thr hold rate por vdda 0 threshold
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
cwire_thr thr 0 15f
cwire_ioff ioff 0 20f

.csparam supply = {vdd}

.control
op
ac dec 40 0.1 10meg
wrdata threshold_on_rate1.txt v(thr)
alter vdout dc=$&supply
op
ac dec 40 0.1 10meg
wrdata threshold_off_rate1.txt v(thr)
alter vrate dc=0
alter vdout dc=0
op
ac dec 40 0.1 10meg
wrdata threshold_on_rate0.txt v(thr)
.endc
.end
