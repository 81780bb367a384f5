* burst: the whole receiver from the no-signal operating point, 6 us at -40 dBm, correlator co-simulated
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
rrate rate vdda 1k

* antenna: 1110 and address bits 10, 1 Mb/s, -40 dBm available from 50 ohm, 10 ns envelope edges
* The burst starts 10 us in, after the correlator has seen its idle guard since reset.
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
venv env 0 pwl(0 0 10u 0 10.01u 1 13u 1 13.01u 0 14u 0 14.01u 1 15u 1 15.01u 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate hold leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* 8 MHz clock and reset, 2 ns edges through 1 kohm
vclk clk_src 0 pulse(0 {vdd} 31n 2n 2n 60.5n 125n)
rclk clk_src clk 1k
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* bridges at half the logic supply; the conversion itself adds 10 ps
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclk [clk] [clk_d] to_digital
arst [rst_n] [rst_n_d] to_digital
adout [dout] [dout_d] to_digital

* RATE = 1 and node address 0xA5, tied
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh high tie_high
alow low tie_low

* correlator; 100 ps stands for the flops' clock-to-output delay
.model correlator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/correlator.vvp"] delay=100p
adut [clk_d rst_n_d dout_d high high low high low low high low high] [wake_d bit_d stb_d hold_d leak_n_d] correlator
* rate-change hold and leak enable back into the analog, at the logic supply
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
save v(env) v(bit_a) v(stb_a) v(dout) v(bbout) v(xana.thr)
* With XSPICE devices in the circuit ngspice truncates with xtrtol (default 1) in place of
* trtol (7). Gear damps the tanks at the carrier's step, by 7 to 16% in the detector step at tt
* and ss_cold, so the carrier runs use the trapezoidal rule, which has no numerical damping.
* With xtrtol 5 make convergence puts the step within 3% of a 2 ps run at every locked corner.
option method=trap xtrtol=5
* The carrier's own truncation error keeps the steps near 10 ps while it is on. Without it the
* 20 ns ceiling holds, and the clock's 2 ns edges, which are breakpoints, take most of the points
* of the idle 13.5 us (4.7k; 6.5k with 5 ns, and about three times as many with 1 ns).
tran 20n 17.5u
wrdata bits.txt v(bit_a) v(stb_a) v(env)
wrdata chain.txt v(dout) v(bbout) v(xana.thr)
meas tran step_mv max v(bbout) from=10u to=13u
meas tran base_mv avg v(bbout) from=5u to=9.5u
let bbout_step_mv = 1000 * (step_mv - base_mv)
let points = length(time)
print bbout_step_mv points
.endc
