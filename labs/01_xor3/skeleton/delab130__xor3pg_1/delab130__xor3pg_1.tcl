# delab130__xor3pg_1: 3-input XOR, pass-gate version (8 transistors; the four pass nmos are drawn as
# two fingers each, 12 devices in the layout), double height, 6 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.4 (a), tables I and II. The figure itself is
# missing from the text copy: the circuit below is OUR READING of it, built from what the text says
# (two levels of the method-1 XNOR2 of fig. 2.3 (a); "C considered to be propagate signal since this
# input signal transitions are more"; table I: a complemented signal controls, the uncomplemented one
# propagates).
#
#   stage 1 (lower row), the 4T method-1 XNOR2 of cells/delab130__xnor2m1_1, X = XNOR(A,B):
#     MP1 VPWR -A- n1,  MP2 n1 -B- X     series pull-up: the strong 1 at AB=00
#     MN1 A -B- X,      MN2 B -A- X      pass nmos (a weak 1, VDD - Vtn, at AB=11), 2 fingers each
#   stage 2 (upper row), the same 4T circuit on X and C, Y = XNOR(X,C) = A ^ B ^ C:
#     MP3 VPWR -X- n2,  MP4 n2 -C- Y     series pull-up
#     MN3 X -C- Y                        C=1 passes X to Y
#     MN4 C -X- Y                        X=1 passes C to Y (C, the busiest input, propagates)
#                                        MN3, MN4: 2 fingers each
#   Y is not restored: a weak 1 in stage 1 can reach Y, and stage 2 adds its own (XC=11); the output
#   swing is reduced (.meta states the levels per corner).
#
# Sizing for SKY130 (the paper: 32 nm PTM, Wn 48 nm, Wp 64 nm). All L = 0.15 (minimum).
#   nmos 2 x 0.61 (W 1.22 a device). The output edge that sets the transition is Y rising to its weak
#     high (A or B rising with the other at 1 and C = 1: X weak, then Y weak): Y nears VDD - Vtn only
#     slowly, and the 50 % point of a 1.60 V rail (0.80 V) sits close to Y's end level (about 0.96 V
#     at ss), so the transition falls steeply as W raises that level. Schematic bench at ss (inputs
#     from the kit's inv_2, 0.1 ns ramps, Y driving a kit inv_1; 2 x (20 -> 50 %) of VDD, as the
#     Liberty times a reduced high): one 0.42 finger 6.2 ns, one 0.61 finger 2.28 ns, two 1.18 ns,
#     four 0.67 ns; A's charge for that edge over VDD (its pin capacitance as a driver sees it): 8.2,
#     9.7, 12.9, 20.1 fF. Two fingers are the fewest that drive an inv_1 within the 1.5 ns
#     max_transition at ss; every pin still draws more than 1.5 x the kit xor3_1's largest (5.28 fF),
#     because a pass-gate input also charges X and Y through the channels. On the R+C extraction of
#     this drawing, same bench (inputs from inv_2, a kit inv_1 on Y), ss: 1.38 ns. Liberty at ss, 2 fF:
#     0.90 ns at a 0.01 ns input edge, 1.17 ns at 0.28 ns, 1.63 ns at 0.65 ns (a pass gate hands its
#     input's ramp on to X and Y).
#   pmos 0.75, pfet_01v8_hvt: two in series make the only strong pull-up of each stage (the 00 edges,
#     not the slowest); 0.75 rather than the slot's 0.96 leaves room under the VPWR rail for X's poly
#     crossing (0.23 from both rows' pmos gate ends, poly.2). hvt because X is degraded (VDD - Vtn) at
#     AB=11: MP3 sees that weak 1 on its gate, and the higher |Vtp| keeps it closer to off.
#
# Floor plan: per row one nmos strip of four gates at 0.44 pitch (delab::fet: its mcon pads at 0.44
# stay 0.15 apart, at the standard-cell 0.42 they would touch at 0.13) and the two series pmos over
# its middle gates:
#   nmos   out [in2] in1 [in2] out [in1] in2 [in1] out       t0 G1 t1 G2 t2 G3 t3 G4 t4
#   pmos             out [in2]  n  [in1] VPWR                 on G2, G3
# lower row: in1 = A, in2 = B, out = X; upper row (mirrored about the VPWR rail): in1 = X, in2 = C,
# out = Y. Per row: out joins t0, t2, t4 on met1 (y 0.82) and rises on li1 at t0 through the band to
# the pmos out strip; in2 rises on li1 at t3 into the band and runs along it to its contact at t1
# (the B / C pin); in1 runs on met1 (y 0.495) from t1 to an li1 strip right of the chains that rises
# to its contact (the A pin in the lower row).
#
# X crosses to the upper row on poly (only poly and diffusion pass under the VPWR rail, and a cell
# draws no metal2: a power strap's via stack over metal2 would tie it to the rail): from a contact on
# X's li1 at t0 in the lower pmos row, up to y 2.72, along under the rail (0.25 wide) and into the
# upper row's X column at G3. MN3's source (X) is reached through that poly and the upper in1
# contact: about 35 squares, some 1.7 kohm, in series with a pass device of several kohm, a few ps
# on a Y load of about 10 fF.
# Pins: A, B in the lower row; C, Y in the upper row.
package require delab
set wn 0.61 ;# pass nmos, both stages: one finger (two per device)
set wp 0.75 ;# series pmos, both stages
delab::cell_begin delab130__xor3pg_1 6
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j), on li1:
# A on in1's strip right of the lower chains, B and C on in2's band li1, Y on the upper out li1 at t0
# (widened left to the x = 0.23 track over the band and the pmos row)
delab::pin    A input  [expr {$xv-0.165}] 0.30 [expr {$xv+0.165}] 1.285
delab::pin    B input  [expr {$t1-0.165}] 1.075 [expr {$t3+0.085}] 1.285
delab::pin_at hi C input  [expr {$t1-0.165}] 1.075 [expr {$t3+0.085}] 1.285
delab::pin_at hi Y output 0.145 1.075 [expr {$t0+0.085}] 1.905
delab::cell_end
