# Virtual clock for the pin-to-pin paths of the clockless decode
current_design testmode

# The tester changes the code at most every few microseconds, so 10 ns is a
# generous budget that still times every path.
set period 10.0
set io_share 0.2

create_clock -name vclk -period $period

set_input_delay [expr {$period * $io_share}] -clock vclk [all_inputs]
set_output_delay [expr {$period * $io_share}] -clock vclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# 5% derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
