# add8: one clock, 10 ns (the blocks' period, verify/limits.txt sdc clock_period)
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 0.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.0 -clock clk [all_outputs]
