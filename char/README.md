# char: Liberty characterization

    make                  # first: the cells (build/cells/<cell>/<cell>.rc.spice)
    make -C char -j2      # characterize every cell at tt, ss, ff and write lib/*.lib (-jN: N ngspice at once)
    make -C char check    # the Liberty checks, one PASS/FAIL line each
    make -C char times    # time per cell and corner

Writes `lib/delab130__tt_025C_1v80.lib`, `lib/delab130__ss_100C_1v60.lib`,
`lib/delab130__ff_n40C_1v95.lib`; everything else goes under `build/char/`.

| file | what |
|---|---|
| `common.tcl` | corners (tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V -40 C), table indices, load limits, energy window, driver convention, arcs from the function |
| `char.tcl` | bench: one cell and corner, a fresh ngspice (pipe mode) per batch of copies: each output's load limit (probe), then the tables; or one part of it (`CHAR_PART`) |
| `run_parts` | one cell and corner as parts run in parallel, merged (what the Makefile runs; below) |
| `merge_parts.tcl` | joins the part files into the file one `char.tcl` process writes, same records, same order |
| `write_lib.tcl` | Liberty writer (numbers rounded here: same measurements, same text) |
| `libfmt.tcl`, `libtext.tcl` | Liberty function text, reading the measurement files (indices, max_capacitance, unsettled edges) for the writer and checks; reading a Liberty file back for the checks |
| `check_sta.tcl` | OpenSTA reads every lib and times a chain that uses every cell |
| `resim.tcl` | fresh bench: one cell_rise arc per cell at a point inside the table, within 10 % (a dynamic cell: its worst data state there) |
| `check_damage.tcl` | a copy with one cell_rise value halved, per cell, must fail `resim.tcl` |
| `check_regen.tcl` | lib/*.lib equal the writer's output from the current measurements |
| `check_maxcap.tcl` | no rise/fall_transition point at a load inside the pin's max_capacitance above the transition limit; max_capacitance inside the index |
| `check_settle.tcl` | every edge whose energy had not settled within the window guard is a row of `tests/unmet.txt`, and every such row is one (`--rows` prints them) |
| `check_all` | the checks above (resim and maxcap at all three corners) |
| `times.tcl` | time per cell and corner from the measurement files |

## Conventions (also in every Liberty header)

- Netlist: `<cell>.rc.spice`, Magic's extresist R network with each net's capacitance counted once,
  the C-only extraction's (`verify/cap_once.tcl`; the cell check `cap_once`, `verify/cap_check.tcl`:
  every net's total within 2 % of the C-only extraction). A run copies it into its work folder when
  it starts (a netlist rebuilt during a run of hours is not mixed in).
- Driver: every input pin is an ideal ramp behind 300 ohm (`RS_OHM`). The ramp is re-run until the
  pin's own 20-80 % transition equals the table index within 1 %. Pass-gate and transmission-gate
  inputs feed a channel, so the driver also charges the load through the cell: the stated source
  resistance is part of what the tables mean.
- Each edge is its own transient from the DC operating point of its starting input state (floating
  internal nodes at their leakage level, not at whatever the previous edge left); every output of
  the cell carries the load of the table point's column in its own index (below).
- Delay 50 % -> 50 % of VDD; transition 20-80 % of VDD. A reduced-swing output (a settled level short
  of 95 % of its rail, e.g. a high passed through an nmos) is timed 2 x (20 -> 50 %) (or 2 x (50 -> 80 %)).
- Arcs and timing_sense from the `.meta` function. An arc that more than one side-input state
  sensitizes (all XOR/XNOR inputs, the mux select, majority inputs) gets one timing group per state
  with its `when`; the group's sense is the arc's sense in that state. (A dynamic cell's clock arcs:
  one group each, the pointwise maximum over the states; below.)
- internal_power: energy from VPWR plus what the drivers put into the input pins, to the end of the
  edge, static power removed (the starting state's until the ramp's middle, the end state's after it),
  minus 1/2 C_load VDD^2 (the kit's split convention: falling-output values go negative at large loads).
  The end of the edge (`common.tcl` `SETTLE_*`): the power still drawn above the end state's static
  power, its mean over the window's last tenth, times the window is within 1 % of the copy's energy
  (or of 1 fJ): the energy would move by less than that if that power went on for as long again. The
  window doubles until it is; the hang guard is 100 ns after the ramp (and 40 transients an edge and
  point). An edge not settled by then is counted to 100 ns, its records say `settled 0` with the power
  still drawn (`residual_w`), the Liberty group says so in a comment, and `tests/unmet.txt` lists it
  (`check_settle.tcl`). Most cells need 10-100 ns: an internal stack node left floating by an edge
  settles through subthreshold current, a tail of a few % of the edge's energy.
- Pin capacitance: charge into the pin / VDD at the smallest load, largest over the side-input states.
  A pin feeding a channel also carries the load when the channel is on; such pins have a comment with
  their capacitance at the largest load.
- Input transitions 0.01 .. 1.5 ns (6 of the kit's 7). Loads: 7 points per output, geometric from
  0.0005 pF to the output's end load, as the kit's tables (its xor3_1 and fa_1 index: 0.0005 ..
  0.151 pF). The end load is the kit's 0.151072 pF x N for a `_N` cell where the output keeps its
  transition within the limit (the smaller of `lib default_max_transition` and `sdc max_transition`
  of `verify/limits.txt`, 1.5 ns) at every input transition, else the largest load where it does:
  part `probe` searches it at 1.5 ns input transition (secant on load and worst transition over every
  arc and both edges, taken within 97-99 % of the limit, the margin for the table's own run of that
  column), then runs the load found at every other input transition and searches again from there
  where one is above. Loads below 2 fF (`DONT_USE_CAP`) are not searched: an output above the limit
  there (a pass-gate or transmission-gate output at 1.5 ns input transition passes about the input's
  edge at any load) makes the cell dont_use, and its index ends at 2 fF, the smallest load a tool may
  give a gate. At table column j every output of a copy carries the j-th load of its own index.
  Each output's index is its own template in the Liberty (`del_1_6_7` for the drive-1 kit index,
  `_xN` for N x that, `_<cell>_<pin>` for an index that ends early); the tables carry no index.
- max_capacitance (per output and corner): the largest load at which every transition table of the
  output stays within the limit (linear between the points), which is the index's end unless a row
  crosses the limit inside it (a comment then says where). A cell below 2 fF (`DONT_USE_CAP`) at any
  corner is `dont_use` in every corner's file, its comment naming the output, value and corner.

## Dynamic cells (`kind dynamic` in the `.meta`: `delab130__mcc4_1`)

A precharge/evaluate cell names its `clock` and the input states its convention allows (`valid`); its
data inputs change only while the clock is 0. What changes against a static cell (`common.tcl`
`cell_arcs`, `char.tcl`, `write_lib.tcl`):

- Arcs only from the clock, positive_unate, `timing_type combinational`: the rising edge evaluates (an
  output whose function is 1 rises), the falling edge precharges (it falls). One timing group and one
  internal_power group per output, without a `when`: at every table point (input transition, load)
  each table (cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power) is the
  maximum over all the measured data states that sensitize the output and satisfy `valid` (81 per
  output of mcc4). STA takes the maximum over parallel arcs anyway: this is the conservative single
  arc, and it keeps each Liberty file at about 1.1 MB (one group per state made it 2.6 MB). The group's
  comment names, per table, the state that is worst at the table's middle point (3rd input transition,
  3rd load); the per-state measurements stay in `data/`. The clock pin says `clock : "true"`.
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
- Copies are run in circuits of at most 10 (arc and cap copies; static copies 40), each in a fresh
  ngspice: every kit device instance carries its own model card, about 18 MB per copy of mcc4 (138
  arc copies, 324 static, 675 cap), and a copy's cost grows with its circuit (Parts, below).
- `resim.tcl` re-simulates the first output's group (clock rising, from precharge) in the data state
  whose own measured cell_rise (`data/`), interpolated at the point it checks, is the largest, against
  the maximum table; `views/verilog.tcl` writes specify paths from the clock only.
- The Liberty covers every cell of `cells/` (`common.tcl` `liberty_cells`; the Makefile, `check_data`,
  `check_sta`, `check_regen`, `resim` and `views/check_verilog` use it): the static cells and the
  dynamic one; the all-cells block (`blocks/allcells`) places every one.

## Run time and accuracy

The circuits of a cell and corner hold one copy of the cell per (input, sensitizing side-input
state) plus one per input state for the operating points (at most 40 copies a circuit, below); each table point is two transients (pin
rising, pin falling), re-run while a pin transition is off its index, an output has not settled
(delay + 3 x transition inside the window) or a copy's energy has not (above: up to 100 ns; the
window a point needed is the next point's first guess). Time steps come from ngspice's truncation-error control
(`trtol=0.1 reltol=1e-4`, at most 100 ps) rather than a small fixed step. Checked against 2 ps fixed
steps on fa_1 at tt (all 30 points, 18 arcs, `CHAR_TMAX=2e-12`): delay within 0.1 %, output transition
within 1.2 %, energy within 0.6 %, pin charge within 0.2 %, at a fifth of the run time. The default
trtol with 40-100 ps steps was 15-35 % off on fast output transitions after slow inputs.

## Parts

`run_parts CELL CORNER OUTFILE` (the Makefile's rule for every cell) runs one cell and corner as parts,
each a `char.tcl` (`CHAR_PART`) with a fresh ngspice: `static` (the operating point of every input
state: header, arc and static records), then per circuit of arc copies one part that finds its
outputs' load limits (`probe I`: probe records) and one that measures its tables (`arc I`, after every
probe part: its outputs' indices end at the smallest limit over the probe files, `CHAR_PROBE`), and
one part per circuit of a dynamic cell's cap copies (`cap I`); all but `static` take the output levels
and leakage from part static's file (`CHAR_STATIC`) instead of solving the operating points again
(mcc4: 324 of them, 3 CPU-minutes).
The parts are the jobs of a small make: under `make -C char -jN` the parts of every target share the
N job slots; alone, `CHAR_JOBS` (default `nproc`) run at once. `merge_parts.tcl` writes the records
in the order one process writes them; its `runtime_s` and transients are the sums over the parts
(CPU time, not wall). A failed part (say a transient aborted, "timestep too small": `char.tcl` stops
on it) is named with its deck and the commands to re-run it alone and merge.

Each batch starts fresh (no settling-window or ramp guess from the batch before, nor from its own
probe), so at the same batch size
the merged file equals the single process's record for record (checked on ha_1 and tgmux2_1 at tt,
40 and 2 copies a batch, and on mcc4's static and first arc and cap parts against `data/`). The batch
size itself moves the numbers by the variable-step noise (the copies of a circuit share its time steps
and settling window): ha_1 and tgmux2_1 at tt, 2 against 40 copies a batch, at most delay 0.14 %,
transition 0.9 %, energy 0.4 %, pin charge 0.07 %; either batch size is as far from 2 ps fixed steps.

Run time: a copy costs more in a larger circuit (every copy takes every time step). mcc4 at tt, one
part alone on 8 cores: static 170-190 s; an arc part of 5 copies 40 s, of 10 about 100 s, of 20
360 s, of 40 about 1400 s; a cap part of 10 copies 7 s, of 40 18 s. So `CHAR_BATCH=10` (14 arc
parts, 68 cap parts): about 2100 CPU-s a corner against 6300 in one process (with 5 loads, no probe
and windows to the output's settling; with the 7 loads to the limit, the probe parts and energy to
the end of the edge: 5100-5400 CPU-s a corner). A dynamic cell's arc and cap circuits therefore default to 10 copies
(`char.tcl`; `CHAR_BATCH` overrides it); the static cells' default stays 40: they have at most 40
copies a kind, one circuit each, as their committed measurements were taken. Every measurement
file's header records the batch size it was taken with (`batch`), and its computed numbers (ramp,
transition, energy, window) carry 7 significant digits, as ngspice prints its measurements.

The full characterization (24 cells x 3 corners: 7 loads per output up to its limit, the
probe parts, energy to the end of the edge) took 646 CPU-minutes (`make -C char times`: the sum of
part times) and 2 h 19 min as `make -C char -j5 data` (mcc4_1 263 CPU-min; lod4_1, fa_*, xor3pg_1
and xor3tg_4 40-54 each: their slow subthreshold tails make most of their windows 10-100 ns), about
2.5 x the earlier 257 CPU-min for 30-point tables.
