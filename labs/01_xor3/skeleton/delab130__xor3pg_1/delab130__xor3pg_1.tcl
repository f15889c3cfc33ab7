# delab130__xor3pg_1: 3-input XOR, pass-gate version (8 transistors), double height.
# Paper: ../shared/refs/000_d97db321846068f4.txt, fig. 2.4 (a), tables I and II. The figure itself is
# missing from the text copy: the circuit below is OUR READING of it, built from what the text says
# (two levels of the method-1 XNOR2 of fig. 2.3 (a); "C considered to be propagate signal since this
# input signal transitions are more"; table I: a complemented signal controls, the uncomplemented one
# propagates).
#
#   stage 1 (lower row), the 4T method-1 XNOR2 of cells/delab130__xnor2m1_1, X = XNOR(A,B):
#     MP1 VPWR -A- n1,  MP2 n1 -B- X     series pull-up: the strong 1 at AB=00
#     MN1 A -B- X,      MN2 B -A- X      pass nmos (a weak 1, VDD - Vtn, at AB=11)
#   stage 2 (upper row), the same 4T circuit on X and C, Y = XNOR(X,C) = A ^ B ^ C:
#     MP3 VPWR -X- n2,  MP4 n2 -C- Y     series pull-up
#     MN3 X -C- Y                        C=1 passes X to Y
#     MN4 C -X- Y                        X=1 passes C to Y (C, the busiest input, propagates)
#   Y is not restored: a weak 1 in stage 1 can reach Y, and stage 2 adds its own (XC=11); the output
#   swing is reduced (.meta states the levels per corner).
#
# Sizing for SKY130 (the paper: 32 nm PTM, Wn 48 nm, Wp 64 nm). All L = 0.15 (minimum).
#   nmos 0.61 (the full nmos slot of the template): every nmos is a pass device that both charges and
#     discharges its output; stage 2's MN3 carries stage 1's current on to Y, so stage 1 is not made
#     smaller than stage 2. The slot size costs no area: the cell width is set by the wiring.
#   pmos 0.96 (the full pmos slot), pfet_01v8_hvt: two in series make the only strong pull-up of
#     each stage. hvt because X is degraded (VDD - Vtn) at AB=11: MP3 sees that weak 1 on its gate,
#     and the higher |Vtp| keeps it closer to off, so it fights MN4's pull-down less and leaks less.
#
# Floorplan: stage 1 in the lower row exactly as cells/delab130__xnor2m1_1 draws it (X takes Y's
# place); stage 2 in the upper row, the same drawing mirrored about the VPWR rail (X takes A's place,
# C takes B's place). Pins A, B in the lower row; C, Y in the upper row.
#
# X crosses from the lower row to the upper row on met2. The rails at y = 2.72 block li1 and met1
# inside the cell, so a crossing needs met2 (over the rail) or poly (under it). Here X is not only a
# gate: it is the source that MN3 passes to Y, so the crossing carries current, and poly (about
# 48 ohm/square, some 20 squares from band to band) would put ~1 kohm in series with that pass path.
# met2 (0.13 ohm/square) and two via1 add a few ohms. The met2 stays one short 0.14 um strip at
# x = 2.30, so a router loses just one met2 track over the cell.
package require delab
set wn 0.61 ;# pass nmos, both stages
set wp 0.96 ;# series pmos, both stages
delab::cell_begin delab130__xor3pg_1 7
# TODO (student): place the transistors with delab::fet, join their gates with
# delab::gate / gate_poly / gate_pad / poly_bar, and wire the nets with delab::li, delab::via,
# delab::m1 and delab::to_rail, following the schematic in the handout. The grader's report
# and hints tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
delab::pin A input  0.605 0.315 0.775 1.285
delab::pin B input  2.905 0.315 3.075 1.285
delab::pin C input  2.905 [delab::my hi 1.285] 3.075 [delab::my hi 0.315]
delab::pin Y output 1.915 [delab::my hi 2.445] 2.16 [delab::my hi 1.465]
delab::cell_end
