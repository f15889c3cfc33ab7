# DRC gate case li1: two li1 wires (0.17 wide, 1.17 long) side by side, GATE_D um apart (li1 space)
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__li1 4
set x2 [expr {0.60 + 0.17 + $d}]
delab::li_path [list 0.60 0.60 0.60 1.60]
delab::li_path [list $x2 0.60 $x2 1.60]
delab::cell_end
