# DRC gate case licon: two poly contacts (licon 0.17, delab::gate_pad) GATE_D um apart in the lower
# row's npc band, their poly pads and li1 pads joined (as one wider pad: no poly or li1 notch)
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__licon 4
set x2 [expr {0.60 + 0.17 + $d}]
delab::gate_pad lo 0.60
delab::gate_pad lo $x2
# gate_pad's poly is 1.16 +- 0.165, its li1 1.075 .. 1.285: fill between the two pads
delab::rect poly    0.60 0.995 $x2 1.325
delab::rect locali  0.60 1.075 $x2 1.285
delab::cell_end
