# csa16: the blocks' constraints of ../shared/spec/signoff.txt (its sdc lines), on the design's clock port.
# ORFS copies this file and reads the clock period off its text, so the values are written out here;
# tests/spec compares each of them with the spec. The library's sign-off of the routed design
# (blocks/flow/signoff) applies the same values itself (block_sdc, from verify/limits.txt).
create_clock -name vclk -period 10.0 [get_ports clk]
set_input_delay 0.0 -clock vclk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
set_max_transition 1.5 [current_design]
