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
# --- student: begin (place the devices, their gates and the wiring)

# met1-met2 via (via1): Magic draws via1 as the 0.26 square of cut 0.15 plus 0.055 enclosure (via.1a,
# via.4a, met2.4). met1 and met2 get 0.03 more on two opposite sides so the enclosure there is 0.085
# (via.5a, met2.5): met1 along dir m1 (h = x, v = y), met2 along dir m2.
proc via1 {x y {m1 h} {m2 v}} {
    delab::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    foreach {layer dir} [list metal1 $m1 metal2 $m2] {
        if {$dir eq "h"} { set ex 0.16; set ey 0.13 } else { set ex 0.13; set ey 0.16 }
        delab::rect $layer [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    }
}

# One nmos strip per row, eight gates sharing diffusion (0.44 pitch), each pass nmos as four fingers.
# The strip alternates out with the inputs; each input terminal carries two fingers of the other
# input's gate, so the gates come in two combs of four:
#   out [in2] in1 [in2] out [in2] in1 [in2] out [in1] in2 [in1] out [in1] in2 [in1] out
#   t0   G1   t1   G2   t2   G3   t3   G4   t4   G5   t5   G6   t6   G7   t7   G8   t8
# (lower row: in1 = A, in2 = B, out = X; upper row: in1 = X, in2 = C, out = Y.) G1..G4 (in2) are the
# fingers of MN1 / MN3, G5..G8 (in1) those of MN2 / MN4. The two series pmos sit on G4 (in2) and G5
# (in1): out | in2 | n | in1 | VPWR on t3, t4, t5.
# x0: the strip's left terminal. 0.33 puts the pins' li1 on the site tracks (B at t2, A at t6) and the
# diffusion 0.185 / 0.145 from the left / right edge (0.165 left gave a KLayout nsdm.2 sliver in the
# abutment array)
set x0 0.33
for {set k 0} {$k <= 8} {incr k} { set t$k [expr {$x0 + 0.44*$k}] }
for {set k 1} {$k <= 8} {incr k} { set G$k [expr {$x0 - 0.22 + 0.44*$k}] }
foreach half {lo hi} {
    foreach g [list $G1 $G2 $G3 $G4 $G5 $G6 $G7 $G8] { delab::fet nfet $half $g $wn }
    delab::fet pfethvt $half $G4 $wp                    ;# out | in2 | n
    set pm($half) [delab::fet pfethvt $half $G5 $wp]    ;# n | in1 | VPWR
}

# Both rows are wired alike. Coordinates below are written for the lower row; [delab::my hi y]
# mirrors them about y = 2.72 for the upper row. met1 tracks: 0.495 (in1 t1-t3, in2 t5-t7; its via
# pads stay 0.14 above the VGND rail), 0.82 (out, the even terminals; its via li1 ends 0.17 under
# the gate pads at t2 and t6), 1.19 (the band: in1; its via pads 0.14 above those at 0.82),
# 1.52 (in2), 1.86 (out, to the pmos drain).
proc row {half} {
    global G1 G2 G3 G4 G5 G6 G7 G8 t0 t1 t2 t3 t4 t5 t6 t7 t8
    set m [list delab::my $half]
    # gates: each comb joined by a poly bar in the npc band, its pad over the middle terminal (t2 for
    # in2, t6 for in1); a pad (0.27) leaves 0.01 slots to its two gate columns: fill them (poly.2)
    foreach g [list $G1 $G2 $G3 $G4 $G5 $G6 $G7 $G8] { delab::gate_poly $half $g }
    delab::poly_bar $half $G1 $G4
    delab::poly_bar $half $G5 $G8
    foreach {x ga gb} [list $t2 $G2 $G3 $t6 $G6 $G7] {
        delab::gate_pad $half $x
        delab::rect poly [expr {$ga-0.075}] [{*}$m 0.995] [expr {$gb+0.075}] [{*}$m 1.325]
    }
    # out: t0 t2 t4 t6 t8 on met1 at y = 0.82; t8 runs up on li1 to the track at 1.86, which takes
    # the pmos drain (t3) and runs on to t1 (X's via1 in the lower row)
    foreach x [list $t0 $t2 $t4 $t6 $t8] { delab::via $x [{*}$m 0.82] }
    delab::m1 [list $t0 [{*}$m 0.82] $t8 [{*}$m 0.82]]
    delab::li [expr {$t8-0.085}] [{*}$m 0.90] [expr {$t8+0.085}] [{*}$m 1.945]
    foreach x [list $t3 $t8] { delab::via $x [{*}$m 1.86] }
    delab::m1 [list $t1 [{*}$m 1.86] $t8 [{*}$m 1.86]]
    # in1: t1 and t3 at y = 0.495; t1 runs up on li1 into the band, met1 at 1.19 to in1's pad (t6)
    foreach x [list $t1 $t3] { delab::via $x [{*}$m 0.495] }
    delab::m1 [list $t1 [{*}$m 0.495] $t3 [{*}$m 0.495]]
    delab::li [expr {$t1-0.085}] [{*}$m 0.90] [expr {$t1+0.085}] [{*}$m 1.265]
    foreach x [list $t1 $t6] { delab::via $x [{*}$m 1.19] }
    delab::m1 [list $t1 [{*}$m 1.19] $t6 [{*}$m 1.19]]
    # in2: t5 and t7 at y = 0.495; t7 runs up on li1, in2's pad (t2) up on li1 (the pin in the lower
    # row), met1 at 1.52 between them
    foreach x [list $t5 $t7] { delab::via $x [{*}$m 0.495] }
    delab::m1 [list $t5 [{*}$m 0.495] $t7 [{*}$m 0.495]]
    delab::li [expr {$t7-0.085}] [{*}$m 0.90] [expr {$t7+0.085}] [{*}$m 1.605]
    delab::li [expr {$t2-0.165}] [{*}$m 1.075] [expr {$t2+0.165}] [{*}$m 1.635]
    foreach x [list $t2 $t7] { delab::via $x [{*}$m 1.52] }
    delab::m1 [list $t2 [{*}$m 1.52] $t7 [{*}$m 1.52]]
}
row lo
row hi
# VPWR to the outer pmos source (t5) of each row
delab::to_rail [delab::sd $pm(lo) 1] VPWR
delab::to_rail [delab::sd $pm(hi) 1] VPWR

# X: lower row, a via1 on the out track (y = 1.86, drawn on to t1) over t1; met2 up over the rail to
# a via1 stacked on the upper row's in1 mcon at t1 (y = 4.25). Both via1 have their met1 long in y
# (0.26 wide): that keeps them 0.14 clear of the mcon pads at t0 and t2 beside them.
via1 $t1 1.86 v v
via1 $t1 [delab::my hi 1.19] v v
delab::rect metal2 [expr {$t1-0.07}] 1.86 [expr {$t1+0.07}] [delab::my hi 1.19]

# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j), on li1
# clear of stacked contacts (Magic trims a label to plain li1 there): A on in1's pad strip (t6) above
# the band, B and C on in2's pad strips (t2), Y on the upper t8 strip between the band and the pmos,
# widened right to the x = 3.91 track
delab::pin A input  2.805 1.285 3.135 1.955
delab::pin B input  1.045 1.075 1.375 1.635
delab::pin C input  1.045 [delab::my hi 1.635] 1.375 [delab::my hi 1.075]
delab::pin Y output 3.765 [delab::my hi 1.615] 3.995 [delab::my hi 1.105]
delab::cell_end
