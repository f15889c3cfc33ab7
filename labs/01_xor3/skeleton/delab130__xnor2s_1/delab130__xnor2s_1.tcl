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
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins (li1 clear of vias, two routing-track crossings each)
delab::pin A input  0.145 4.155 0.525 5.10
delab::pin B input  1.065 4.155 1.695 4.365
delab::pin Y output 0.145 2.975 0.355 3.715
delab::cell_end
