* whole analog chain: recovery from one carrier pulse at the maximum input level

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {vdd}
rrate rate_src rate 1k

.param emf_pk = {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}
.csparam t_stop = {t_on + width + gap}
.csparam t_max = {t_max}
venv env 0 pwl(0 0 {t_on} 0 {t_on + 10n} 1 {t_on + width} 1 {t_on + width + 10n} 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
save v(env) v(bbout) v(xana.det_p) v(xana.det_n)
option method=trap trtol=5
tran 5n $&t_stop 0 $&t_max
let det = v(xana.det_n) - v(xana.det_p)
wrdata chain_overload.txt v(bbout) det v(env)
let points = length(time)
print points
.endc
.end
