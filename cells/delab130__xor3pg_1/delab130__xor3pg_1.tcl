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

# gate columns, the same in both rows: x = 1.34 and 1.78, sharing diffusion (0.44 pitch).
#   lower row: gate A at 1.34, gate B at 1.78
#   upper row: gate X at 1.34, gate C at 1.78
set g1 1.34; set g2 1.78
# stage 1 (lower row)
set mn2 [delab::fet nfet    lo $g1 $wn]   ;# B | A | X     terminals at x = 1.12, 1.56, 2.00
set mn1 [delab::fet nfet    lo $g2 $wn]   ;# X | B | A
set mp1 [delab::fet pfethvt lo $g1 $wp]   ;# VPWR | A | n1
set mp2 [delab::fet pfethvt lo $g2 $wp]   ;# n1 | B | X
# stage 2 (upper row, mirrored: pmos next to the VPWR rail, nmos next to the top VGND rail)
set mn4 [delab::fet nfet    hi $g1 $wn]   ;# C | X | Y
set mn3 [delab::fet nfet    hi $g2 $wn]   ;# Y | C | X
set mp3 [delab::fet pfethvt hi $g1 $wp]   ;# VPWR | X | n2
set mp4 [delab::fet pfethvt hi $g2 $wp]   ;# n2 | C | Y

# Both rows are wired alike. Coordinates below are written for the lower row; [delab::my hi y]
# mirrors them about y = 2.72 for the upper row. Per row: in1 = A | X, in2 = B | C, out = X | Y.
proc row {half} {
    set m [list delab::my $half]
    # gate contacts: in1's pad left of the chain (x=0.69), in2's right of it (x=2.79), joined to their
    # gate columns by poly bars in the npc band (two pads 0.44 apart would break poly spacing 0.21)
    delab::gate_poly $half 1.34
    delab::gate_poly $half 1.78
    delab::poly_bar $half 0.69 1.34
    delab::poly_bar $half 1.78 2.79
    delab::gate_pad $half 0.69
    delab::gate_pad $half 2.79
    # out: nmos middle terminal (x=1.56) into the band, across to x=2.00 and on to the pmos drain, li1
    delab::li 1.475 [{*}$m 0.90]  1.645 [{*}$m 1.285]
    delab::li 1.475 [{*}$m 1.075] 2.085 [{*}$m 1.285]
    delab::li 1.915 [{*}$m 1.075] 2.085 [{*}$m 1.47]
    # in2: nmos left terminal (x=1.12) into the band, then met1 over out to in2's pad strip at x=2.99
    delab::li 1.035 [{*}$m 0.90] 1.305 [{*}$m 1.285]
    delab::via 1.17 [{*}$m 1.18]
    delab::via 2.99 [{*}$m 1.18] v
    delab::m1 [list 1.17 [{*}$m 1.18] 2.99 [{*}$m 1.18]]
    # in2's pad strip (x=2.99): the pad and the via landing; the pin in the lower row
    delab::li 2.905 [{*}$m 0.315] 3.075 [{*}$m 1.285]
    delab::li 2.79 [{*}$m 1.075] 3.075 [{*}$m 1.285]
    # in1: its pad strip (x=0.69), met1 above the VGND rail (>= 0.14 from it, met1.2) to the nmos
    # right terminal (x=2.00)
    delab::li 0.605 [{*}$m 0.315] 0.775 [{*}$m 1.285]
    delab::via 0.69 [{*}$m 0.50]
    delab::via 2.00 [{*}$m 0.50]
    delab::m1 [list 0.69 [{*}$m 0.50] 2.00 [{*}$m 0.50]]
}
row lo
row hi
# VPWR to the outer pmos source of each row
delab::to_rail [delab::sd $mp1 0] VPWR
delab::to_rail [delab::sd $mp3 0] VPWR

# X: lower row, mcon on MP2's drain strip (x=2.00) at y=2.00, met1 right to a via1 at x=2.30 (its met1
# pad top 2.13 stays 0.14 under the VPWR rail's met1); met2 up over the rail to a via1 at y=4.90 in
# the upper row, which lands on the met1 of X there (the wire from the upper x=0.69 pad to MN3's
# terminal at x=2.00, at y=4.94), extended right to x=2.30.
delab::via 2.00 2.00
via1 2.30 2.00 h v
delab::m1 {2.00 2.00 2.30 2.00}
via1 2.30 4.90 h v
delab::m1 {2.00 4.94 2.30 4.94}
delab::rect metal2 2.23 2.00 2.37 4.90

# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
delab::pin A input  0.605 0.315 0.775 1.285
delab::pin B input  2.905 0.315 3.075 1.285
delab::pin C input  2.905 [delab::my hi 1.285] 3.075 [delab::my hi 0.315]
delab::pin Y output 1.915 [delab::my hi 2.445] 2.16 [delab::my hi 1.465]
delab::cell_end
