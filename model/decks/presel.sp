* preselector gain at 2.44 GHz, available source voltage to detector base

* supply and bias; outputs that feed other blocks are parked on the rail they pull against
vdda vdda 0 {vdd}
iref vdda iref 1u
xbias iref vb iamp icmp ioff isink ithr rate_n por pore vdda 0 bias
vrate_n rate_n 0 0
vpark_amp iamp vdda 0
vpark_cmp icmp vdda 0
vpark_thr ithr vdda 0
vpark_off ioff 0 0
vpark_sink isink vdda 0

* 2 V EMF behind 50 ohm: 1 V available
vrf src 0 dc 0 ac 2
rsrc src rfin 50

xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n
xcin_p det_p 0 cap_cmim w=35.64u l=35.64u
xcin_n det_n 0 cap_cmim w=35.64u l=35.64u

.control
op
ac lin 3 2.43g 2.45g
meas ac presel_gain_db find vdb(r2) at=2.44g
.endc
.end
