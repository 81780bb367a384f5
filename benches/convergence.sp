* convergence: detector step at -40 dBm with the burst's transient settings and with a 2 ps step ceiling

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref 1u
* The bias outputs that feed other blocks are parked on the rail that they would
* normally pull against, as in the presel bench.
xbias iref vb iamp icmp ioff isink ithr rate_n por pore vdda 0 bias
vrate_n rate_n 0 0
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
vpark_thr ithr vdda 0
vpark_off ioff 0 0
vpark_sink isink vdda 0

* antenna: 1 us of carrier at -40 dBm available from 50 ohm, 10 ns envelope edges
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
venv env 0 pwl(0 0 50n 0 60n 1 1.2u 1)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

* core and inductors
xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

* bbamp input capacitors, their far ends at virtual ground
xcin_p det_p 0 cap_cmim w=35.64u l=35.64u
xcin_n det_n 0 cap_cmim w=35.64u l=35.64u

* An idle bridge on det_p puts an XSPICE device in the circuit, as the correlator does in
* the burst, so ngspice truncates with xtrtol here too.
.model watch adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
awatch [det_p] [det_d] watch

.control
save v(det_p) v(det_n)

* burst settings
option method=trap xtrtol=5
tran 5n 1.06u
let det = v(det_n) - v(det_p)
meas tran base_burst avg det from=10n to=45n
meas tran end_burst avg det from=0.96u to=1.06u
let det_step_mv = 1000 * (end_burst - base_burst)
let points = length(time)
print det_step_mv points

* 2 ps step ceiling, with the sign-off's own Gear integration
option method=gear
tran 1n 1.06u 0 2p
let det = v(det_n) - v(det_p)
meas tran base_fine avg det from=10n to=45n
meas tran end_fine avg det from=0.96u to=1.06u
let det_step_fine_mv = 1000 * (end_fine - base_fine)
let points_fine = length(time)
print det_step_fine_mv points_fine
.endc
