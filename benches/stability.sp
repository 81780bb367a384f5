* stability: loop gain of the baseband amplifier, probe between bbout and fb
.include ../cells/prelume_analog.spice
.param rate=1


* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_drive 0 {rate * vdd}
rrate rate_drive rate 1k

* antenna port, terminated
rsrc rfin 0 50

xana rfin iref rate 0 leak_n dout bbout fb vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

* loop probe
* Tian's method: a series voltage run and a shunt current run into bbout.
vprobe bbout fb dc 0 ac 1
iprobe 0 bbout dc 0 ac 0

* Dynamic gmin stepping finds this deck's operating point at every corner and rate of the
* sign-off with a factor of 3.0; with the configuration's 2.5 one fell back to the transient solve.
.option gminfactor=3.0

.control
op
let bbout_idle_v = v(bbout)
print bbout_idle_v

ac dec 40 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10g

* return ratio from the two runs
let ia = ac1.i(vprobe)
let va = ac1.v(bbout)
let ib = ac2.i(vprobe)
let vb = ac2.v(bbout)
let loop = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac unity_hz when loop_db=0 fall=last
meas ac unity_deg find loop_deg when loop_db=0 fall=last
let phase_margin_deg = 180 + unity_deg
print phase_margin_deg

* only a -180 degree crossing above the unity-gain frequency counts
meas ac flip_hz when loop_deg=-180 fall=1 from=$&unity_hz
meas ac flip_db find loop_db when loop_deg=-180 fall=1 from=$&unity_hz
let gain_margin_db = -flip_db
print gain_margin_db
.endc
