# ------------------------------------------------------------------------------
# holdfix.sdc   clock and port timing of the holdfix block
# ------------------------------------------------------------------------------

current_design holdfix

# clock
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]

# data inputs
# The minimum input delay is 0 ns against the ideal edge while the
# registers see the propagated clock, so every input fails hold by about
# the clock insertion delay unless a hold-fix cell delays it.
set data_inputs [get_ports {d_stbuf d_stdly2 d_pdly2 d_stnand2 d_direct}]
set_input_delay -clock clk -max 2 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_input_transition 0.1 $data_inputs

# select of dh_pdly2_1
# S has no timing arc, only the conditions of the A to X arcs. Without case
# analysis both arcs stay enabled, so hold is checked on the short setting
# (S low) and setup on the long one, as software may set either.
set_input_delay -clock clk -max 2 [get_ports sel]
set_input_delay -clock clk -min 0 [get_ports sel]
set_input_transition 0.1 [get_ports sel]

# asynchronous reset, released while the clock is stopped
set_input_transition 0.1 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs
set_output_delay -clock clk -max 2 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
