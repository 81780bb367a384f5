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

xana rfin iref rate dout bbout bbout vdda 0 vddd 0 prelume_analog

* The default trtol of 7 lets gear lose 12% of the detected carrier at ss_cold against a 2 ps
* step ceiling. trtol 1 is within about 2% and only shortens the steps where the carrier is.
.option trtol=1

.control
save v(env) v(bbout)
tran 5n $&t_stop 0 $&t_max
wrdata chain_step.txt v(bbout) v(env)
let points = length(time)
print points
.endc
.end
