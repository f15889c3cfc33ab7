# Lab 02: XNOR2 warm-up, method 1 (4T) and method 2 (10T)

Reference paper: *Three-input XOR from pass and transmission gates*, section III, fig. 2.3 (a) and (b) and
table II. Read it there; this handout does not retype it. The text copy lacks the figures: the circuits
below are our reading of them, and they are what the reference schematics (`cells/<cell>/<cell>.cdl`) hold.

## The two cells

- `delab130__xnor2m1_1`, method 1, 4 transistors: a series pmos pull-up (gates A and B) gives the strong
  1 at AB=00; an nmos gated by B passes A to Y, an nmos gated by A passes B. At AB=01 and 10 a 0 passes
  through an nmos (good); at AB=11 a 1 passes through an nmos and arrives as VDD - Vtn: the "bad logic
  high" of table II. Measure it: the grader prints the lowest high (`sim_tt_swing`) and checks it against
  the swing stated in the cell's `.meta`.
- `delab130__xnor2m2_1`, method 2, 10 transistors: the same pull-up, and each pass nmos becomes a
  transmission gate (its pmos gated by the complement, An or Bn, from two inverters), so the 1 at AB=11
  passes through a pmos and arrives full.

Sizing: the paper sized for 32 nm (Wn 48 nm, Wp 64 nm). In SKY130 the minimum is W 0.42 / L 0.15; our
template's rows hold nmos up to 0.61 um and pmos up to 0.96 um (`delab::fet_sc` draws a pmos up to
1.10 um, its contacts kept inside the slot). Method 1's pass devices and series pull-up carry the output,
so they take the full slot. Method 2 is sized on the bench for energy x delay: its transmission gates at
the minimum (they load A and B through their gates and their channels), its series pull-up at 1.05 (Y
rising through it is the slowest edge), its inverters at the minimum. The cell scripts' headers give
every W/L and the reason. Method 1 uses both rows of 3 sites: the pass nmos below, the series pmos
above, A and B crossing the VPWR rail as gate columns (`delab::gate_column`, `poly_line`, `poly_step`)
and Y as p-diffusion, from the upper pmos's drain to a contact in the lower row (`delab::pdiff_pad`).
Method 2 uses both rows of 6 sites: the inverters below, the pass gates and pull-up above, the inputs
and their complements crossing the VPWR rail as gate columns.

The library also holds `delab130__xor2_1`, method 2 with its output sense inverted (a series pull-down,
each transmission gate passing its input when the other input is 0): not a cell of this lab, but drawn
the same way (the same lower row; the upper row with nmos and pmos exchanged). Compare its script with
your method-2 cell.

## What you do

Your skeleton (`skeleton/<cell>/<cell>.tcl`) has the frame, the sizes and the pins; place the devices
(`delab::fet`), join the gates (`delab::gate`, `gate_poly`, `gate_pad`, `poly_bar`) and wire the nets
(`delab::li`, `via`, `m1`, `to_rail`). Work on a copy:

    cp -r labs/02_xnor2/skeleton ~/xnor2 && labs/02_xnor2/grade ~/xnor2

## What the grader checks and prints (per cell)

DRC (Magic full and the kit's KLayout deck, between tap cells and in an abutment array), LVS against the
reference schematic, rails/size/ports, pin access (every pin needs two router access points), and ngspice
on your extracted layout (with R and C) at tt (1.80 V, 25 C) and ss (1.60 V, 100 C): the function for
every input vector, the swing (lowest high, highest low), worst and average delay over all single-input
toggles, energy per toggle and static power, into a 5 fF load with the kit's inv_2 driving each input.

Questions: how far below VDD is method 1's high at AB=11 at each corner, and why is it lower at ss? What
does it cost the next gate (hint: its pmos is not quite off)? What does method 2 pay for the full swing in
area, delay and energy?

Exit status 0 only when every check of every cell passes. Everything is written under `build/labs/`.
