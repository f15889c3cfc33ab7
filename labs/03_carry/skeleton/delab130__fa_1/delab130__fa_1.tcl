# delab130__fa_1: mirror full adder, drive 1 (28 transistors).
#   COUTn = !(A.B + CIN.(A+B))              carry mirror stage (lower row)
#   SUMn  = !(A.B.CIN + COUTn.(A+B+CIN))    sum mirror stage (upper row)
#   COUT = !COUTn, SUM = !SUMn              output inverters (two fingers each)
#   COUT = MAJ(A,B,CIN), SUM = A ^ B ^ CIN
# The drawing (floor plan, sizing and why) is fa_draw in ../delab130__fa_1/fa.tcl, one procedure
# for both drives; its lower row is the carry row of ../delab130__majm_1/majm.tcl. The drive sets
# only widths: drive 1: both stages 0.42 / 0.64, output inverters 2 x 0.42 / 0.64; drive 2: stages
# 0.52 / 0.80, inverters 2 x 0.61 / 0.96 (nmos / pmos hvt, L = 0.15).
# Width: 13 sites (5.98). Pins A, B, COUT in the lower gate band, CIN and SUM in the upper one.
package require delab
delab::cell_begin delab130__fa_1 13
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
