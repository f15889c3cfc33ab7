# delab130__xnor2m2_1: 2-input XNOR, method 2 (10 transistors, transmission gates, full swing).
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it):
#   two inverters make An = A', Bn = B'                               (4T)
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00   (2T)
#   TG1 = N1 A -B- Y  + P3 A -Bn- Y   passes A when B=1 (full 0 at AB=01, full 1 at AB=11)
#   TG2 = N2 B -A- Y  + P4 B -An- Y   passes B when A=1 (full 0 at AB=10, full 1 at AB=11)
# Floor plan (double height, 7 sites):
#   lower row: the two inverters as one chain  An |A| VGND/VPWR |B| Bn
#   upper row: nmos chain  B |A| Y |B| A  (N2, N1);  pmos chain  VPWR |A| n1 |B| Y |Bn| A  (P1, P2, P3)
#              and P4 (Y |An| B) on its own at the left.
#   The gate columns A and B run in poly through both rows (under the VPWR rail); An and Bn go up
#   from their poly contacts in the lower band to the pmos gates of the upper row (Bn with a jog
#   between the rows). A and B have their poly contacts and pins in the upper band; Y, A and B are
#   joined to their upper-row diffusions in met1. The Y pin is P4's Y terminal (li1).
# Sizing: TG and pull-up devices take the full slots (nmos 0.61, pmos 0.96) since Y is driven only
# through them; the inverters only drive one TG pmos gate each: 0.42 / 0.65. L = 0.15 everywhere.
#
# Drive: this cell is drive 1, the paper's cell unbuffered. The drawing is xnor2m2_draw in
# xnor2m2.tcl, one procedure for drives 1 and 2; delab130__xnor2m2_2 adds a two-inverter output
# buffer, which would change this circuit, so drive 1 has none.
package require delab
delab::cell_begin delab130__xnor2m2_1 7
# --- student: begin (place the devices, their gates and the wiring; see xnor2m2.tcl)
source [file join [file dirname [info script]] xnor2m2.tcl]
xnor2m2_draw 1
# --- student: end
delab::cell_end
