* frame: the whole receiver from the no-signal operating point, a 12-bit frame at -40 dBm, correlator co-simulated
.include ../cells/prelume_analog.spice
.param addr = 165

* 1 when the frame carries the tied address 0xA5 below
.csparam own_frame = {abs(addr - 165) < 0.5 ? 1 : 0}

* address bits, most significant first
.param a7 = {floor(addr / 128) - 2 * floor(addr / 256)}
.param a6 = {floor(addr / 64) - 2 * floor(addr / 128)}
.param a5 = {floor(addr / 32) - 2 * floor(addr / 64)}
.param a4 = {floor(addr / 16) - 2 * floor(addr / 32)}
.param a3 = {floor(addr / 8) - 2 * floor(addr / 16)}
.param a2 = {floor(addr / 4) - 2 * floor(addr / 8)}
.param a1 = {floor(addr / 2) - 2 * floor(addr / 4)}
.param a0 = {addr - 2 * floor(addr / 2)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
rrate rate vdda 1k

* antenna: 1110 and the address, 1 Mb/s, -40 dBm available from 50 ohm, 10 ns envelope edges
* The frame starts 10 us in, after the correlator has seen its idle guard since reset. Each bit
* ramps from the level of the bit before, so runs of ones stay one pulse.
.param emf_pk = {sqrt(8 * 50 * 1e-7)}
venv env 0 pwl(0 0 10u 0 10.01u 1 13u 1 13.01u 0 14u 0 14.01u {a7} 15u {a7} 15.01u {a6} 16u {a6}
+ 16.01u {a5} 17u {a5} 17.01u {a4} 18u {a4} 18.01u {a3} 19u {a3} 19.01u {a2} 20u {a2}
+ 20.01u {a1} 21u {a1} 21.01u {a0} 22u {a0} 22.01u 0)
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

.control
save v(env) v(wake_a) v(bit_a) v(stb_a) v(dout) v(bbout)
* integration, xtrtol and the 5 ns ceiling while no carrier is on, as in the burst
option method=trap xtrtol=5
tran 5n 23.5u
wrdata bits.txt v(bit_a) v(stb_a) v(env)
wrdata chain.txt v(dout) v(env)
meas tran wake_end find v(wake_a) at=23.45u
meas tran wake_before max v(wake_a) from=0 to=10u
let wake = wake_end gt 0.5
let wake_before_frame = wake_before gt 0.5
* a wake before the frame is wrong in either case
let wake_error = abs(wake - own_frame) + wake_before_frame
meas tran step_mv max v(bbout) from=10u to=13u
meas tran base_mv avg v(bbout) from=5u to=9.5u
let bbout_step_mv = 1000 * (step_mv - base_mv)
let points = length(time)
print wake wake_before_frame wake_error bbout_step_mv points
.endc
