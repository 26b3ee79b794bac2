# SUCRE sequencers, single channel and multiplexer, 50 MHz

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set async_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input but the clock lands on a two-flop synchroniser (rst_n on the reset release pair).
# They keep a 10 ns bound on their path and have no hold or removal check.
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs feed the kit buffers ahead of the level shifters. tx_ready also follows tx_req (and
# in the multiplexer sel) through a few gates, so those paths get the 10 ns bound less the 5 ns
# here.
set_output_delay -max 5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
