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

## Tests (`blocks/tests/run`)

- each block: all checks PASS;
- `damage pdn_short`: csa8 with the pdngen double-row fault left in: caught when `pgcheck` and
  `lvs` fail on it and pass on the clean run;
- `damage lef_swap`: csa8 with a copy of our LEF whose VPWR and VGND pins trade names in every
  macro (`tests/swap_power.tcl`): caught by `pgcheck` and `lef_current` (the layout is unchanged, so
  DRC and LVS cannot see it);
- `damage equiv_mux`: csa8's mapped netlist with one `tgmux2_1`'s data inputs swapped: the
  equivalence proof must fail.

The gates of the flow's checks at their limits (max transition, utilisation, equivalence, power pins,
the sign-off verdict over the corners) run on small inputs, each check alone (`tests/gates.txt`, cases
in `tests/cases/gates/`): `tests/gates/signoff` brings one corner of a one-cell design 1 ps past or
inside its judged check (ff hold, ss or tt setup), or its output transition past or inside the limit,
while the other corners pass, and times a design with no path; `tests/gates/spec project ...` gives
`tests/spec` a copy of `verify/limits.txt` timing ss with the min rule file, a derate one step off, or
hold at tt.

## Reports

`build/blocks/<block>/report.txt`: one line a check, cells used by kind (ours, hd, physical),
area, utilisation, OpenRCX nets and capacitance per RC corner, worst slack (with and without the
derates) and worst transition at each sign-off corner, wire length by layer, run time per step (and per
OpenROAD step at the end). Intermediate files beside it: `synth.log`, `<top>.v`, `pnr.log`,
`pgcheck*.txt`, `pgobs.txt`, `util.log`, `<top>.def`, `<top>.gds`, `drc.xml`, `ext/`, `lvs.out`, and in
`signoff/`: `<top>_<rc>.spef`, `rcx_<rc>.log`, `sta_<corner>.txt` (worst paths), `sta_<corner>_limits.txt`,
`sta_<corner>_slew.txt`, `signoff.txt`.
