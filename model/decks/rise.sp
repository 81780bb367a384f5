* rise: DOUT after a bbout step at 125 kb/s, the averager racing the band filter

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate 0 0
vrate_n rate_n 0 {vdd}
vhold hold 0 0
* The leak is on in the operating point, as in the correlator's reset, and off from 1 us. With
* it off there, a state with DOUT high and thr far under bbout also solves.
vleak leak_n 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})

* bbout steps up by step at t_on, in 10 ns, and stays there for two bits
.param bit = 8u
vbbout bbout 0 pwl(0 {bbout_idle} {t_on} {bbout_idle} {t_on + 10n} {bbout_idle + step})

xbias iref vb iamp icmp ioff bbout ithr rate_n por pore vdda 0 bias
xthr bbout dout ioff ithr thr hold leak_n por vdda 0 threshold
xcmp bbout thr icmp hold rate dout vdda 0 vddd 0 comparator
vpark_amp iamp vdda 0
cwire_thr thr 0 15f
cwire_dout dout 0 20f

.csparam t_stop = {t_on + 2 * bit}

.control
tran 10n $&t_stop
wrdata rise.txt v(dout) v(thr)
.endc
.end
