# blocks: the library in real blocks

Three small blocks are synthesised onto our double-height cells plus `sky130_fd_sc_hd` cells, placed and
routed by OpenROAD and signed off on the merged GDS:

| block      | what                                                                                     |
|------------|------------------------------------------------------------------------------------------|
| `csa8`     | 8-bit carry-skip adder, two 4-bit ripple groups (`fa_1`, `gp4_1`, `tgmux2_1`, hd `xor2`)  |
| `inc8prio` | 8-bit incrementer (`incbit_1`), ripple priority arbiter (`prio_1`), encoder (`lod4_1`, `tgmux2_1`) |
| `allcells` | one instance of every cell of the library, the dynamic `mcc4_1` too (RTL written from the cells' `.meta`) |

## Commands

    make -C blocks csa8          # one block (also inc8prio, allcells): build/blocks/<block>/report.txt
    make -C blocks all           # the three blocks
    make -C blocks test          # the blocks and the damaged cases: "N passed, N failed"

Each block's flow is `blocks/flow/run_block <block>`; it needs what the top-level README lists plus
Yosys, OpenROAD and OpenSTA (`sta`). Everything it writes goes under
`build/blocks/<block>/`. It reads `lib/delab130.lef` and our Liberty of each sign-off corner,
`lib/delab130__<corner>.lib` (`DELAB_LEF` and `DELAB_LIBS`, a folder, override them) and builds every cell of ours it uses
from source (`views/build_mags`). Lab 04's grader (`grade/lab_block`) gives it instead the .mag files
its grading accepted (`DELAB_MAGS`): they are accepted again before anything runs (the block's `graded`
line) and their GDS written from them, with a LEF written from those layouts.

## The flow (`blocks/flow/`)

| step          | tool      | file               | pass when                                                   |
|---------------|-----------|--------------------|-------------------------------------------------------------|
| models        | tclsh     | `models.tcl`       | our cells' Verilog written from every `.meta` (function, ports) |
| synth         | Yosys     | `synth.tcl`, `map/` | netlist written (see mapping below)                        |
| swing         | tclsh     | `swing.tcl`        | a reduced-swing cell's outputs drive only kit hd gate inputs, never a port |
| equiv         | Yosys SAT | `equiv.tcl`        | miter of RTL and mapped netlist (our cells by their `.meta` function, kit cells by their Liberty function) proven for all inputs |
| cells         | Magic     | `views/build_mags` | every cell of ours in the netlist built from source (`.mag`, GDS) |
| lef_cover, lef_current | tclsh | `views_check.tcl` | the LEF has each cell, and each MACRO equals what `views/lef.tcl` writes from this run's layouts |
| lib_cover_<corner> | tclsh | `views_check.tcl`  | each cell is in our Liberty of each sign-off corner          |
| pnr           | OpenROAD  | `pnr.tcl`          | placed, `check_placement` clean, detailed routing 0 violations |
| pgcheck       | OpenROAD  | `pgcheck.tcl`      | every VPWR/VGND pin shape of every placed instance overlaps a rail/ring of its own net and touches none of the other |
| pgobs         | OpenROAD  | `pgcheck.tcl`      | no power-grid shape (rail, ring, via pad) touches a cell obstruction or signal pin |
| util          | OpenROAD  | `util_check.tcl`, `util.tcl` | on the routed database: logic cells (all but taps and fillers) / core area within `gate block_utilisation` +- `block_utilisation_tol` of `verify/limits.txt` (70 +- 2 %) |
| equiv_routed  | Yosys SAT | `equiv.tcl`        | the routed netlist (without taps and fillers) equals the RTL |
| rcx_<rc>      | OpenROAD  | `signoff`, `rcx.tcl` | OpenRCX extracted the routed database with the rule file of that RC corner (SPEF written, nets and total capacitance reported) |
| sta_<corner>  | OpenSTA   | `signoff`, `sta.tcl`, `sta_checks.tcl` | kit + our Liberty of the corner, the SPEF of its RC corner, the blocks' SDC and the derates: the check(s) judged at that corner (setup at ss and tt, hold at ff) have a worst slack >= 0 with the derates, setup and hold each time a path, no unconstrained endpoint, no slew/cap violation (the design's max transition is `sdc max_transition` of `verify/limits.txt`, a Liberty pin's limit where lower), no warning |
| merge         | KLayout   | `merge.py`         | routed DEF (kit layer map) + kit hd GDS + our GDS of this run; every macro from GDS |
| drc           | KLayout   | kit `sky130A_mr.drc` | `feol`, `beol`, `offgrid`: 0 errors                        |
| extract       | Magic     | `extract.tcl`      | hierarchical extraction of the merged GDS                   |
| lvs           | netgen    | `lvs.tcl`, `kitcdl.tcl` | "Circuits match uniquely", no property errors: layout vs routed Verilog (power pins) + our hand CDL + the kit's CDL (its `M` lines rewritten as the `X ... sky130_fd_pr__<model>` devices Magic extracts, sizes unchanged: `kitcdl.tcl`) |
| extract_rc    | Magic, netgen | `extract_rc.tcl`, `lvs.tcl` | (block.cfg `RESIM=1`, every check above passed) the merged GDS flattened and extracted as a cell is (`verify/extract.tcl`): R network with each net's C once (`verify/cap_check.tcl` within 2 % of the C-only extraction), and that netlist = the routed netlist (netgen) |
| resim_delay_<corner>, resim_energy_<corner> | OpenSTA, Icarus, ngspice | `resim`, `resim_sta.tcl`, `resim_vectors.tcl`, `resim_spice.tcl` | at each corner the plan judges setup at (tt, ss): STA / ngspice of that netlist within 10 % (the worst sensitized setup path) and within 15 % (energy of a fixed vector set) |

### Mapping (`synth.tcl`)

1. Coarse RTL, hierarchy kept: cells listed in the block's `EXTRACT` are found by Yosys `extract`
   (subgraph isomorphism against the cell's `.meta` function, the needle optimised like the design);
   `inc8prio` finds `lod4_1` in its nibble detectors and `prio_1` along the arbiter chain. An output
   that only repeats an input (`lod4`'s `Y3 = D3`) is left unconnected.
2. Flattened. `map/alu_ripple.v`: every `$alu` (addition) becomes a ripple of one-bit `$fa`, or, when
   one operand is a single bit and carry-in is 0, of incrementer bits. `map/cells.v`: `$fa` ->
   `fa_1`, incrementer bit -> `incbit_1`, each bit of a `$mux` -> `tgmux2_1`, a 4-input `$reduce_and`
   -> `gp4_1`.
3. The rest: abc onto the kit's hd cells with the tt Liberty (the kit's adders, clock cells and delay
   cells excluded), `conb_1` for constants, a kit `buf_2` where a port would be driven straight from
   another port.

Reduced-swing cells (`xnor2m1_1`, `xor3pg_1`) are never produced by the mapping. `allcells` has one of
each, and its generator routes their outputs through an inverter (abc maps it onto the kit's
`inv_1`, a restoring static gate); `swing` checks it on the netlist.

### Place and route (`pnr.tcl`)

- Core sized here at `gate block_utilisation` of `verify/limits.txt` (70 %; `UTIL` in a block.cfg or
  `BLK_UTIL` changes the sizing, never the `util` check's target) of the logic cell area, an even number of hd rows
  (`initialize_floorplan -utilization` rounds the height down to whole rows: a 20-cell block came
  out at 89 %); `initialize_floorplan -site unithd -additional_sites delab130_dh`.
- Double-row workaround (shared/notes/flow-facts.md): the `delab130_dh` rows are destroyed before
  `tapcell` (kit `tapvpwrvgnd_1`, 14 um) and `pdngen`, and recreated after with the same name, site,
  origin, orientation, direction, count and spacing. `BLK_PDN_WORKAROUND=0` leaves the fault in.
- Power grid: met1 followpin rails extended to a met3/met4 core ring in the die margin; no straps
  over the core. Via stacks over cells short any cell that draws met2 inside (`lod4_1` does) and
  neither the placer nor `detailed_route` reports it; `pgobs` checks it, LVS found it.
- `global_placement`, `detailed_placement`, `check_placement`, kit fillers, `check_placement`
  again, `global_route`, `detailed_route` (met1-met4); DEF, Verilog with and without power pins, ODB.

### Sign-off timing (`signoff`, `rcx.tcl`, `sta.tcl`)

What is timed where comes from `verify/limits.txt` (tests/spec holds it equal to the sign-off spec,
`../shared/spec/signoff.txt`), read through `signoff_plan` in `sta_checks.tcl`:

| corner         | RC corner: OpenRCX rule file                | judged   |
|----------------|---------------------------------------------|----------|
| `tt_025C_1v80` | nom: `rules.openrcx.sky130A.nom.calibre`    | setup    |
| `ss_100C_1v60` | max: `rules.openrcx.sky130A.max.calibre`    | setup    |
| `ff_n40C_1v95` | min: `rules.openrcx.sky130A.min.calibre`    | hold     |

- Parasitics: OpenRCX (`extract_parasitics`) on the routed database, once per RC corner, with the
  kit's rule files in `$PDK_ROOT/sky130A/libs.tech/openlane/`; SPEF in `signoff/<top>_<rc>.spef`.
- Liberty: the kit's `sky130_fd_sc_hd__<corner>.lib` and ours, `lib/delab130__<corner>.lib`.
- SDC (`block_sdc`): a virtual 10 ns clock `vclk`, inputs and outputs at its edges (input and output
  delay 0), inputs driven by the kit's `inv_2`, 5 fF on each output, the design's max transition
  1.5 ns. A design with registers (the ORFS designs of `tests/orfs/run`) gets the same values with the
  clock on its clock port, clock delays propagated through its clock tree.
- Derates (`signoff_derates`): `set_timing_derate` late 1.05 and early 0.95 on cell and net delays,
  data and clock paths, at every corner.
- Every corner computes setup and hold, without and then with the derates; the corner judges its
  checks on the slack with the derates (>= 0) and fails when a check finds no path at all. In a
  combinational block hold is the race from an input edge to the output port against the same
  `vclk` edge (input and output delay 0): its slack is the fastest input-to-output delay.
- STA sees the structural worst path: in `csa8` that is the ripple through both groups, a false path of
  a carry-skip adder.

The report gives one `rcx_<rc>` line per RC corner (nets, total capacitance) and one `sta_<corner>`
line per corner, then the table of worst slacks (`signoff/signoff.txt`):

    worst slack (ns), OpenRCX parasitics; derates on cell and net delays: late 1.05, early 0.95
      corner         rc   check  judged     derated      plain
      tt_025C_1v80   nom  setup  judged      6.9101     7.0572
      ...

### STA against SPICE of the routed layout (`resim`)

A block whose `block.cfg` sets `RESIM=1` (`csa8`) is re-simulated once every check before has passed,
at each corner the sign-off plan judges setup at (`tt_025C_1v80` with the nom SPEF, `ss_100C_1v60`
with the max one):

- Netlist: the merged GDS flattened (only the block's own pin labels kept) and extracted by
  `verify/extract.tcl`, as every cell is: `<top>_flat.rc.spice` (Magic's R network, each net's C once,
  from the C-only extraction) for the delay, `<top>_flat.c.spice` (the same capacitance, no resistor)
  for the energy. netgen matches it with the routed netlist (`extract_rc` line).
- Bench: the SDC's: every input driven by the kit's `inv_2` (extracted from the kit's layout the same
  way) from an ideal 1 ps step (OpenSTA's driving-cell convention), 5 fF on every output, the block's
  VPWR on a supply of its own; one ngspice thread a run (KLU solver), the runs of both corners in
  parallel, longest first.
- Delay: OpenSTA (our and the kit's Liberty of the corner, the SPEF of its RC corner, the SDC, no
  derates: the simulation is the nominal circuit) lists the setup paths by slack; the first that an
  input vector sensitizes is taken (`resim_sta.tcl`: every vector of the other inputs evaluated at
  once from the cells' Liberty functions; the path's pins must make STA's edges and each cell on it
  must depend on its on-path input at the side inputs' final values; a vector whose side inputs stay
  still is preferred). ngspice applies that vector and the launch edge; its delay (source 50 % to the
  endpoint's last 50 % crossing) against STA's arrival: within `gate resim_tolerance_pct` (10 %).
- Energy: 200 words of the inputs (Tcl's generator, seed 1), one every clock period (10 ns). Icarus
  runs them through the routed netlist with `lib/delab130.v` and the kit's hd models, every instance's
  delays from OpenSTA's SDF of the corner (`write_sdf`; Icarus takes IOPATH, not the top's INTERCONNECT,
  which are left out), so the glitches the delays make are in the VCD; `read_vcd` and `report_power`
  give STA's energy (power x the 2 us window), against ngspice's VPWR energy plus what the drivers
  deliver into the inputs (our Liberty's internal_power convention) over the same words: within 15 %
  (the catalogue's line). Why the SDF (measured once while the check was built, the first 40 words
  at tt): with zero-delay activity (the kit's functional models) STA came out at 0.66 x SPICE, with
  our models' own delays and the kit's zero ones 0.86, with the SDF 0.92; the outputs then toggled
  290 times in Icarus and 292 in ngspice.
- Report: one line a term and corner, and the table (`resim/resim.txt`; this run's figures):

      corner         rc   path                        STA ns  SPICE ns   ratio     STA pJ   SPICE pJ   ratio
      tt_025C_1v80   nom  b[0]v->s[7]^              2.942774  2.885160  1.0200      90.81     102.01  0.8902
      ss_100C_1v60   max  b[0]v->s[7]^              4.731791  4.685200  1.0099      72.37      79.23  0.9134

  The path is the ripple of group 0 into group 1 through the skip mux's carry input: true when a[0] = 0,
  ci = 1 and bits 1..7 propagate (b[0] falling turns the group's propagate off, so the mux passes the
  late ripple carry).
- Cost, measured on two cores of a shared machine: extract_rc 2-3 s, resim 130-200 s (four ngspice
  runs, 270-400 s of CPU; the tt energy run is the longest, 100-160 s of one core); blocks/tests/run
  went from 178 s to 343 s. The gates' 16 cases take about 25 s on two cores.

## Tests (`blocks/tests/run`)

- each block: all checks PASS;
- `damage pdn_short`: csa8 with the pdngen double-row fault left in: caught when `pgcheck` and
  `lvs` fail on it and pass on the clean run;
- `damage lef_swap`: csa8 with a copy of our LEF whose VPWR and VGND pins trade names in every
  macro (`tests/swap_power.tcl`): caught by `pgcheck` and `lef_current` (the layout is unchanged, so
  DRC and LVS cannot see it);
- `damage equiv_mux`: csa8's mapped netlist with one `tgmux2_1`'s data inputs swapped: the
  equivalence proof must fail.
- `resim csa8`: the block's report holds a delay and an energy line at each setup corner, all PASS;
  the line gives the ratios and the seconds the extraction and re-simulation took.

The gates of the flow's checks at their limits (max transition, utilisation, equivalence, power pins,
the sign-off verdict over the corners) run on small inputs, each check alone (`tests/gates.txt`, cases
in `tests/cases/gates/`): `tests/gates/signoff` brings one corner of a one-cell design 1 ps past or
inside its judged check (ff hold, ss or tt setup), or its output transition past or inside the limit,
while the other corners pass, and times a design with no path; `tests/gates/spec project ...` gives
`tests/spec` a copy of `verify/limits.txt` timing ss with the min rule file, a derate one step off, or
hold at tt. `tests/gates/block_resim` (gates `block_resim_delay`, `block_resim_energy`) runs the
re-simulation on one cell driven by one input (`tests/cases/gates/resim/`) with its delay or energy
tables scaled so that STA lands at (1 +- limit +- 0.5 %) x ngspice at tt or at ss, every other term and
corner on the simulation: each fails just past the limit on that item alone and passes just inside.

## Reports

`build/blocks/<block>/report.txt`: one line a check, cells used by kind (ours, hd, physical),
area, utilisation, OpenRCX nets and capacitance per RC corner, worst slack (with and without the
derates) and worst transition at each sign-off corner, wire length by layer, run time per step (and per
OpenROAD step at the end). Intermediate files beside it: `synth.log`, `<top>.v`, `pnr.log`,
`pgcheck*.txt`, `pgobs.txt`, `util.log`, `<top>.def`, `<top>.gds`, `drc.xml`, `ext/`, `lvs.out`, and in
`signoff/`: `<top>_<rc>.spef`, `rcx_<rc>.log`, `sta_<corner>.txt` (worst paths), `sta_<corner>_limits.txt`,
`sta_<corner>_slew.txt`, `signoff.txt`.
