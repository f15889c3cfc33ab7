# DRC gate case poly: two poly lines (0.15 wide, 0.6 long, as a gate) in the lower row, GATE_D um apart
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__poly 4
set x1 0.60
set x2 [expr {$x1 + 0.15 + $d}]
delab::rect poly $x1 0.30 [expr {$x1 + 0.15}] 0.90
delab::rect poly $x2 0.30 [expr {$x2 + 0.15}] 0.90
delab::cell_end
