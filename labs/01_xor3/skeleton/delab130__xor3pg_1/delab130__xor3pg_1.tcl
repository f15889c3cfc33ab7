# delab130__xor3pg_1: 3-input XOR, pass-gate version (8 transistors; the four pass nmos are drawn as
# four fingers each, 20 devices in the layout), double height.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.4 (a), tables I and II. The figure itself is
# missing from the text copy: the circuit below is OUR READING of it, built from what the text says
# (two levels of the method-1 XNOR2 of fig. 2.3 (a); "C considered to be propagate signal since this
# input signal transitions are more"; table I: a complemented signal controls, the uncomplemented one
# propagates).
#
#   stage 1 (lower row), the 4T method-1 XNOR2 of cells/delab130__xnor2m1_1, X = XNOR(A,B):
#     MP1 VPWR -A- n1,  MP2 n1 -B- X     series pull-up: the strong 1 at AB=00
#     MN1 A -B- X,      MN2 B -A- X      pass nmos (a weak 1, VDD - Vtn, at AB=11), 4 fingers each
#   stage 2 (upper row), the same 4T circuit on X and C, Y = XNOR(X,C) = A ^ B ^ C:
#     MP3 VPWR -X- n2,  MP4 n2 -C- Y     series pull-up
#     MN3 X -C- Y                        C=1 passes X to Y
#     MN4 C -X- Y                        X=1 passes C to Y (C, the busiest input, propagates)
#                                        MN3, MN4: 4 fingers each
#   Y is not restored: a weak 1 in stage 1 can reach Y, and stage 2 adds its own (XC=11); the output
#   swing is reduced (.meta states the levels per corner).
#
# Sizing for SKY130 (the paper: 32 nm PTM, Wn 48 nm, Wp 64 nm). All L = 0.15 (minimum).
#   nmos 4 x 0.61 (four fingers of the full nmos slot of the template, W 2.44 per device): every nmos
#     is a pass device that both charges and discharges its output; stage 2's MN3 carries stage 1's
#     current on to Y, so stage 1 is not made smaller than stage 2. Why four fingers: Y's high is a
#     weak 1 (VDD - Vtn), and its slow tail sets the output transition (Liberty: 2 x (20 -> 50 %) for
#     a reduced high); the worst arc is A or B rising with the other at 1 and C = 1 (X weak, then Y
#     weak). The all-cells OpenROAD block at ss (1.60 V, 100 C), Y driving one kit inv_1 (about
#     2.3 fF + wire) against its 1.5 ns max_transition: 2.23 ns with one 0.61 finger per device,
#     1.75 ns with two, 1.49 ns with four, all with the block's inputs feeding twelve pins each (A
#     arrived with a 0.50 ns slew, and a pass gate hands its input ramp on to X and Y). With inputs
#     of a real fanout (about six pins, blocks/allcells): 1.22 ns at the inv_1 it drives (four). Bench on the RC-extracted netlist at ss
#     (that arc, 4 fF, 0.1 ns input ramp through 300 ohm): 2.25 ns (one finger), 1.31 (two), 1.03
#     (four); the return shrinks as the fingers' own diffusion loads X and Y. Characterized (char/,
#     input transition 0.01 ns): at 2.68 fF 1.65 / 1.11 / 0.92 ns, at 6.20 fF 2.64 / 1.60 / 1.17 ns
#     (one / two / four fingers); four fingers at a 0.65 ns input transition: 1.62 ns at 2.68 fF.
#     Four fingers per device take one strip of eight gates a row: the width goes from 7 to 9 sites
#     (8 sites cannot hold eight gates at 0.44 pitch with the diffusion 0.135 from each edge).
#   pmos 0.96 (the full pmos slot), pfet_01v8_hvt: two in series make the only strong pull-up of
#     each stage. hvt because X is degraded (VDD - Vtn) at AB=11: MP3 sees that weak 1 on its gate,
#     and the higher |Vtp| keeps it closer to off, so it fights MN4's pull-down less and leaks less.
#
# Floorplan: stage 1 in the lower row; stage 2 in the upper row, the same drawing mirrored about the
# VPWR rail (X takes A's place, C takes B's place, Y takes X's place). Per row one nmos strip of eight
# gates (two combs of four, one per pass nmos) and the two series pmos over its middle; five met1
# tracks (two over the nmos, one in the band, two over the pmos). Pins A, B in the lower row; C, Y in
# the upper row.
#
# X crosses from the lower row to the upper row on met2. The rails at y = 2.72 block li1 and met1
# inside the cell, so a crossing needs met2 (over the rail) or poly (under it). Here X is not only a
# gate: it is the source that MN3 passes to Y, so the crossing carries current, and poly (about
# 48 ohm/square, some 20 squares from band to band) would put ~1 kohm in series with that pass path.
# met2 (0.13 ohm/square) and two via1 add a few ohms. The met2 stays one short 0.14 um strip at
# x = 0.77 (over t1), so a router loses just one met2 track over the cell.
package require delab
set wn 0.61 ;# pass nmos, both stages: one finger (four per device)
set wp 0.96 ;# series pmos, both stages
delab::cell_begin delab130__xor3pg_1 9
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j), on li1
# clear of stacked contacts (Magic trims a label to plain li1 there): A on in1's pad strip (t6) above
# the band, B and C on in2's pad strips (t2), Y on the upper t8 strip between the band and the pmos,
# widened right to the x = 3.91 track
delab::pin A input  2.805 1.285 3.135 1.955
delab::pin B input  1.045 1.075 1.375 1.635
delab::pin C input  1.045 [delab::my hi 1.635] 1.375 [delab::my hi 1.075]
delab::pin Y output 3.765 [delab::my hi 1.615] 3.995 [delab::my hi 1.105]
delab::cell_end
