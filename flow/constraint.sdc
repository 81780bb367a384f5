# Correlator on the 8 MHz clock (ns, pF)
current_design correlator

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports DOUT]
set_load 0.01 [all_outputs]

# The host launches ADDR and RATE and captures WAKE, BIT and BIT_STB on this clock, and its own logic and
# wiring take up to a fifth of the period on each side.
set host_budget [expr {0.2 * $clk_period}]
set host_inputs [get_ports {ADDR[*] RATE}]
set host_outputs [get_ports {WAKE BIT BIT_STB}]
set_input_delay -max $host_budget -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs
set_output_delay -max $host_budget -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

# DOUT from the slicer is asynchronous and reaches only the first flop of its two-flop synchroniser. RST_N is
# asynchronous too, and clears the two flops of the reset synchroniser, which release the rest on clk.
set async_inputs [get_ports {DOUT RST_N}]
set_input_delay 0.0 -clock clk $async_inputs
# exception: DOUT and RST_N have no clock relation, so their hold and removal checks are dropped and a 2 ns bound keeps their flops at the ports
set_max_delay -ignore_clock_latency 2.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# RATE_HOLD and LEAK_N switch the threshold block, which has no clock, so only their setup side is timed.
set analog_outputs [get_ports {RATE_HOLD LEAK_N}]
set_output_delay 0.0 -clock clk $analog_outputs
set_false_path -hold -to $analog_outputs

# exception: RATE reaches RATE_HOLD through gates alone, because the bias switches with the pin. The bound counts
# from the host's launch edge, so it is the host's budget plus 5 ns through the correlator.
set_max_delay -ignore_clock_latency [expr {$host_budget + 5.0}] -from [get_ports RATE] -to [get_ports RATE_HOLD]
