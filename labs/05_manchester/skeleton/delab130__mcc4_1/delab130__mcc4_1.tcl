# delab130__mcc4_1: 4-bit Manchester carry chain, precharged (dynamic), 27 transistors, double height.
#
# Circuit (the schematic is delab130__mcc4_1.cdl): inverted carries X0..X4 on dynamic nodes.
#   CLK = 0  precharge: five pmos MPR0..MPR4 pull X0..X4 to VPWR; the foot MNF is off, so no input
#            pattern can open a path to VGND while the nodes charge.
#   CLK = 1  evaluate: the foot joins node F to VGND. CIN pulls X0 to F, Gi pulls X(i+1) to F, and
#            the pass nmos Pi joins Xi and X(i+1): a low ripples along every run of Pi = 1.
#   Ci = !Xi (static inverters MNOi/MPOi, i = 1..4): in evaluate C(i+1) = Gi | Pi & Ci with
#            C0 = CIN; in precharge every Ci = 0. True-polarity carries, CIN true polarity.
#   Keepers MPK1..MPK4: weak pmos from VPWR to Xi, gate Ci (the node's own output inverter): a node
#            that must stay high is held high; once Xi falls below the inverter's threshold, Ci
#            rises and the keeper lets go. X0 has no keeper and no output: it matters only when
#            P0 = 1, and then MPK1 holds it through MNP0.
# Convention (the .meta states it too): the inputs change only while CLK = 0 and stay stable while
#   CLK = 1; per bit Gi and Pi are never both 1 (Gi = Ai.Bi, Pi = Ai ^ Bi from a half adder). With
#   Gi = Pi = 1 the generate would pull Xi low backwards through Pi.
#
# Sizing for SKY130 (nmos nfet_01v8, pmos pfet_01v8_hvt as in the kit's hd cells; L 0.15 unless said):
#   pass nmos MNP0..3, carry-in MNCI, foot MNF: 0.61, the full nmos slot: the longest discharge is
#     six in series (foot, CIN, P0..P3), so every device of it is as wide as the row allows.
#   generates MNG0..3: 0.42 (minimum): one device in series with the foot already pulls several
#     times harder than the longest propagate path; wider would only add drain capacitance to X.
#   precharge MPR0..4: 0.42 (minimum): half a clock period is plenty to charge one node.
#   keepers MPK1..4: 0.42 / L 0.55. A keeper must lose to the longest discharge (six 0.61 nmos in
#     series) at every corner, at ss (1.60 V, 100 C) above all. Static fight, keeper fully on
#     against the six-high path (schematic, pre-layout): X4 settles at 0.17 V at tt and ss, 0.23 V at
#     fs, far below the output inverter's threshold, so the keeper only slows the start of the
#     fall. L 0.50 sits on a model-bin edge where the ss hvt pmos is much stronger (0.74 V in the
#     same fight, a 3.7 ns chain delay at ss): avoided. Longer costs width for little (L 1.0: 0.08 V).
#     Weak as it is, it holds a node for the bench's 100 us at 1.60 V, 100 C, where the same node
#     without it falls to VDD/2 in about 29 us (the kit's sf section: fast nmos, slow pmos).
#   output inverters MNO/MPO: 0.42 / 0.42. In the upper row the precharge pmos, the keeper and the
#     inverter's pmos share diffusion strips (X, VPWR), so they take one width: a narrower device
#     beside a wider one would put its poly end cap against the wider diffusion (poly.4). All three
#     at 0.64 came out slower than all at 0.42 (schematic, CLK->C4: 0.70 / 1.25 ns against 0.59 /
#     1.16 ns at tt / ss): the keeper grows with them and fights longer, and X carries more gate.
#   Charge sharing: every node of the chain (X0..X4) is precharged, so an evaluate with Pi on and
#     no discharge path finds no uncharged capacitance to share with; what is left is the foot
#     node F and coupling, above all from neighbouring nodes that fall while a node must hold
#     (X1 between a falling X0 and X2 dips to 0.90 VDD in the extracted cell, and without its
#     keeper stays near 0.77 VDD). The bench measures it (verify/sim_dynamic.tcl).
#
# Floor plan (19 sites, 8.74 um; gate columns x; rows described lower-row style, the upper row is
# the mirror image about the VPWR rail). Drawn so that a router reaches every pin: the cell's own
# met1 stays low in the nmos part or high under the VPWR rail, and its met2 runs only up and down.
#   lower row, nmos, the evaluate network as two diffusion runs (one path through the network's
#   graph, broken once; each X net's strips lie a few gates apart):
#     VGND |CLK .79| F |CIN 1.23| X0 |P0 2.07| X1 |G0 2.99| F |G1 3.45| X2 |P1 4.37| X1
#     X2 |P2 5.75| X3 |G2 6.67| F |G3 7.13| X4 |P3 8.05| X3
#     P0..P3 and G0..G3 sit on routing tracks (x = 0.23 + 0.46 k); a strip between two of them 0.92
#     apart is wide (two licon columns) and its middle is a track too, 0.46 from both pins' tracks.
#     Around an F strip the two generates are 0.46 apart, contacts 0.06 out each (0.17 of li1
#     between); CLK is 0.44 from CIN, its contact 0.27 out to the left.
#   lower row, pmos: MPR0 on the CLK column (VPWR |MPR0| X0); the rest of the row is routing.
#   upper row: two mirrored pairs of slices around a shared VPWR strip q (2.07 and 6.67), pmos
#     C |MPO| VPWR |MPK| X |MPR| VPWR |MPR| X |MPK| VPWR |MPO| C,  nmos  C |MNO| VGND  VGND |MNO| C
#     with MPR at q -+ 0.22, X at q -+ 0.44, MPK (L 0.55) at q -+ 0.86, MPO/MNO at q -+ 1.50.
#     Slices left to right: X2 (C2), X1 (C1), X3 (C3), X4 (C4).
#   CLK: one gate contact (lower band, left of the foot). The foot column runs on through MPR0 to a
#     poly bar at y 2.35 .. 2.50 that the four upper MPR columns reach across the VPWR rail.
#   Routing: every nmos strip is reached by a via on the nmos track (y 0.60); a run-end strip (0.22
#     from its gate) through an li1 tab out to the next track. F: li1-met1-met2 stacks and met2
#     along y 0.60. X0: met1 up and over to MPR0's drain. X1..X4: a short met1 stub from each strip
#     to a via1 at y 0.98, met2 straight up to the net's met1 level under the VPWR rail (y 1.87: X1
#     and X3; y 2.21: X2 and X4; two nets on a level lie apart), and from the level met2 straight up
#     across the VPWR rail to a stack on the upper X strip. In a slice, X reaches the inverter's
#     contact on met1 in the band (the keeper's contact is in the way for li1), and C joins its two
#     strips and the keeper's gate on met1 (via on li1 over the keeper's gate: the inverter's
#     contact blocks li1).
#   No mcon sits on a poly contact's licon: a via onto a contact goes on its li1 beside the licon.
#   Pins (li1, two or more track crossings each): CLK and CIN along the lower band, P0..P3, G0..G3
#     from their contacts up their own track into the lower pmos row, C1..C4 on the upper pmos
#     output strips above their vias, widened 0.12 onto a track.
package require delab
delab::cell_begin delab130__mcc4_1 19

namespace eval mcc {
    variable wn  0.61    ;# foot, CIN, pass nmos
    variable wg  0.42    ;# generate nmos
    variable wpr 0.42    ;# precharge pmos
    variable wk  0.42    ;# keeper pmos ...
    variable lk  0.55    ;# ... and its length
    variable win 0.42    ;# output inverter nmos
    variable wip 0.42    ;# output inverter pmos
}
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins (li1; two or more routing-track crossings each: x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# CLK, CIN: lower band li1 from the contact out to a second track (x 0.23 and 0.69; 1.15 and 1.61)
delab::pin_at lo CLK input 0.145 1.075 0.775 1.285
delab::pin_at lo CIN input 1.065 1.075 1.695 1.285
# P0..P3, G0..G3: li1 from the contact along the band to a track, then up the track (y 1.19, 1.53)
foreach {name xp t} {P0 2.07 2.07  G0 2.93 2.99  G1 3.51 3.45  P1 4.37 4.37
                     P2 5.75 5.75  G2 6.61 6.67  G3 7.19 7.13  P3 8.05 8.05} {
    delab::li_at lo [expr {min($xp, $t) - 0.085}] 1.075 [expr {max($xp, $t) + 0.085}] 1.285
    delab::pin_at lo $name input [expr {$t - 0.085}] 1.075 [expr {$t + 0.085}] 1.62
}
# C1..C4: the upper pmos output strips above their vias (real y 2.98 .. 3.66: tracks 3.23, 3.57),
# widened 0.12 onto a track
foreach {name x t} {C2 0.35 0.23  C1 3.79 3.91  C3 4.95 4.83  C4 8.39 8.51} {
    delab::pin_at hi $name output [expr {min($x, $t) - 0.085}] 1.78 [expr {max($x, $t) + 0.085}] 2.465
}
delab::cell_end
