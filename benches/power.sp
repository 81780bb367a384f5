* power: analog supply power without RF, at RATE = 1 unless a run sets rate
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
.param rate = 1
vrate rate_src 0 {rate * vdd}
rrate rate_src rate 1k

* antenna port, terminated
rsrc rfin 0 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
save v(vdda) i(vdda) v(vddd) i(vddd)
tran 10n 20u
let pa = -v(vdda) * i(vdda)
let pd = -v(vddd) * i(vddd)
meas tran pa_avg avg pa from=10u to=20u
meas tran pd_avg avg pd from=10u to=20u
let analog_uw = 1e6 * pa_avg
print analog_uw
let buffer_uw = 1e6 * pd_avg
print buffer_uw
.endc
