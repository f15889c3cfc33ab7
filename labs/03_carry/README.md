# Lab 03: carry cells for a carry-skip adder

Reference: *Three-input XOR/XNOR by systematic cell design* (the 8-bit carry-skip adder of its fig. 7b, built
from three-input XOR/XNOR cells; read it there, it is not retyped here). The carry-skip adder
ripples the carry through full adders inside a group and lets a group's carry skip ahead through a 2:1 mux
when every bit of the group propagates: P = P0.P1.P2.P3.

## The cells

- `delab130__majm_1`, `_2`: the mirror majority carry, COUT = MAJ(A, B, C): the inverting "mirror" stage
  (its pull-up is the mirror image of its pull-down, so no series stack is longer than two) plus an output
  inverter. x2 comes from the same procedure with a drive parameter, not from a second drawing.
- `delab130__fa_1`, `_2`: the mirror full adder, carry on one row and sum on the other (the double-height
  template pays off here): COUTn from the mirror carry stage, SUMn = !(A.B.CIN + COUTn.(A + B + CIN)),
  output inverters. x1 and x2 from one procedure.
- `delab130__ha_1`: half adder, SUM = A ^ B, COUT = A.B (NAND2, OAI21, two inverters). Draw it as a
  procedure `ha_draw {a b cout sum}` (pin names as arguments) in `delab130__ha_1/ha.tcl`, sourced and
  called by `delab130__ha_1.tcl` as `ha_draw A B COUT SUM`: lab 04's incrementer bit is the same
  circuit and calls your procedure again with its own pin names. Put the second operand B on the
  NAND2 nmos next to the output node (lab 04 feeds the late carry in there).
- `delab130__tgmux2_1`: the carry-skip mux, Y = S ? A1 : A0, two transmission gates and a two-inverter
  output buffer that restores the level after the TGs (full swing; see the cell header).
- `delab130__gp4_1`: the group propagate P = P0.P1.P2.P3 as two NAND2 and a NOR2 (no stack over two).

Each cell's script header gives its W/L and the reasons.

The library also holds `delab130__mux2i_1`, the inverting mux Y = !(S ? A1 : A0): not a cell of this lab,
but the carry-skip mux with one inverter after the transmission gates instead of two, drawn in both rows
of 4 sites (the gates above sharing m, the select and output inverters below sharing the rails, S, Sn and
m crossing the VPWR rail as poly lines). It is where the last question below leads: in a carry chain whose
polarity alternates group by group (every other group's carry inverted, as a mirror adder's stages
alternate), the skip mux needs no second inverter. Synthesis also builds XOR networks from it. Compare its
script with your `tgmux2_1`.

## What the grader prints

Per cell the checks of every lab (DRC in two decks and two arrangements, LVS, template, pin access,
function and swing at tt and ss on the R+C-extracted layout), then the comparison on the same bench with
the kit's `maj3_1`, `fa_1`, `ha_1`, `mux2_1` and `and4_1`, each extracted at run time from the kit's own
layout: area, transistors, swing, worst and average delay, energy per toggle, energy-delay product,
static power, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

    labs/03_carry/grade [STUDENT_DIR]      # default: the reference; exit 0 only when all passes

Questions: why does the mirror carry stage have no stack over two? What does x2 buy in delay into the
same 5 fF load, and what does it cost in input capacitance (look at the driver's delay)? The mux restores
through two inverters: where in an 8-bit carry-skip adder would you leave them out?
