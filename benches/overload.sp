* overload: 101 at the maximum input level, then 100 at -40 dBm 10 us later, correlator co-simulated
.include ../cells/prelume_analog.spice
.param max_dbm = -20
.param level_dbm = {max_dbm}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
rrate rate vdda 1k

* antenna: 1 Mb/s, available power from 50 ohm, 10 ns envelope edges
* The strong burst starts 10 us in, after the correlator has seen its idle guard since reset. The
* weak one starts 10 us after the strong one ends, so the correlator has seen its 8.5 bit periods
* of silence again and takes the bit phase afresh.
.param emf_strong = {sqrt(8 * 50 * 1e-3 * pow(10, level_dbm / 10))}
.param emf_weak = {sqrt(8 * 50 * 1e-7)}
venv_strong env_strong 0 pwl(0 0 10u 0 10.01u 1 11u 1 11.01u 0 12u 0 12.01u 1 13u 1 13.01u 0)
venv_weak env_weak 0 pwl(0 0 23u 0 23.01u 1 24u 1 24.01u 0)
brf emf 0 v = ({emf_strong} * v(env_strong) + {emf_weak} * v(env_weak)) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

* both envelopes on one node for the bit count
benv env 0 v = v(env_strong) + v(env_weak)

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
* sign-off with a factor of 3.5; with the configuration's 2.5 some fell back to the transient solve.
.option gminfactor=3.5

.control
* integration and truncation as in the burst (make convergence)
option method=trap xtrtol=5
save v(emf) v(env) v(bit_a) v(stb_a) v(dout) v(bbout) v(xana.thr)
* 20 ns ceiling while no carrier is on, as in the burst
tran 20n 26.8u
wrdata bits.txt v(bit_a) v(stb_a) v(env)
* DOUT against the carrier, for benches/eye_delays.py outside CI
wrdata chain.txt v(dout) v(env)
meas tran emf_peak max v(emf) from=10.1u to=10.9u
let max_input_dbm = 10 * log10(emf_peak * emf_peak / 400 * 1000)
print max_input_dbm
meas tran strong_fall find time when v(dout)=0.6 fall=last from=10u to=22u
let strong_stretch_us = 1e6 * (strong_fall - 13u)
print strong_stretch_us
meas tran thr_before find v(xana.thr) at=9.9u
meas tran thr_after find v(xana.thr) at=22.9u
let thr_shift_mv = 1000 * (thr_after - thr_before)
print thr_shift_mv
* thr follows bbout's own slow return after the burst; the margin between them is what the weak
* burst and the noise see
meas tran bbout_before find v(bbout) at=9.9u
meas tran bbout_after find v(bbout) at=22.9u
let margin_before_mv = 1000 * (thr_before - bbout_before)
let margin_after_mv = 1000 * (thr_after - bbout_after)
print margin_before_mv margin_after_mv
.endc
