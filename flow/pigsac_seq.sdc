# CLOCK
# The platform's synthesis script reads the period from the clk_period line.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT BUDGETS
# Inputs come from column logic on the same clock, outputs go to the up-shifters of the swap block.
set input_share 0.3
set output_share 0.3
set hold_share 0.01
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $input_share}] -clock clk $inputs
set_input_delay -min [expr {$clk_period * $hold_share}] -clock clk $inputs
set_output_delay -max [expr {$clk_period * $output_share}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# DRIVE AND LOAD
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
