current_design autotune

# 3.6 MHz reference clock
set clk_period 277.8
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs come from the chip's 1.2 V logic and from the comparator's down-shifter,
# outputs go to the up-shifters. Each side is given a fifth of the period.
set io_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# an up-shifter's input and 50 um of wire, in pF
set_load 0.02 [all_outputs]

# Reset and auto are released asynchronously by design: the search waits in IDLE,
# where no register moves, until the release has passed the two-stage synchronizer.
set_false_path -hold -from [get_ports {rst_n auto}]
