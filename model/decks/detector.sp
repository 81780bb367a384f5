* detector: det_n - det_p for one carrier pulse at dbm from the idle operating point, and its decay

vdda vdda 0 {vdd}

* bench bias for vb: the bias block's diode and resistor, fed by an ideal copy of its 2 uA
* The bias block's MOSFETs would cost four times rf_core's own devices at every carrier point.
ivb vdda vbd 2u
xq_vb vbd vbd 0 0 npn13G2 Nx=1 selft=0
xrvb vbd vb 0 rhigh w=0.5u l=9u

.param emf_pk = {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}
.csparam t_stop = {t_on + width + gap}
.csparam t_max = {t_max}
venv env 0 pwl(0 0 {t_on} 0 {t_on + 10n} 1 {t_on + width} 1 {t_on + width + 10n} 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

* amplifier inputs, their far ends at virtual ground, and the wire estimate
xcin_p det_p 0 cap_cmim w=35.64u l=35.64u
xcin_n det_n 0 cap_cmim w=35.64u l=35.64u
cwire_p det_p 0 20f
cwire_n det_n 0 20f

* The default trtol of 7 lets gear lose 12% of the detected carrier at ss_cold against a 2 ps
* step ceiling. trtol 1 is within about 2% and only shortens the steps where the carrier is.
* The trapezoidal rule with trtol 5 took 40% of the points but was 3.6% low at -20 dBm at ss_cold.
.option trtol=1

.control
save v(env) v(det_p) v(det_n)
tran 5n $&t_stop 0 $&t_max
let det = v(det_n) - v(det_p)
wrdata detector.txt det v(env)
let points = length(time)
print points
.endc
.end
