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
# --- student: begin (two stages and the X crossing between the rows)
source [file join [file dirname [info script]] .. delab130__xnor2s_1 xnor2s_stage.tcl]

# met2 crossing: via1 on met1 at (x, ylo), met2 strip up to (x, yhi), via1 + mcon onto li1 there.
# Each via1 is delab::v12: the 0.26 square (cut 0.15, via.1a, enclosed 0.055, via.4a), met1 and met2
# 0.03 longer in one direction (via.5a, met2 via rule): 0.32 x 0.26.
proc xor3s_met2_cross {x ylo yhi} {
    foreach y [list $ylo $yhi] { delab::v12 $x $y }
    # met2 wire, 0.14 wide (met2.1)
    delab::rect metal2 [expr {$x-0.07}] $ylo [expr {$x+0.07}] $yhi
    # top end lands on li1: mcon 0.17 (ct.1) under the via1; the 0.32 x 0.26 met1 pad encloses it
    # by 0.075 / 0.045 (ct.4: 0.03 all round, 0.06 on two opposite sides)
    delab::rect viali [expr {$x-0.085}] [expr {$yhi-0.085}] [expr {$x+0.085}] [expr {$yhi+0.085}]
}

set s1 [xnor2s_stage lo 0.93 {A A B B}]   ;# X = XNOR(A,B); X gets no pin
set s2 [xnor2s_stage hi 0.93 {B C Y Y}]   ;# Y = XNOR(X,C): stage-2 input A is X
# X: stage-1 Y met1 line (over the lower nmos, x 1.15 .. 3.47, y 0.52; the via1 pad's met1 stays
# 0.15 above the VGND rail) to the middle of stage-2's A li1 (x 2.445 .. 3.075, y 4.26)
lassign [dict get $s2 a_band] ax0 ax1 ya
lassign [dict get $s1 y_line] lx0 lx1 yl
set xx [expr {($ax0 + $ax1) / 2.0}]
if {$xx < $lx0 + 0.16 || $xx > $lx1 - 0.16} { error "X crossing at x=$xx misses the stage-1 Y line" }
xor3s_met2_cross $xx $yl $ya
# --- student: end
delab::cell_end
