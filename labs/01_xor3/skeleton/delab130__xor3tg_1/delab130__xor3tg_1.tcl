# delab130__xor3tg_1: 3-input XOR, transmission-gate version (12 transistors), double height.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.4 (b), tables I and II. The figure itself is
# missing from the text copy: the circuit below is OUR READING of it, built from what the text says
# (the method-1 XNOR2 of fig. 2.3 (a) as the first level; transmission gates "eliminate the threshold
# problem"; "C considered to be propagate signal since this input signal transitions are more";
# table I: a complemented signal controls, the uncomplemented one propagates).
#
#   stage 1 (lower row), the 4T method-1 XNOR2 of cells/delab130__xnor2m1_1, X = XNOR(A,B):
#     MP1 VPWR -A- n1,  MP2 n1 -B- X     series pull-up: the strong 1 at AB=00
#     MN1 A -B- X,      MN2 B -A- X      pass nmos (a weak 1, VDD - Vtn, at AB=11)
#   MP5/MN5 (lower row): inverter X -> Xn. It restores X: Xn is full swing even when X is weak.
#   MP6/MN6 (upper row): inverter C -> Cn.
#   TG1 = MN3 (gate X) + MP4 (gate Xn): passes C to Y when X = 1
#   TG2 = MN4 (gate Xn) + MP3 (gate X): passes Cn to Y when X = 0
#   Y = X ? C : !C = XNOR(X,C) = A ^ B ^ C. X and Xn only drive gates; Y is always driven through a
#   full transmission gate from C (an outside driver) or Cn (our inverter): full swing (.meta).
#
# Sizing for SKY130 (the paper: 32 nm PTM, Wn 48 nm, Wp 64 nm). All L = 0.15 (minimum).
#   stage 1: as delab130__xnor2m1_1: pass nmos 0.61 (full nmos slot), series pmos 0.96 (full pmos
#     slot), so the XNOR2 keeps its own measured behaviour.
#   MN5 0.42 / MP5 0.64: this inverter only drives two TG gates (0.61 + 0.96 um of gate); kept small so
#     that X, the weakest node of the cell, sees little load. Wp/Wn = 1.5 as the kit's inverters.
#   MN6 0.61 / MP6 0.96: Cn is passed to Y by TG2, so this inverter drives the output load through it:
#     full slots, about the strength of the outside driver of C (kit inv_1: 0.65 / 1.00).
#   TG nmos 0.61, TG pmos 0.96: full slots; each TG is in series with its driver, so it is made as
#     wide as the rows allow.
#   All pmos are pfet_01v8_hvt (the kit's hd choice). For MP5 it matters most: its gate sees X's weak 1
#     at AB=11, and the higher |Vtp| keeps it near off, so Xn still goes low and the leak stays small.
#
# Floorplan: stage 1 and the X inverter in the lower row; the C inverter and both TGs in the upper
# row. Pins A, B in the lower row; C, Y in the upper row.
#
# X and Xn cross from the lower row to the upper row on poly. The rails at y = 2.72 block li1 and met1
# inside the cell; a net can cross on met2 (over the rails) or on poly (under them: poly needs no
# contact there, and crossing the nwell edge is fine). Upper row, X and Xn are gates only (no current
# flows along them, only the charge of the TG gates), so poly's resistance (~48 ohm/square) costs a few
# ps at most, and it needs no via and no met2. The X inverter's gate column (x=3.62) simply runs on
# up as the column of MN3 and MP3; Xn has its own poly contact at x=4.14, goes up beside MP5 and jogs
# under the rail (between the two rows' pmos diffusions) to the column of MN4 and MP4 at x=4.06.
#
# In the upper row the two TGs share both diffusions: nmos C | X | Y | Xn | Cn, pmos Cn | X | Y | Xn | C
# (a gate column is nmos of one TG and pmos of the other). So C, Cn and Y all cross: Y runs on li1
# straight through the npc band (x=3.84), C on met1 over it (y 1.60), Cn on met1 around them both
# (along the top of the row, down at x=2.765, across at y 2.20).
#
# Drive: this cell is drive 1, the paper's cell unbuffered (Y is the node between the two TGs). The
# drawing is xor3tg_draw in xor3tg.tcl, one procedure for drives 1, 2 and 4; delab130__xor3tg_2 and _4
# add a two-inverter output buffer (outbuf.tcl), which would change this circuit, so drive 1 has none.
# Width: 10 sites (4.60). Pins A, B in the lower row; C, Y in the upper row.
package require delab
delab::cell_begin delab130__xor3tg_1 10
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
