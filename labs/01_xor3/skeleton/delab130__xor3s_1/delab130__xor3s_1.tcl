# delab130__xor3s_1: 3-input XOR, static two-level baseline (24 transistors).
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.2 (c): XOR3 = XNOR2(XNOR2(A,B), C).
#   stage 1 (lower row): X = XNOR(A,B)       12T static CMOS XNOR2 (fig. 2.2 b)
#   stage 2 (upper row): Y = XNOR(X,C) = A ^ B ^ C
# Both stages are the one drawing in ../delab130__xnor2s_1/xnor2s_stage.tcl (device order, sizing
# and why: every device nmos 0.61 / pmos hvt 0.96, L = 0.15, the complex gate is all two-high
# stacks). Stage 2 is the same stage mirrored about the VPWR rail; its "A" input is X, its "B" is C.
# Width: 11 sites (5.06), the width of one stage; pins A, B (lower band), C (upper band), Y (the
# upper stage's pmos Y strip), all on routing tracks.
#
# X from the lower row to the upper row: met2, one vertical strip at x = 2.76 from the stage-1 Y met1
# line (y = 0.52) to the stage-2 A li1 in the upper gate band (y = 4.26), via1 at both ends (plus an
# mcon at the top). Why not poly: both stages are the same drawing, so every stage-2 gate column
# lies on a stage-1 gate column, and a column continued under the rail would have to pass through
# stage 1's devices; freeing a column costs a wider cell (a diffusion break 1.03 instead of 1.0 plus
# a pad position in the lower band) and puts about 20 squares of poly (~1 kohm) in series with X.
# met2 crosses the VPWR rail and every met1 line of the lower row without touching them, costs no
# width and is a single 0.14 wide strip (the only met2 in the cell).
package require delab
delab::cell_begin delab130__xor3s_1 11
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
