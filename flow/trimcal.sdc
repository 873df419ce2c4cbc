current_design trimcal

# clocks
create_clock -name refclk -period 40.0 [get_ports refclk]
# the search meets oscillators from 30 to 52 MHz, so 55 MHz leaves a margin
create_clock -name osc_clk -period 18.0 [get_ports osc_clk]
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks osc_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# cal only clears the reset synchroniser, and rail_good and pd each enter their own two-flop
# synchroniser in the reference domain, so no path from these ports has to meet a clock
set_false_path -from [get_ports {cal rail_good pd}]

# ports
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -max 10.0 -clock refclk [all_outputs]
set_output_delay -min 0.0 -clock refclk [all_outputs]
