# equiv.tcl: Yosys (yosys -c) proof that the mapped netlist equals the RTL, for every input.
# Environment: BLK_TOP, BLK_RTL, BLK_OUT (holds cells_model.v and <top>.v), KIT_LIB.
# gold: the RTL (processes, flattened; an instance of one of our cells by its model). gate: the mapped netlist with our cells' functional models
# (from their .meta, models.tcl) and the kit cells' functions read from the kit's Liberty.
# A miter of the two, proven by SAT for all inputs (the blocks are combinational). Exit 1 on a
# counterexample (printed).
yosys -import
set top $::env(BLK_TOP)
set out $::env(BLK_OUT)
set net [expr {[info exists ::env(BLK_NETLIST)] ? $::env(BLK_NETLIST) : "$out/$top.v"}]

read_verilog $out/cells_model.v
foreach f $::env(BLK_RTL) { read_verilog -defer $f }
hierarchy -check -top $top
yosys proc; flatten; opt_clean
yosys rename $top gold
design -stash gold

read_verilog $out/cells_model.v
read_liberty -ignore_miss_func $::env(KIT_LIB)
read_verilog $net
hierarchy -check -top $top
flatten; opt_clean
yosys rename $top gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs -enable_undef -set-def-inputs miter
