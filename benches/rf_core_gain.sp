rf_core alone: preselector gain at the detector base, inductors lumped, bench bias on vb

* supply and vb bias
* A 2 uA diode of one npn13G2 unit stands in for the bias block, so Q1 and Q2
* (Nx = 4) carry about 8 uA as in the chain.
vdda vdda 0 {vdd}
ibias vdda vb 2u
xqbias vb vb 0 0 npn13G2 Nx=1 selft=0

* RF source: 2 V EMF behind 50 ohm, so the available voltage is 1 V
vrf src 0 dc 0 ac 2
rsrc src rfin 50

* core and inductors
xcore rfin r1 r2 vb det_p det_n vdda 0 rf_core
xl1 r1 0 ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

.control
op
ac lin 1401 1.5g 3.5g
meas ac gain_db find vdb(r2) at=2.44g
meas ac gain_peak max vdb(r2)
let edge = gain_peak - 3
meas ac f_low when vdb(r2)=edge rise=1
meas ac f_high when vdb(r2)=edge fall=last
let centre_ghz = sqrt(f_low * f_high) / 1e9
echo "centre_ghz = $&centre_ghz"
.endc
.end
