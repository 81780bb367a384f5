* rate_switch: slicer toggles over a change of RATE from 0 to 1 and back, no RF, correlator co-simulated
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

xana rfin iref rate hold leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* 8 MHz clock and reset, 2 ns edges through 1 kohm
vclk clk_src 0 pulse(0 {vdd} 31n 2n 2n 60.5n 125n)
rclk clk_src clk 1k
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* bridges at half the logic supply
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclk [clk] [clk_d] to_digital
arst [rst_n] [rst_n_d] to_digital
adout [dout] [dout_d] to_digital
arate [rate] [rate_d] to_digital

* node address 0xA5
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh high tie_high
alow low tie_low

* correlator, which makes the rate-change hold and the leak enable
.model correlator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/correlator.vvp"] delay=100p
adut [clk_d rst_n_d dout_d rate_d high low high low low high low high] [wake_d bit_d stb_d hold_d leak_n_d] correlator
.model to_gate dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
agate [hold_d leak_n_d] [hold leak_n] to_gate
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aout [wake_d bit_d stb_d] [wake_a bit_a stb_a] to_analog
rwake wake_a 0 1meg
rbit bit_a 0 1meg
rstb stb_a 0 1meg

* Dynamic gmin stepping finds this deck's operating point at every corner and sample of the
* sign-off with a factor of 2.2; with the configuration's 2.5 some fell back to the transient solve.
.option gminfactor=2.2

.control
save v(dout) v(vddd) v(bbout) v(xana.thr) v(xana.xcmp.band) v(hold)
* With the correlator's XSPICE devices in the circuit ngspice truncates with xtrtol (default 1),
* and each clock edge took about 20 points. xtrtol 7 restores the trtol of the benches without
* them. The 20 ns print step is also the ceiling between clock edges.
option xtrtol=7
tran 20n 50u
let high = v(dout) gt 0.5 * v(vddd)
let steps = length(high)
let edges = abs(high[1,steps - 1] - high[0,steps - 2])
let toggles = mean(edges) * (steps - 1)
print toggles
let margin = v(xana.thr) - v(xana.xcmp.band)
let margin_min_mv = 1000 * vecmin(margin)
print margin_min_mv
* The hold comes from the correlator, so a run in which it never rises had no correlator and
* fails here on its measures.
meas tran hold_on when v(hold)=0.5 rise=1
meas tran hold_off when v(hold)=0.5 fall=1
let hold_us = 1e6 * (hold_off - hold_on)
print hold_us
.endc
