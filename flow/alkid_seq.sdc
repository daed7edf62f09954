# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORT DELAYS
# The latch output and the switch drivers sit beside the block, so a fifth of the period is
# left outside it on either side.
set io_fraction 0.2
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# PD and BIASOK reset every register asynchronously, and their release reaches the counters only
# through the two-flop synchroniser, so no path from them has a bound to meet.
set_false_path -from [get_ports {pd biasok}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
