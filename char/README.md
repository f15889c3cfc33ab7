# char: Liberty characterization

    make                  # first: the cells (build/cells/<cell>/<cell>.rc.spice)
    make -C char -j2      # characterize every cell at tt, ss, ff and write lib/*.lib
    make -C char check    # the Liberty checks, one PASS/FAIL line each
    make -C char times    # time per cell and corner

Writes `lib/delab130__tt_025C_1v80.lib`, `lib/delab130__ss_100C_1v60.lib`,
`lib/delab130__ff_n40C_1v95.lib`; everything else goes under `build/char/`.

| file | what |
|---|---|
| `common.tcl` | corners (tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V -40 C), table indices, driver convention, arcs from the function |
| `char.tcl` | bench: one ngspice process (pipe mode) per cell and corner, all arcs and table points in it |
| `write_lib.tcl` | Liberty writer (numbers rounded here: same measurements, same text) |
| `libfmt.tcl`, `libtext.tcl` | Liberty function text; reading a Liberty file back for the checks |
| `check_sta.tcl` | OpenSTA reads every lib and times a chain that uses every cell |
| `resim.tcl` | fresh bench: one cell_rise arc per cell at a point inside the table, within 10 % |
| `check_damage.tcl` | a copy with one cell_rise value halved, per cell, must fail `resim.tcl` |
| `check_regen.tcl` | lib/*.lib equal the writer's output from the current measurements |
| `check_all` | the four checks (resim at all three corners) |
| `times.tcl` | time per cell and corner from the measurement files |

## Conventions (also in every Liberty header)

- Netlist: Magic's R+C extraction (`<cell>.rc.spice`), which over-counts capacitance (see
  `../shared/notes/flow-facts.md`): tables are slower than the layout is likely to be. A run copies
  it into its work folder when it starts (a netlist rebuilt during a run of hours is not mixed in).
- Driver: every input pin is an ideal ramp behind 300 ohm (`RS_OHM`). The ramp is re-run until the
  pin's own 20-80 % transition equals the table index within 1 %. Pass-gate and transmission-gate
  inputs feed a channel, so the driver also charges the load through the cell: the stated source
  resistance is part of what the tables mean.
- Each edge is its own transient from the DC operating point of its starting input state (floating
  internal nodes at their leakage level, not at whatever the previous edge left); every output of
  the cell carries the table point's load.
- Delay 50 % -> 50 % of VDD; transition 20-80 % of VDD. A reduced-swing output (a settled level short
  of 95 % of its rail, e.g. a high passed through an nmos) is timed 2 x (20 -> 50 %) (or 2 x (50 -> 80 %)).
- Arcs and timing_sense from the `.meta` function. An arc that more than one side-input state
  sensitizes (all XOR/XNOR inputs, the mux select, majority inputs) gets one timing group per state
  with its `when`; the group's sense is the arc's sense in that state.
- internal_power: energy from VPWR plus what the drivers put into the input pins, over the edge,
  static power removed, minus 1/2 C_load VDD^2 (the kit's split convention: falling-output values go
  negative at large loads).
- Pin capacitance: charge into the pin / VDD at the smallest load, largest over the side-input states.
  A pin feeding a channel also carries the load when the channel is on; such pins have a comment with
  their capacitance at the largest load.
- Loads: 0.0005 .. 0.0332 pF for drive 1, times N for a `_N` cell; input transitions 0.01 .. 1.5 ns.

## Dynamic cells (`kind dynamic` in the `.meta`: `delab130__mcc4_1`)

A precharge/evaluate cell names its `clock` and the input states its convention allows (`valid`); its
data inputs change only while the clock is 0. What changes against a static cell (`common.tcl`
`cell_arcs`, `char.tcl`, `write_lib.tcl`):

- Arcs only from the clock, positive_unate, `timing_type combinational`: the rising edge evaluates (an
  output whose function is 1 rises), the falling edge precharges (it falls). One timing group per data
  state that sensitizes the output and satisfies `valid` (81 per output of mcc4), with its `when`. The
  clock pin says `clock : "true"`.
- No data -> output arcs (a data input falling in evaluate cannot recharge a discharged node: the arc
  would be false) and no setup/hold checks: the cell's comment states the convention a design must keep.
- Operating points: in evaluate a node whose carry is 0 floats high, held by its keeper, and the
  keeper loop is bistable (without a guess ngspice can settle it low, output 1). Every copy carries a
  `.nodeset` of each dynamic node at its evaluate level (low where the output is 1, else VDD); in
  precharge the operating point is unique. The static copies' outputs are checked against the
  function (both phases) and every transient's starting outputs against the static copy of its state.
- Leakage: every valid data state in both phases (324 states for mcc4); `cell_leakage_power` their mean.
- `dont_use : true`: the function (`CLK&(...)`) reads like a gate's; no synthesis or sizing tool may
  pick the cell for logic. It is instantiated by hand.
- Data pin capacitance from "cap" copies (`pincap` records): every edge of the pin between two valid
  states in precharge, and in evaluate where the edge changes no output; run once, at the 3rd input
  transition and the smallest load; the largest.
- Copies are run in circuits of at most 40 (`BATCH`), each in a fresh ngspice: every kit device instance
  carries its own model card, about 18 MB per copy of mcc4 (138 arc copies, 324 static, 675 cap).
- `resim.tcl` re-simulates the first group (clock rising in its `when` state, from precharge);
  `views/verilog.tcl` writes specify paths from the clock only.
- The Liberty covers every cell of `cells/` (`common.tcl` `liberty_cells`; the Makefile, `check_data`,
  `check_sta`, `check_regen`, `resim` and `views/check_verilog` use it): the static cells of
  the static cells and the dynamic one; the all-cells block (`blocks/allcells`) places every one.

## Run time and accuracy

One ngspice process per cell and corner holds one copy of the cell per (input, sensitizing side-input
state) plus one per input state for the operating points; each table point is two transients (pin
rising, pin falling), re-run while a pin transition is off its index or an output has not settled
(delay + 3 x transition inside the window). Time steps come from ngspice's truncation-error control
(`trtol=0.1 reltol=1e-4`, at most 100 ps) rather than a small fixed step. Checked against 2 ps fixed
steps on fa_1 at tt (all 30 points, 18 arcs, `CHAR_TMAX=2e-12`): delay within 0.1 %, output transition
within 1.2 %, energy within 0.6 %, pin charge within 0.2 %, at a fifth of the run time. The default
trtol with 40-100 ps steps was 15-35 % off on fast output transitions after slow inputs.
