# ------------------------------------------------------------------------------
# holdfix_two_paths.sdc   clock and port delays of the two-path case
# ------------------------------------------------------------------------------

create_clock -name clk -period 10 [get_ports clk]
set_input_delay -clock clk -min 0 [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max 2 [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay -clock clk 2 [all_outputs]
set_propagated_clock [all_clocks]
