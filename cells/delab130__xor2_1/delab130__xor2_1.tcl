# delab130__xor2_1: 2-input XOR, the method-2 circuit with its output sense inverted (10 transistors,
# transmission gates, full swing), double height, 6 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it), with
# every device's role turned over: the XNOR's series pull-up becomes a series pull-down and each
# transmission gate passes its input when the other input is 0:
#   two inverters make An = A', Bn = B'                                   (4T)
#   N1 VGND -A- n1,  N2 n1 -B- Y   series pull-down: the strong 0 at AB=11       (2T)
#   TG1 = P1 A -B- Y  + N3 A -Bn- Y   passes A when B=0 (full 0 at AB=00, full 1 at AB=10)
#   TG2 = P2 B -A- Y  + N4 B -An- Y   passes B when A=0 (full 1 at AB=01)
# Floor plan (x of gate columns and source/drain strips, standard-cell contact pitch):
#   upper nmos  VGND |A| n1 |B| Y    A |Bn| Y |An| B   N1 N2 (0.28 .. 1.12), N3 N4 (1.64 2.06 2.48)
#   upper pmos  B |A| Y |B| A                          P2, P1: strips 0.28 0.70 1.12
#   lower row   the two inverters of delab130__xnor2m2_1 (xnor2m2_inverters), the same columns
# The XNOR's upper row with nmos and pmos exchanged: the pass pmos pair now sits next to the VPWR
# rail and the complement columns Bn, An pass beside it and through the upper gate band to N3, N4.
# Upper-row wiring:
#   A  li1: the pmos A strip up into the gate band, along it to A's contact (column A) and to the N3
#      source strip; this band li1 is the A pin
#   B  li1: the pmos B strip down toward the rail, along under the pair to B's contact on column B
#      (below the pair, 0.24 from its diffusion, licon.9 + psdm.5a); met1 from there at y 3.215 and up the right
#      side to the N4 source strip; the li1 under the pair is the B pin
#   Y  met1 from the pmos Y strip up through the band to both nmos Y strips (y 4.90); a branch to the
#      Y pin, a li1 stub right of the pair
# Sizing (measured on the bench, on the extracted netlist): every pass device and the series
# pull-down at the minimum 0.42; Y's slowest edge is its rise through a pass pmos while the other
# gate's nmos, driven from An or Bn up the long complement column, still fights it, so the
# inverters get a full-slot pmos (0.96, nmos 0.42): An and Bn switch early. The pass pmos stay 0.42:
# B's contact under them needs 0.235 to their diffusion (licon.9 + psdm.5a). L = 0.15 everywhere.
# The pull-down is not wider: a 0.55 or 0.61 nmos next to the cell's left edge made Magic write an
# nsdm sliver against the kit's inv_1 in the abutment check (nsdm.2).
package require delab
delab::cell_begin delab130__xor2_1 6
# --- student: begin (place the devices, their gates and the wiring)
source [file join [file dirname [info script]] .. delab130__xnor2m2_1 xnor2m2.tcl]
set xa 0.49; set xb 0.91; set xbn 1.85; set xan 2.27
set wtp 0.42 ;# TG pmos
set wtn 0.42 ;# TG nmos
set wpd 0.42 ;# series pull-down nmos
# lower row: the inverters and the Bn / An contacts
xnor2m2_inverters 0.42 0.96   ;# nmos, pmos
# upper row
set p2 [delab::fet_sc pfethvt hi $xa $wtp]    ;# B | A | Y
set p1 [delab::fet_sc pfethvt hi $xb $wtp]    ;# Y | B | A
set n1 [delab::fet_sc nfet    hi $xa $wpd]    ;# VGND | A | n1
set n2 [delab::fet_sc nfet    hi $xb $wpd]    ;# n1 | B | Y
set n3 [delab::fet_sc nfet    hi $xbn $wtn]   ;# A | Bn | Y
set n4 [delab::fet_sc nfet    hi $xan $wtn]   ;# Y | An | B

# poly: A and B through both rows; A's contact on its column in the upper band, B's on its column
# under the pmos pair (y 3.21); Bn and An from the lower band up to N3 and N4
delab::gate_column $xa
delab::gate_column $xb
delab::gate_column $xbn $delab::BAND
delab::gate_column $xan $delab::BAND
delab::gate_pad hi $xa
delab::poly_pad $xb 3.21

delab::to_rail [delab::sd $n1 0] VGND
# A: band li1 from A's pad to x 1.725; the pmos A strip (1.12) comes up into it, the N3 source strip
# (1.64) comes down into it
delab::li_at hi 0.325 1.075 1.725 1.285
delab::li_at hi 1.035 1.285 1.205 1.465
delab::li_at hi 1.555 0.885 1.725 1.075
# B: the pmos B strip (0.28) down to y 3.06 .. 3.33, along it to B's pad; met1 from a via on the pad
# at y 3.215 right to x 2.48 and up to the N4 source strip
delab::li 0.195 3.06 0.365 3.535
delab::li 0.145 3.06 1.08 3.33
delab::via $xb 3.215
delab::via 2.48 4.76 v
delab::m1 [list $xb 3.215 2.48 3.215 2.48 4.76]
# Y: via on the pmos Y strip (0.70, 3.82), met1 up to y 4.90 and right over both nmos Y strips (1.12,
# 2.06); a branch right to the Y pin's li1 (x 1.375 .. 2.155, 0.17 from the A strip's li1)
delab::via 0.70 3.82
delab::via 1.12 4.90
delab::via 2.06 4.90
delab::m1 {0.70 3.82 0.70 4.90 2.06 4.90}
delab::m1 {0.70 3.82 1.50 3.82}
delab::via 1.50 3.82
delab::li 1.375 3.145 2.155 3.905
# --- student: end

# pins: li1 clear of vias, two routing-track crossings each
delab::pin_at hi A input  0.325 1.075 1.725 1.285
delab::pin B input  0.145 3.145 0.825 3.33
delab::pin Y output 1.525 3.145 2.155 3.735
delab::cell_end
