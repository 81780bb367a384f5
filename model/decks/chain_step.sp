* whole analog chain: bbout step for one -40 dBm carrier pulse from the idle operating point

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {vdd}
rrate rate_src rate 1k

.param emf_pk = {sqrt(8 * 50 * 1e-3 * pow(10, step_dbm / 10))}
.csparam t_stop = {t_on + width}
.csparam t_max = {t_max}
venv env 0 pwl(0 0 {t_on} 0 {t_on + 10n} 1)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
save v(env) v(bbout)
* Gear damps the tanks at the carrier's step, so this run uses the trapezoidal rule with trtol 5,
* as the chain's carrier benches do. make model-convergence put the step within 3% of a 2 ps run
* at tt, ss_cold and ff_hot with a third of the points that gear with trtol 1 took.
option method=trap trtol=5
tran 5n $&t_stop 0 $&t_max
wrdata chain_step.txt v(bbout) v(env)
let points = length(time)
print points
.endc
.end
