# select_control at 50 MHz, inputs from core logic on the same clock
current_design select_control

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set request_ports [get_ports {channel[*] channel_enable test_request cont_request}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $request_ports
set_input_delay -min 0.5 -clock clk $request_ports
set_input_transition 0.3 [all_inputs]

# The outputs drive the level shifters, which capture nothing, so the budget is only the core's share.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# rst_n asserts asynchronously and is released through the synchroniser
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
