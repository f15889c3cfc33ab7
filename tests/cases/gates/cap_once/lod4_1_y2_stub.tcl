# delab130__lod4_1 with an extra li1 stub on its output Y2 (tests/gates/cap_layout adds these lines
# before the cell script's delab::cell_end): 1.30 x 0.17 um from the upper inverter's output strip
# (x 1.525) to the left, over the upper nmos region, clear of the D1 contact and the VGND li1 rail.
# A legal layout: DRC, LVS and the RC simulation pass. Its extresist netlist has Y2's own node to the
# substrate at -0.53 fF (a negative capacitor), which verify/cap_once.tcl must not let move the pair.
delab::li_at hi 0.225 0.45 1.525 0.62
