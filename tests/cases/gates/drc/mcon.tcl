# DRC gate case mcon: two li1-met1 vias (mcon 0.17) GATE_D um apart, on one li1 wire and one met1
# wire as a cell joins them (the vias' own pads, a 0.23 met1 bridge and a 0.17 li1 wire between)
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__mcon 4
set y 1.00
set x2 [expr {0.60 + 0.17 + $d}]
delab::via 0.60 $y
delab::via $x2 $y
delab::li_path [list 0.60 $y $x2 $y]
delab::m1 [list 0.60 $y $x2 $y] 0.23
delab::cell_end
