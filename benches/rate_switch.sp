* rate_switch: slicer toggles over a change of RATE from 0 to 1 and back, no RF
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u

* RATE from the rate-1 operating point, down at 10 us and up again at 30 us, 2 ns edges through 1 kohm
* The transient's own operating point at rate 0 did not converge at ss_cold, so the run starts at
* rate 1, whose operating point every other bench shares, and spends 20 us at rate 0 before going up.
vrate rate_src 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd})
rrate rate_src rate 1k

* antenna port, terminated
rsrc rfin 0 50

xana rfin iref rate dout bbout bbout vdda 0 vddd 0 prelume_analog

.control
save v(dout) v(vddd) v(bbout) v(xana.thr)
tran 5n 50u
let high = v(dout) gt 0.5 * v(vddd)
let steps = length(high)
let edges = abs(high[1,steps - 1] - high[0,steps - 2])
let toggles = mean(edges) * (steps - 1)
print toggles
let margin = v(xana.thr) - v(bbout)
let margin_min_mv = 1000 * vecmin(margin)
print margin_min_mv
.endc
