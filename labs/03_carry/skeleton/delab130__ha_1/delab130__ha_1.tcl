# delab130__ha_1: half adder, SUM = A ^ B, COUT = A & B (14 transistors, static CMOS), double height.
#
#   lower row:  NAND2   nab  = !(A & B)
#               INV     COUT = !nab = A & B
#   upper row:  OAI21   X    = !((A | B) & nab) = XNOR(A,B)     ((A|B) & !(A&B) is A ^ B)
#               INV     SUM  = !X = A ^ B
# The XOR reuses the NAND2 of the carry: (A|B) & nab needs no A' or B', so no input inverters
# (the 12T XNOR2 + inverter for SUM plus NAND2 + inverter for COUT would take 20 transistors).
# Every stack is two high; every output is a static CMOS stage: full swing.
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   all nmos 0.61 and all pmos 0.96, the full slots of the template:
#   - NAND2 nmos and OAI21 nmos (nab in series with A|B) and OAI21 pmos (A and B in series) are
#     two-high stacks: the widest the rows allow.
#   - the two output inverters (COUT, SUM) drive the load: 0.61 / 0.96 is about the kit's inv_1
#     (0.65 / 1.00).
#   - the NAND2 pmos and the COUT inverter share one diffusion with each other (one width per
#     shared strip), and so do the OAI21 nab devices with the A/B pairs.
#
# Floorplan (8 sites, 3.68 um), lower-row coordinates; the upper row is the mirror image:
#   three gate columns run through both rows, 0.44 apart: nab x=0.55, A x=0.99, B x=1.43.
#     lower row (one shared diffusion):  nmos COUT |nab| VGND |A| n1 |B| nab
#                                        pmos COUT |nab| VPWR |A| nab |B| VPWR
#     upper row (one shared diffusion):  nmos X |nab| k |A| VGND |B| k
#                                        pmos VPWR |nab| X |A| j |B| VPWR
#   so A, B and nab reach the upper row as poly under the VPWR rail: no via, no met2. nab's pad is
#   in the lower band (its drivers are there), A's and B's pads in the upper band.
#   X has its pad in the upper band at x=2.77 and runs down as the gate of the SUM inverter, which
#   stands alone in the lower row at the right (strips 2.55 rails, 2.99 SUM).
#   The band of a 0.44-pitch chain holds only pads set 0.23 poly apart (poly.2 0.21), so the output
#   strips that cannot run through the band (COUT, X, k) are joined on met1.
#   No via sits on a poly-contact licon: X's via lands on li1 extended from its pad.
# The drawing is ha_draw in ha.tcl, one procedure for this cell and delab130__incbit_1 (lab 04),
# which draws the same circuit with pins A, CI, CO, S.
package require delab
delab::cell_begin delab130__ha_1 8
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
