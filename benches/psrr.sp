* psrr: VDD (VDDA and VDDD together) to the slicer input against its threshold, no RF
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vdd} ac 1
iref vdda iref 1u
rrate rate vdda 1k

* antenna port, terminated
rsrc rfin 0 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
op
let thr_offset_mv = 1000 * (v(xana.thr) - v(bbout))
print thr_offset_mv
let bbout_idle_v = v(bbout)
print bbout_idle_v
ac dec 20 100k 20meg
let slicer_db = db(v(xana.xcmp.band) - v(xana.thr))
meas ac psr_1meg_db find slicer_db at=1meg
meas ac psr_5meg_db find slicer_db at=5meg
.endc
