# delab130__xnor2m2_1: 2-input XNOR, method 2 (10 transistors, transmission gates, full swing),
# double height, 6 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it):
#   two inverters make An = A', Bn = B'                               (4T)
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00   (2T)
#   TG1 = N1 A -B- Y  + P3 A -Bn- Y   passes A when B=1 (full 0 at AB=01, full 1 at AB=11)
#   TG2 = N2 B -A- Y  + P4 B -An- Y   passes B when A=1 (full 0 at AB=10, full 1 at AB=11)
# The drawing (floor plan, wiring, sizing and why) is xnor2m2_core in xnor2m2.tcl: the inverters in
# the lower row, the pass gates and the pull-up in the upper row, the inputs and their complements
# crossing the VPWR rail as gate columns.
# Why 6 sites and not the kit's 3.5: the six pmos form three separate diffusion chains (the two
# inverters; P1-P2 and a TG pmos; the other TG pmos: their graph has six odd nodes), and a row of a
# 5-site cell holds one 4-gate chain or a 2-gate plus a 1-gate chain, no more.
#
# Drive: this cell is drive 1, the paper's cell unbuffered; delab130__xnor2m2_2 adds an output buffer.
package require delab
delab::cell_begin delab130__xnor2m2_1 6
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
