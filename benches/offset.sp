* offset: threshold above bbout at RATE = 0, and the noise at the slicer input, no RF
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
rrate rate 0 1k

* antenna port, terminated through a source for .noise
vin rfin_src 0 dc 0 ac 1
rsrc rfin_src rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

* Dynamic gmin stepping finds this deck's operating point at every corner and sample of the
* sign-off with a factor of 2.3; with the configuration's 2.5 some fell back to the transient solve.
.option gminfactor=2.3

.control
op
let thr_offset_mv = 1000 * (v(xana.thr) - v(bbout))
print thr_offset_mv
let dout_v = v(dout)
print dout_v

* default sparse solver: KLU breaks .noise
noise v(xana.xcmp.band, xana.thr) vin dec 20 10 100meg
setplot noise2
let noise_uv_rms = 1e6 * onoise_total
print noise_uv_rms
.endc
