# delab130__xnor2s_1: 2-input XNOR, static CMOS (12 transistors), double height, 6 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.2 (b), the static XNOR2 that the
# two-level XOR3 baseline (delab130__xor3s_1) is built from.
#   iA: An = !A, iB: Bn = !B                       two inverters
#   pull-down (A series Bn) parallel (An series B)  Y = !(A.Bn + An.B) = XNOR(A,B), full swing
#   pull-up   (A parallel Bn) series (An parallel B)
# Floor plan: the complex gate in the upper row as two 4-gate chains under the same four gate
# columns A, B, An, Bn (x 1.03 1.45 1.87 2.29; strips 0.82 1.24 1.66 2.08 2.50):
#   upper nmos  n1 |A| VGND |B| n2 |An| Y |Bn| n1     both ends n1: joined in met1 over the row
#   upper pmos  VPWR |A| m |B| Y |An| m |Bn| VPWR     the two m strips joined in met1 under the row
#   lower row   the inverters  An |A| VGND/VPWR |B| Bn  under columns A and B
# (this order is the one where the pull-up's and the pull-down's gates line up: the pull-down's
# branches A-Bn and An-B each have their middle node at a chain end or in the middle). A and B run
# through both rows; An and Bn come up from contacts beside the inverters (An's in the lower gate
# band, Bn's above the inverter pmos) and step onto their upper-row columns under the VPWR rail
# (delab::poly_step).
# The free 0.7 um left of the chains holds the A pin (on A's contact, a poly bar from column A) and
# the Y pin (a met1 branch from the Y wire).
# Sizing (measured on the bench): the pull-down nmos at the minimum 0.42, the pull-up pmos at the full
# slot 0.96 (two in series, the slow edge), the inverters 0.42 / 0.55 (they drive two gates each).
# L = 0.15 everywhere. The shared stage of delab130__xor3s_1 (xnor2s_stage.tcl, one row) is that
# cell's drawing.
package require delab
set wn 0.42 ;# complex-gate nmos
set wp 0.96 ;# complex-gate pmos
set win 0.42 ;# inverter nmos
set wip 0.55 ;# inverter pmos
delab::cell_begin delab130__xnor2s_1 6
# --- student: begin (devices, gates, wiring)
set xa 1.03; set xb 1.45; set xan 1.87; set xbn 2.29
# lower row: the inverters
set ian [delab::fet_sc nfet    lo $xa $win]   ;# An | A | VGND
set ibn [delab::fet_sc nfet    lo $xb $win]   ;# VGND | B | Bn
set iap [delab::fet_sc pfethvt lo $xa $wip]   ;# An | A | VPWR
set ibp [delab::fet_sc pfethvt lo $xb $wip]   ;# VPWR | B | Bn
# upper row: the complex gate
set na  [delab::fet_sc nfet    hi $xa  $wn]   ;# n1 | A | VGND
set nb  [delab::fet_sc nfet    hi $xb  $wn]   ;# VGND | B | n2
set nan [delab::fet_sc nfet    hi $xan $wn]   ;# n2 | An | Y
set nbn [delab::fet_sc nfet    hi $xbn $wn]   ;# Y | Bn | n1
set pa  [delab::fet_sc pfethvt hi $xa  $wp]   ;# VPWR | A | m
set pb  [delab::fet_sc pfethvt hi $xb  $wp]   ;# m | B | Y
set pan [delab::fet_sc pfethvt hi $xan $wp]   ;# Y | An | m
set pbn [delab::fet_sc pfethvt hi $xbn $wp]   ;# m | Bn | VPWR

# poly: A and B through both rows, their contacts in the upper band (A's at x 0.60 on a bar)
delab::gate_column $xa
delab::gate_column $xb
delab::poly_bar hi 0.60 $xa
delab::gate_pad hi 0.60
delab::gate_pad hi $xb
# An: contact in the lower band at x 2.10 (0.19 li1 from the Bn strip's), column at 2.04 up to y
# 2.40, a step onto x 1.87 (upper row)
delab::gate_pad lo 2.10
delab::poly_line 2.04 1.16 2.40
delab::poly_step 2.04 $xan 2.40
delab::gate_column $xan 2.40
# Bn: contact above the inverter pmos at (2.52, 2.20) (0.235 from their diffusion, licon.9 + psdm.5a;
# li1 0.08 above and below it, li.5, 0.155 from the cell edge), column at 2.52 up to y 2.80, a step
# onto 2.29 (the two steps 0.25 apart in y, poly.2)
delab::poly_contact 2.52 2.20
delab::li 2.435 2.035 2.605 2.365
delab::poly_line 2.52 2.035 2.80
delab::poly_step 2.52 $xbn 2.80
delab::gate_column $xbn 2.80

# lower row wiring
delab::to_rail [delab::sd $ian 1] VGND
delab::to_rail [delab::sd $iap 1] VPWR
# An: the inverter strips (x 0.82) joined through the band, met1 at y 1.18 to An's contact; Bn: the
# strips (1.66) joined through the band, li1 at y 2.20 above the inverter pmos right to Bn's contact
delab::li 0.735 0.90 0.905 1.47
delab::li 1.575 0.90 1.745 1.47
delab::li 1.575 2.115 2.605 2.285
delab::li 1.575 1.47 1.745 2.285
delab::via 0.82 1.18
delab::via 2.10 1.18
delab::m1 {0.82 1.18 2.10 1.18}

# upper row wiring
delab::to_rail [delab::sd $pa 0] VPWR
delab::to_rail [delab::sd $pbn 1] VPWR
delab::to_rail [delab::sd $nb 0] VGND
# m: the two m strips (1.24, 2.08) in met1 at y 3.215, under the Y strip's via
delab::via 1.24 3.215
delab::via 2.08 3.215
delab::m1 {1.24 3.215 2.08 3.215}
# n1: the nmos chain's end strips (0.82, 2.50) in met1 at y 4.99 over the row
delab::via 0.82 4.91 v
delab::via 2.50 4.91 v
delab::m1 {0.82 4.99 2.50 4.99}
delab::m1 {0.82 4.91 0.82 4.99}
delab::m1 {2.50 4.91 2.50 4.99}
# Y: pmos Y strip (1.66, via at 3.80) right to x 2.08 and up to the nmos Y strip (via at 4.62); a
# branch left at y 3.80 to the Y pin's li1
delab::via 1.66 3.80
delab::via 2.08 4.62
delab::m1 {0.44 3.80 2.08 3.80 2.08 4.62}
delab::via 0.44 3.80
delab::li 0.145 2.975 0.525 3.90
# A pin li1: from A's pad left and up the free column
delab::li 0.145 4.155 0.765 4.365
delab::li 0.145 4.365 0.525 5.10
# B pin li1: B's pad widened to the tracks x 1.15 and 1.61
delab::li_at hi 1.065 1.075 1.695 1.285
# --- student: end

# pins (li1 clear of vias, two routing-track crossings each)
delab::pin A input  0.145 4.155 0.525 5.10
delab::pin B input  1.065 4.155 1.695 4.365
delab::pin Y output 0.145 2.975 0.355 3.715
delab::cell_end
