# Lab 04: incrementer and priority cells

## The cells

- `delab130__incbit_1`: one bit of an incrementer, S = A ^ CI, CO = A . CI. An 8-bit incrementer is a
  ripple of eight (CI of bit 0 = 1); it is a half adder, so it is compared with the kit's `ha_1`.
  You do not draw it again: it reuses your lab 03 half adder drawing. Copy your lab 03
  `delab130__ha_1` folder (with its `ha.tcl`) into your lab 04 folder, and in
  `delab130__incbit_1.tcl` source it and call it with this cell's pin names:
  `source [file join [file dirname [info script]] .. delab130__ha_1 ha.tcl]` and
  `ha_draw A CI CO S`. CI is the late input of the ripple: check that your drawing puts the second
  operand on the NAND2 nmos next to the output node, and see what the carry chain's delay is.
- `delab130__prio_1`, `_2`: one bit of a ripple priority arbiter. R is this bit's request, HI says that a
  higher-priority bit requests; the bit grants G = R . !HI and passes HO = R + HI down the chain. x1 and x2
  from one drawing procedure with a drive parameter.
- `delab130__lod4_1`: a 4-bit leading-one detector. It finds the most significant 1 of D3..D0 and marks
  it: one-hot outputs Y3..Y0 (Y_i = 1 for the leading one only) and V = 1 when any input is 1. Two of them
  and a little logic make an 8-bit priority encoder; the one-hot outputs select, an OR tree encodes.

Each cell's script header gives its W/L and the reasons.

## What the grader prints

Per cell the checks of every lab (DRC in two decks and two arrangements, LVS, template, pin access,
function and swing at tt and ss on the R+C-extracted layout), and the comparison on the same bench with
the kit cells listed in `compare.txt`, extracted at run time from the kit's own layout.

    labs/04_incr_prio/grade [STUDENT_DIR]      # default: the reference; exit 0 only when all passes

When every cell passes, the grader then builds the lab's block with your layouts, the very .mag files
it graded (your script is not run again): `blocks/inc8prio`, an
8-bit incrementer with a priority encoder, mapped by Yosys onto your incrementer bits, priority bits and
leading-one detectors plus kit hd cells, placed and routed by OpenROAD with a LEF written from your
layouts, and signed off on the merged GDS (KLayout DRC, netgen LVS). It prints the cells used, the
routing result, wire length, DRC, LVS and the worst slack at each sign-off corner (OpenRCX parasitics
of your routed block, setup at ss and tt, hold at ff, with the derates; the timing uses the reference
Liberty, not a characterization of your cells). A pin the router cannot reach, or a shape that breaks
a rule beside a kit cell, shows up here even when the cell alone is clean; every failing line of the
block is printed with its reason.

Questions: the arbiter's chain output HO ripples through every bit: which input-to-output arc of the cell
sets the 8-bit delay, and what does x2 change on it? How would you make the chain logarithmic?
