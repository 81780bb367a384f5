* burst125k: the whole receiver at RATE = 0 from the no-signal operating point, 48 us at -40 dBm, correlator co-simulated
.include ../cells/prelume_analog.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
rrate rate 0 1k

* antenna: 1110 and address bits 10, 125 kb/s, -40 dBm available from 50 ohm, 10 ns envelope edges
* At RATE = 0 the correlator's idle guard is 68 samples of 1 us, so the burst starts 80 us in,
* one bit period after the guard has run out since reset.
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
venv env 0 pwl(0 0 80u 0 80.01u 1 104u 1 104.01u 0 112u 0 112.01u 1 120u 1 120.01u 0)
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

* RATE = 0 and node address 0xA5, tied
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh high tie_high
alow low tie_low

* correlator; 100 ps stands for the flops' clock-to-output delay
.model correlator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/correlator.vvp"] delay=100p
adut [clk_d rst_n_d dout_d low high low high low low high low high] [wake_d bit_d stb_d hold_d leak_n_d] correlator
* rate-change hold and leak enable back into the analog, at the logic supply
.model to_gate dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
agate [hold_d leak_n_d] [hold leak_n] to_gate
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aout [wake_d bit_d stb_d] [wake_a bit_a stb_a] to_analog
rwake wake_a 0 1meg
rbit bit_a 0 1meg
rstb stb_a 0 1meg

.control
save v(env) v(bit_a) v(stb_a) v(dout) v(bbout)
* integration, xtrtol and the 5 ns ceiling while no carrier is on, as in the burst
option method=trap xtrtol=5
tran 5n 136u
wrdata bits.txt v(bit_a) v(stb_a) v(env)
wrdata chain.txt v(dout) v(env)
meas tran step_mv max v(bbout) from=80u to=104u
meas tran base_mv avg v(bbout) from=70u to=79.5u
let bbout_step_mv = 1000 * (step_mv - base_mv)
let points = length(time)
print bbout_step_mv points
.endc
