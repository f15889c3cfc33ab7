# delab130__xnor2m1_1: 2-input XNOR, method 1 (4 transistors), in both rows, 3 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (a), table II.
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00
#   N1 A -B- Y                     passes A when B=1 (good 0 at AB=01)
#   N2 B -A- Y                     passes B when A=1 (good 0 at AB=10; at AB=11 a weak 1, VDD - Vtn)
# Floor plan: the two pass nmos in the lower row, the two series pmos in the upper row, each pair one
# shared-diffusion chain at the standard-cell contact pitch (delab::fet_sc, 0.42), gate A at x = 0.48
# and B at 0.90 in both rows (a 2-gate chain, 1.09 wide, fits 3 sites with 0.145 to each edge):
#   upper pmos  VPWR |A| n1 |B| Y   (P1, P2; strips at 0.27, 0.69, 1.11; n1 needs no wire)
#   lower nmos  B |A| Y |B| A       (N2, N1)
# Every device touches A, B and Y, so all three nets cross the VPWR rail, where only poly and
# diffusion pass (li1 and met1 carry the rail; a cell draws no metal2: a power strap's via stack would
# tie it to the rail):
#   A, B  gate columns from the lower nmos up through the lower pmos region (empty) and under the
#         rail into the upper pmos (delab::gate_column, delab::poly_line) and on to the upper gate band,
#         where each has a contact on a poly bar near its edge of the cell and its pin
#   Y     in p-diffusion: P2's drain diffusion runs on (0.185 wide) under the rail into the lower pmos
#         region to a contact there, as close under the rail as its li1 may come (delab::pdiff_pad,
#         inside the merged nwell and the psdm band). Its resistance (Magic's R+C extraction: about
#         1.5 kohm, some 3 squares of p+ diffusion and the contacts) is in series with a pass nmos of
#         several kilohms: a few picoseconds on the output's load, fine for this cell (the figures
#         are measured on the RC-extracted layout).
#         The extra p+ junction leaks toward VPWR: at ss (100 C) the settled weak high at AB=11 rises
#         from 1.34 V (one-row drawing) to 1.47 V, 92 % of VDD, still a reduced swing to the Liberty's
#         bench (below 95 %); a contact lower in the region (1.63) gave 1.55 V, 97 %: the bench then
#         times the edge as a full swing that the channel reaches only by leakage.
#   B's column steps from x 0.90 to 0.84 beside that contact (poly 0.08 from its diffusion, poly.4;
#   0.21 from column A, poly.2) and back above it, under the rail.
# Lower-row wiring (each pass nmos has the other input's net on its outer strip, so A and B cross):
#   B  li1 from the nmos B strip up into the gate band, along it to B's contact on its column
#   A  met1 from the nmos A strip along y 0.45 (just above the VGND rail) to a contact on the left of
#      column A above the band (its npc 0.27 from the band's, npc.2)
#   Y  met1 from the nmos middle strip up over the band to the p-diffusion contact
# Pins, in the upper row (no met1 there but the rails): A and B on li1 from their band contacts up
# into the empty upper nmos region, Y on P2's drain strip.
# Why 3 sites and not the kit's 3.5: the two chains need 1.09 each, and the rows are free for them
# once Y crosses in diffusion: the lower pmos region holds the crossing inputs' contacts and Y's.
# Sizing for SKY130 (the paper: 32 nm, Wn 48 nm, Wp 64 nm): L = 0.15 (minimum) everywhere; the pass
# nmos carry Y's edges both ways, the series pmos the 00 pull-up (two in series, so wider).
package require delab
set wn 0.61 ;# pass nmos
set wp 0.96 ;# series pmos
delab::cell_begin delab130__xnor2m1_1 3

# --- student: begin (place the devices, their gates and the wiring)
set xa 0.48; set xb 0.90
set n2 [delab::fet_sc nfet    lo $xa $wn]   ;# B | A | Y     strips at x = 0.27, 0.69
set n1 [delab::fet_sc nfet    lo $xb $wn]   ;# Y | B | A     strips at x = 0.69, 1.11
set p1 [delab::fet_sc pfethvt hi $xa $wp]   ;# VPWR | A | n1
set p2 [delab::fet_sc pfethvt hi $xb $wp]   ;# n1 | B | Y

# Y under the rail: a p-diffusion contact in the lower pmos region (its diffusion 0.135 from the right
# edge, as the chains; its li1 0.17 below the rail's, li.3), a 0.185 strip (0.075 from column B,
# poly.4) up into P2's drain diffusion
set yc 2.30
delab::pdiff_pad 1.12 $yc
delab::rect pdiff 1.05 [expr {$yc + 0.145}] 1.235 3.0

# A: one column through both rows up to the upper band, a bar left to its upper contact (the A pin);
# a contact left of the column above the lower band, for the nmos A strip
delab::gate_column $xa [delab::my hi 1.085]
delab::poly_bar hi 0.26 $xa
delab::gate_pad hi 0.26
# the 0.01 slot between the contact's poly and the column, filled (poly.2)
delab::rect poly 0.26 [delab::my hi 0.995] $xa [delab::my hi 1.325]
delab::poly_pad 0.34 1.80   ;# npc 0.27 above the band's (npc.2)
# B: the nmos gate to its contact in the lower band; from there at x 0.84 beside Y's contact, a step
# back to 0.90 above it under the rail (its corner 0.08 above the contact's diffusion), on through the
# upper pmos to the upper band, a bar right to its upper contact (the B pin)
delab::gate_poly lo $xb
set bpad [delab::gate_pad lo $xb]
delab::poly_line 0.84 $delab::BAND 2.60
delab::poly_step 0.84 $xb 2.60
delab::poly_line $xb 2.60 [delab::my hi 1.085]
delab::poly_bar hi $xb 1.12
delab::gate_pad hi 1.12
delab::rect poly $xb [delab::my hi 0.995] 1.12 [delab::my hi 1.325]

# VPWR to the upper pmos outer source
delab::to_rail [delab::sd $p1 0] VPWR
# B: the nmos left strip up into the band, band li1 right to B's lower contact
delab::li 0.185 0.90 0.355 1.285
delab::li 0.185 1.075 [lindex $bpad 2] 1.285
# A: nmos right strip (via at y 0.495) left in met1 at y 0.45, 0.14 above the VGND rail's met1 (met1.2),
# up at x 0.30 to A's lower contact
delab::via 1.11 0.495
delab::via 0.30 1.80 v
delab::m1 {1.11 0.45 0.30 0.45 0.30 1.80}
# Y: nmos middle strip (via at y 0.82, its met1 0.14 above A's) up in met1 and right to Y's contact
# (via at y 2.22, its met1 0.14 below the VPWR rail's)
delab::via 0.69 0.82
delab::via 1.12 2.22
delab::m1 [list 0.69 0.82 0.69 2.22 1.12 2.22]
# the Y pin's li1: P2's drain strip widened to the track x = 1.15
delab::li_at hi 1.025 1.465 1.235 2.465
# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j), on li1
# in the upper row, free of met1: A and B up from their band contacts, Y on P2's drain strip
delab::pin_at hi A input  0.145 0.255 0.425 1.075
delab::pin_at hi B input  1.06 0.255 1.24 1.075
delab::pin_at hi Y output 1.025 1.54 1.235 2.465
delab::cell_end
