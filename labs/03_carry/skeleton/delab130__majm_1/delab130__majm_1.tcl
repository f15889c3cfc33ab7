# delab130__majm_1: mirror majority carry, drive 1: COUT = MAJ(A,B,C) = (A & B) | (C & (A | B)).
#   COUTn = !(A.B + C.(A+B))   inverting mirror stage (10 transistors, pull-up = pull-down shape)
#   COUT  = !COUTn             output inverter (two fingers)
# The drawing (device order, contacts, wiring, sizing and why) is majm_draw in
# ../delab130__majm_1/majm.tcl, one procedure for both drives; the drive sets only widths:
# drive 1: stage 0.42 / 0.64, output inverter 2 x 0.42 / 0.64; drive 2: stage 0.52 / 0.80, output
# inverter 2 x 0.61 / 0.96 (nmos / pmos hvt, L = 0.15).
# Width: 11 sites (5.06). One row (the lower half); the upper half is left empty, as in
# delab130__xnor2s_1. Pins A, B, C in the lower gate band, COUT on the inverter's output strip.
package require delab
delab::cell_begin delab130__majm_1 11
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
