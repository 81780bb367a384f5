Prelume preselector: gain and rejection at the detector base, detector noise

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref 1u
* The bias outputs that feed other blocks are parked on the rail that they would
* normally pull against, so every node has a DC path.
xbias iref vb iamp icmp ioff isink ithr rate_n por pore vdda 0 bias
vrate_n rate_n 0 0
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
vpark_thr ithr vdda 0
vpark_off ioff 0 0
vpark_sink isink vdda 0

* RF source: 2 V EMF behind 50 ohm, so the available voltage is 1 V
vrf src 0 dc 0 ac 2
rsrc src rfin 50

* core and inductors
xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

* bbamp input capacitors, their far ends at virtual ground
xcin_p det_p 0 cap_cmim w=35.64u l=35.64u
xcin_n det_n 0 cap_cmim w=35.64u l=35.64u

.control
op

ac lin 3501 0.5g 4g
meas ac gain_db find vdb(r2) at=2.44g
meas ac gain_900m find vdb(r2) at=0.9g
meas ac gain_1g8 find vdb(r2) at=1.8g
meas ac gain_peak max vdb(r2)
let edge = gain_peak - 3
meas ac f_low when vdb(r2)=edge rise=1
meas ac f_high when vdb(r2)=edge fall=last
let rej_900m_db = gain_db - gain_900m
let rej_1g8_db = gain_db - gain_1g8
let centre_error_pct = 100 * abs(sqrt(f_low * f_high) - 2.44g) / 2.44g
let band_pct = 100 * (f_high - f_low) / 2.44g
let carrier_below_peak_db = gain_peak - gain_db
echo "rej_900m_db = $&rej_900m_db"
echo "rej_1g8_db = $&rej_1g8_db"
echo "centre_error_pct = $&centre_error_pct"
echo "band_pct = $&band_pct"
echo "carrier_below_peak_db = $&carrier_below_peak_db"
wrdata presel_gain.txt vdb(r2)

* spot noise of det_p - det_n, no RF drive
* 1 MHz sits just under the 1.3 MHz detector pole, so the figure is about 0.8 of
* the flat shot-limited density.
noise v(det_p, det_n) vrf lin 1 1meg 1meg
setplot noise1
let det_noise_nv = onoise_spectrum * 1e9
echo "det_noise_nv = $&det_noise_nv"
.endc
.end
