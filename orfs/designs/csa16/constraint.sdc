# csa16: the blocks' constraints of ../shared/spec/signoff.txt (sdc lines; verify/limits.txt holds the
# same values and tests/spec compares them), on the design's clock port
create_clock -name vclk -period 10.0 [get_ports clk]
set_input_delay 0.0 -clock vclk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
set_max_transition 1.5 [current_design]
