# Lab 01: three-input XOR, pass gate (8T), transmission gate (14T) and the static baseline

Reference paper: *Three-input XOR from pass and transmission gates*, section III (equations 2 to 7, table I,
fig. 2.2 to 2.4) and section IV (tables III to VIII). Read it there; this handout does not retype it.
The text copy lacks the figures: the circuits below are our reading of them and are what the reference
schematics (`cells/<cell>/<cell>.cdl`) hold.

## Why C propagates (table I)

XOR3 = XNOR(XNOR(A, B), C) (equations 3 to 7). Table I says: in a pass-gate realisation the complemented
signal should be the control (it drives gates) and the uncomplemented one the propagate signal (it passes
through the channels). The paper lets C propagate because it switches most: then the signal that moves
most passes through one stage only, and A, B settle the first stage's output X, which controls.

## The cells

- `delab130__xor3pg_1`, pass gate, 8 transistors: two method-1 XNOR2 stages (lab 02): X = XNOR(A, B),
  Y = XNOR(X, C). Both stages pass a 1 through an nmos, so the high levels are weak, and the second stage
  sees the first one's weak X on its gates and channels: its stated swing per corner is in its `.meta`.
  Its four pass nmos are each drawn as two parallel fingers of 0.61 um (the table still counts 8
  transistors, as the paper does; LVS merges the fingers): Y's weak high ends near the 50 % point of
  the rail, so its edge is slow, and one finger broke the 1.5 ns max_transition at ss; every finger
  more also loads the inputs, which charge X and Y through the channels (the cell's header has the
  numbers). X passes from one row to the other on poly, under the VPWR rail: no metal2 in the cell.
- `delab130__xor3tg_1`, transmission gate, 14 transistors (the paper's 12 with a full-swing first stage):
  X = XNOR(A, B) from the two pass nmos of stage 1 plus an A inverter and two pass pmos (An passes B at
  AB = 11, B = 0 passes An at AB = 00), so every 1 of X comes through a pmos and every 0 through an nmos;
  inverters make Xn and Cn; a TG passes C when X = 1, another passes Cn when X = 0. Full swing. With the
  paper's 4-transistor stage 1, X's 1 at AB = 11 came through an nmos only (VDD - Vtn, then a slow creep
  up by leakage): the X inverter and TG2's pmos sat half on, and the cell was 3.1x slower at ss than at
  tt (now about 1.6x; the cell's header has the numbers).
- `delab130__xnor2s_1`: the 12-transistor static CMOS XNOR2 (inverters plus a complex gate).
- `delab130__xor3s_1`: the static two-level baseline XNOR2(XNOR2(A, B), C), one 12T stage per row.

Sizes are in each cell script's header, with the reasons (the paper used 32 nm, Wn 48 nm, Wp 64 nm).
No cell here has an output buffer; the pass-gate cells drive the 5 fF load directly, which is why their
weak levels matter: the next gate's pmos is not fully off at a weak high (static current, slow edges).
The grader therefore measures the pass-gate and TG cells twice: as drawn, and behind the kit's buf_1
(`<cell>+buf_1` rows: the buffer's area and 4 transistors added), which restores full swing at a cost in
delay and energy that the table shows.

## What the grader prints

Per cell, the checks of every lab (DRC in two decks and two arrangements, LVS, template, pin access,
function and swing at tt and ss). Then the comparison: the kit's `sky130_fd_sc_hd__xor3_1` and
`xnor2_1`, extracted at run time from the kit's own layout with the same R+C extraction, on the same
bench (kit inv_2 drivers, 5 fF load), at tt (1.80 V, 25 C) and ss (1.60 V, 100 C): area, transistors,
swing, worst and average delay, energy per toggle, energy-delay product, static power. Below it, the
paper's 32 nm figures from `paper_32nm.txt`, printed as context only: another process, other sizes and
loads; they are never compared with ours.

    labs/01_xor3/grade [STUDENT_DIR]      # default: the reference; exit 0 only when all passes

The skeletons (`skeleton/<cell>/<cell>.tcl`) build as shipped and fail with hints. Work on a copy.
