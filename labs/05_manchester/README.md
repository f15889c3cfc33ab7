# Lab 05: Manchester carry chain with keepers

One cell, `delab130__mcc4_1`: a 4-bit precharged (dynamic) Manchester carry chain. Its schematic is
`cells/delab130__mcc4_1/delab130__mcc4_1.cdl`, its pins, function and the levels the grader holds it
to are in `delab130__mcc4_1.meta`, and the header of the reference script gives every W/L with its
reason. The kit has no dynamic carry chain, so there is no kit comparison in this lab.

## What a Manchester chain is

A ripple-carry adder's carry is C(i+1) = Gi + Pi.Ci, with Gi = Ai.Bi (generate) and Pi = Ai ^ Bi
(propagate) from a half adder per bit. A Manchester chain computes all the carries of a group on one
string of pass transistors instead of one gate per bit:

- the inverted carries X0..X4 (Xi = !Ci) are dynamic nodes. While CLK = 0 (precharge), a pmos on
  each pulls it to VDD; the nmos foot (gate CLK) is off, so no input can pull anything down.
- while CLK = 1 (evaluate) the foot joins node F to ground. CIN pulls X0 to F, Gi pulls X(i+1) to F,
  and the pass nmos Pi joins Xi and X(i+1): a low (a carry) ripples through every run of Pi = 1,
  and stops at a bit with Pi = 0.
- a static inverter on each of X1..X4 gives the true-polarity carries C1..C4: C(i+1) = Gi | Pi.Ci
  with C0 = CIN in evaluate, and every Ci = 0 in precharge.

The rules the cell relies on (stated in the .meta, kept by the grader's input sequence): the inputs
change only while CLK = 0, and Gi and Pi are never both 1 (with both on, the generate would pull Xi
low backwards through Pi). That leaves 3 states per bit and 2 for CIN: the grader applies all 162.

The longest discharge is six nmos in series (foot, CIN, P0..P3): C4's delay, the number the cell is
designed around. Real chains stop at 4 bits and add buffers or carry-skip for this reason.

## The keeper, and charge sharing

A dynamic node that must stay high is held only by its capacitance. Leakage drains it, and when its
neighbours fall (X0 and X2 discharging beside a held X1) the coupling between them pulls it down too.
The keeper is a weak pmos from VDD to Xi whose gate is the node's own output Ci: while Xi is high, Ci
is low and the keeper tops Xi up; once a real discharge takes Xi past the inverter's threshold, Ci
rises and the keeper lets go. It must be weak enough that the longest discharge wins against it at
every corner (here L = 0.55 um: the header of the script gives the numbers) and strong enough to
restore a node after a dip.

Charge sharing is what happens when an evaluating node connects to a node that was not precharged:
their charge spreads over both and the level drops. In this chain every node (X0 too) is
precharged, so a pattern like P0..P3 = 1 with nothing to discharge the far end connects precharged
nodes only; what remains is the coupling above, and the foot node F. The grader measures the worst.

## What the grader checks and prints

    labs/05_manchester/grade [STUDENT_DIR]      # default: the reference; exit 0 only when all passes

The checks of every lab (Magic full DRC and the kit's KLayout deck, between tap cells and in an
abutment array; LVS against the reference schematic; rails, size and ports; pin access, two router
access points per pin), and then, because the cell is clocked, its own bench (`verify/sim_dynamic.tcl`)
instead of the static one, on your extracted layout with R and C, at tt (1.80 V, 25 C) and ss (1.60 V,
100 C), every input through the kit's inv_2, 5 fF on every output:

- `sim_*_function`: 162 precharge/evaluate cycles, one per valid pattern with CIN 0 and 1; every
  carry checked at the end of precharge (0) and at the end of evaluate (the function).
- `sim_*_swing`: the settled highs and lows of the outputs.
- `sim_*_precharge`: every dynamic node back at VDD (>= 0.90 VDD) at the end of precharge.
- `sim_*_charge`: every node that must stay high stays >= 0.85 VDD all through evaluate, in the worst
  pattern (printed), and its carry stays <= 0.10 VDD.
- `sim_*_delay`, `sim_*_energy` (information): CLK -> C1..C4 worst over the patterns (C4: the whole
  chain), the precharge reset delay, and the energy per cycle (supply plus inputs, clock included).
- `keeper_ss`, `keeper_leak`: after one precharge, CLK stays 1 for 100 us with the nodes that must
  hold placed between discharged neighbours (the most leakage, the most coupling); each must stay
  >= 0.90 VDD. At ss, and at `leak`: 1.60 V, 100 C with the kit's sf model section (fast nmos, slow
  pmos), where a node's nmos leakage out of it most exceeds its precharge pmos' leakage into it. At
  plain ss the two nearly balance, so a node without a keeper sags but does not fall: that is why the
  bench has the second corner. Beside each, the same hold without the keepers (the bench removes them
  from the extracted netlist), so you see what the keeper buys.

## What you draw

Your skeleton (`skeleton/delab130__mcc4_1/delab130__mcc4_1.tcl`) has the frame and the pins (li1,
already on the routing tracks, drawn with `delab::pin_at`). You place the 27 transistors (`delab::fet`),
their gates (`delab::gate`, `gate_poly`, `gate_pad`), the wiring (`delab::li`, `via`, `m1`, `to_rail`,
and met2 where nets cross the cell: `delab::m2`, `v12`) and nothing else; the floor plan in the
reference header is one way to do it. `delab::li_at`, `via_at`, `m1_at`, `v12_at` and `stack_at`
(li1 -> met1 -> met2) take lower-row coordinates and mirror them into the upper row for half `hi`.
Work on a copy:

    cp -r labs/05_manchester/skeleton ~/mcc && labs/05_manchester/grade ~/mcc

Hints for the layout:

- one poly contact per gate column, in the gate band; two contacted gates 0.44 apart fit only at a
  chain end, where one contact can move outward.
- the template's rows give nmos up to 0.61 and pmos up to 0.96, but two devices that share a strip
  should have one width (a narrow device's poly end cap must keep 0.075 from the wider diffusion).
- met1 cannot cross the VPWR rail: nets between the two rows go on met2 (via1 stacks) or, for gates,
  on poly under the rail (the reference takes CLK to all six of its gates that way).
- the grader finds each dynamic node as the gate of the nmos that pulls a carry output to ground,
  and each keeper as a pmos whose gate is a carry output: draw the circuit of the schematic and it
  finds them.

Questions: C4's delay grows with the square of the chain length (each pass device adds resistance
and capacitance). How much of C4's delay is the chain and how much the inverter? What would a fifth
bit cost? Why is the hold check run at a different corner than ss, and why does a node without a
keeper fall below 0.90 VDD within a nanosecond of the clock edge even where leakage alone would
take microseconds?
