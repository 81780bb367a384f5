* detector: det_n - det_p for four short carrier pulses around -42 dBm

vdda vdda 0 {vdd}

* bench bias for vb: the bias block's diode and resistor, fed by an ideal copy of its 2 uA
* The bias block's MOSFETs would cost four times rf_core's own devices at every carrier point.
ivb vdda vbd 2u
xq_vb vbd vbd 0 0 npn13G2 Nx=1 selft=0
xrvb vbd vb 0 rhigh w=0.5u l=9u

* pulses at dbm_1 to dbm_4 from t1 to t4, each width long; env holds the EMF peak
.param emf_1 = {sqrt(8 * 50 * 1e-3 * pow(10, dbm_1 / 10))}
.param emf_2 = {sqrt(8 * 50 * 1e-3 * pow(10, dbm_2 / 10))}
.param emf_3 = {sqrt(8 * 50 * 1e-3 * pow(10, dbm_3 / 10))}
.param emf_4 = {sqrt(8 * 50 * 1e-3 * pow(10, dbm_4 / 10))}
.csparam t_stop = {t4 + width}
venv env 0 pwl(0 0 {t1} 0 {t1 + 10n} {emf_1} {t1 + width} {emf_1} {t1 + width + 10n} 0
+ {t2} 0 {t2 + 10n} {emf_2} {t2 + width} {emf_2} {t2 + width + 10n} 0
+ {t3} 0 {t3 + 10n} {emf_3} {t3 + width} {emf_3} {t3 + width + 10n} 0
+ {t4} 0 {t4 + 10n} {emf_4} {t4 + width} {emf_4})
brf emf 0 v = v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

* amplifier inputs, their far ends at virtual ground, and the wire estimate
xcin_p det_p 0 cap_cmim w=23u l=23u
xcin_n det_n 0 cap_cmim w=23u l=23u
cwire_p det_p 0 20f
cwire_n det_n 0 20f

.control
save v(env) v(det_p) v(det_n)
tran 5n $&t_stop
let det = v(det_n) - v(det_p)
wrdata detector.txt det v(env)
.endc
.end
