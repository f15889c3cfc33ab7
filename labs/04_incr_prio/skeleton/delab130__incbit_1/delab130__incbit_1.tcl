# delab130__incbit_1: one incrementer bit, S = A ^ CI, CO = A & CI (14 transistors, static CMOS),
# double height.
#
#   lower row:  NAND2   nac = !(A & CI)
#               INV     CO  = !nac = A & CI                  (the carry to the next bit)
#   upper row:  OAI21   X   = !((A | CI) & nac) = XNOR(A,CI) ((A|CI) & !(A&CI) is A ^ CI)
#               INV     S   = !X = A ^ CI
# An incrementer bit is a half adder with the second operand replaced by the carry in. The XOR
# reuses the carry's NAND2: (A|CI) & nac needs neither A' nor CI', so no input inverters (an
# XNOR2 + inverter for S plus NAND2 + inverter for CO would take 20 transistors).
# Every stack is two high; every output is a static CMOS stage: full swing.
#
# The carry chain of an n-bit incrementer runs CI -> CO through every bit (NAND2 + INV, two
# stages). CI is the late input, so it drives the NAND2 nmos next to the output node nac (the
# lower nmos, next to VGND, is A's: it is on early and has discharged n1 before CI arrives).
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   all nmos 0.61 and all pmos 0.96, the full slots of the template (nmos <= 0.61, pmos <= 0.96):
#   - the NAND2 nmos, the OAI21 nmos (nac in series with A|CI) and the OAI21 pmos (A and CI in
#     series) are two-high stacks: the widest the rows allow.
#   - the two output inverters (CO, S) drive the load: 0.61 / 0.96 is about the kit's inv_1
#     (0.65 / 1.00); CO drives the next bit's CI (two gates and the wire).
#   - devices that share a diffusion strip have one width (the NAND2 pmos with the CO inverter,
#     the OAI21 nac devices with the A/CI pairs).
#
# Floorplan (8 sites, 3.68 um), lower-row coordinates; the upper row is the mirror image:
#   three gate columns run through both rows, 0.44 apart: nac x=0.55, A x=0.99, CI x=1.43.
#     lower row (one shared diffusion):  nmos CO |nac| VGND |A| n1 |CI| nac
#                                        pmos CO |nac| VPWR |A| nac |CI| VPWR
#     upper row (one shared diffusion):  nmos X |nac| k |A| VGND |CI| k
#                                        pmos VPWR |nac| X |A| j |CI| VPWR
#   so A, CI and nac reach the upper row as poly under the VPWR rail: no via, no met2. nac's pad
#   is in the lower band (its drivers are there), A's and CI's pads in the upper band.
#   X has its pad in the upper band at x=2.77 and runs down as the gate of the S inverter, which
#   stands alone in the lower row at the right (strips 2.55 rails, 2.99 S).
#   The band of a 0.44-pitch chain holds pads 0.50 apart at most two in a row (poly.2 0.21 between
#   0.27 poly pads), so the output strips that cannot run through the band (CO, X, k) join on met1.
#   No via sits on a poly-contact licon: X's via lands on li1 extended from its pad.
# The drawing is ha_draw in ../delab130__ha_1/ha.tcl, the half adder of lab 03, with the pins
# A, CI, CO, S (its b = CI: the second operand is on the NAND2 nmos next to the output node).
package require delab
delab::cell_begin delab130__incbit_1 8
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
