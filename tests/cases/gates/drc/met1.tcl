# DRC gate case met1: two met1 wires (0.14 wide, 1.14 long) side by side, GATE_D um apart (met1 space)
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__met1 4
set x2 [expr {0.60 + 0.14 + $d}]
delab::m1 [list 0.60 0.60 0.60 1.60]
delab::m1 [list $x2 0.60 $x2 1.60]
delab::cell_end
