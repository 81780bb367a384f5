Correlator in d_cosim: a frame for the node's own address through the kit's buffer
* Run by "make cosim-smoke" from build/cosim/smoke/, beside a copy of the PDK's .spiceinit.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* 8 MHz clock, 2 ns edges, 100 ohm source
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclk clk_src clk_pin 100
cin_clk clk_pin 0 10f

* reset released at 1.013 us
vrst rst_src 0 pwl(0 0 1.013u 0 1.015u {vdd})
rrst rst_src rst_pin 1k

* Frame 1110 11100010 (ADDR = 0xE2) from 12.037 us at 1 Mb/s. The bit-reversed address 0x47 differs in four bits,
* so a swapped ADDR vector in the port list cannot wake the node.
vframe frame_src 0 pwl(0 0
+ 12.037u 0 12.039u {vdd} 15.037u {vdd} 15.039u 0
+ 16.037u 0 16.039u {vdd} 19.037u {vdd} 19.039u 0
+ 22.037u 0 22.039u {vdd} 23.037u {vdd} 23.039u 0)
rframe frame_src frame_pin 1k
xbuf dout frame_pin vdd 0 sg13g2_buf_1
cwire_dout dout 0 5f

* Bridges: thresholds at half the supply. The conversion itself adds no delay, so it is set to 10 ps.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclk [clk_pin] [clk] to_digital
arst [rst_pin] [rst_n] to_digital
adout [dout] [dout_d] to_digital

* ADDR = 0xE2, RATE = 1
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh high tie_high
alow low tie_low

* 100 ps stands for the clock-to-output delay of the flops.
.model correlator d_cosim simulation="ivlng" sim_args=["../correlator.vvp"] delay=100p
adut [clk rst_n dout_d high high high high low low low high low] [wake_d bit_d bit_stb_d rate_hold_d leak_n_d]
+ correlator

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
aout [wake_d bit_d bit_stb_d] [wake bit bit_stb] to_analog
rwake wake 0 1meg
rbit bit 0 1meg
rbit_stb bit_stb 0 1meg

.tran 2n 27u
.save v(wake) v(bit) v(bit_stb) v(dout)

.meas tran wake_time when v(wake)=0.6 rise=1
.meas tran wake_us param='wake_time * 1e6'
.meas tran wake_before_frame max v(wake) from=0 to=12u
.meas tran wake_end find v(wake) at=26.5u
.meas tran strobe_area integ v(bit_stb) from=12u to=24.5u
.meas tran strobes param='strobe_area / (125n * vdd)'

.end
