* ripple: slicer toggles in 50 us under a 20 mV, 5 MHz square on VDD (VDDA and VDDD), no RF, 1 Mb/s
.include ../cells/prelume_analog.spice

* supplies
* 20 mV steps every 100 ns with 2 ns edges, starting from the no-signal operating point
vdda vdda 0 pulse({vdd} {vdd + 0.02} 100n 2n 2n 98n 200n)
vddd vddd 0 pulse({vdd} {vdd + 0.02} 100n 2n 2n 98n 200n)
iref vdda iref 1u
rrate rate vdda 1k

* antenna port, terminated
rsrc rfin 0 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on in the operating point, as in the correlator's reset, and off
* from 1 us, since no run of ones here is long enough for the correlator to enable it
vleak leak_n 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})

* Dynamic gmin stepping finds this deck's operating point at every corner and sample of the
* sign-off with a factor of 3.1; with the configuration's 2.5 some fell back to the transient solve.
.option gminfactor=3.1

.control
save v(dout) v(vddd) v(bbout) v(xana.thr) v(xana.xcmp.band)
* The print step is also the step ceiling. The 2 ns edges are breakpoints of the source, and the
* truncation error sets the step after each of them. At 20 ns the ceiling hardly binds: at tt it
* gives the margin of a 10 ns ceiling within 0.01 mV, with 10% fewer points, and 40 ns gives the
* same run again.
* Three quarters of the points fall within 5 ns of an edge. trtol 20 in place of the default 7
* takes 40% of all points away and moves the margin by less than 0.01 mV at every locked corner
* and mismatch sample.
option trtol=20
tran 20n 50u
let high = v(dout) gt 0.5 * v(vddd)
let steps = length(high)
let edges = abs(high[1,steps - 1] - high[0,steps - 2])
let toggles = mean(edges) * (steps - 1)
print toggles
let margin = v(xana.thr) - v(xana.xcmp.band)
let margin_min_mv = 1000 * vecmin(margin)
print margin_min_mv
.endc
