# delab130

Standard-cell layout labs for SkyWater SKY130: a Magic 8.3 Tcl package (`tcl/delab/`) that draws
double-height cells for sky130_fd_sc_hd rows from the kit's own device generators, the cells it draws
(`cells/`), graded labs (`labs/`), the checks the graders and CI share (`verify/`), the grader
(`grade/`), the independent audits (`audit/`) and the comparison with kit cells (`compare/`).

## Two commands on a fresh machine

    make          # build the whole library: every cell from source with its checks (build/cells/<cell>/),
                  # its views: LEF (lib/delab130.lef), Liberty at tt, ss, ff (lib/delab130__*.lib),
                  # Verilog (lib/delab130.v), datasheets (docs/cells/), and the flow views: every cell's
                  # GDS and hand CDL each in one file (build/lib/delab130.gds, .cdl)
    make test     # run all tests; ends with a summary and "N passed, N failed" (see the CI note below for the time on 2 cores)

They need `$PDK_ROOT` (holding `sky130A`, with `libs.tech` and `libs.ref/sky130_fd_sc_hd`), `make test`
also `$FLOW_HOME` (OpenROAD-flow-scripts' flow folder, with the sky130hd platform), Magic 8.3,
netgen, ngspice, KLayout, Yosys, OpenROAD, OpenSTA (`sta`), Icarus Verilog, tclsh 8.6, GNU make,
coreutils (`md5sum`), gzip, bc and bubblewrap. CI runs `.ci/run`, which installs the Debian packages
among these that the machine lacks (apt-get, quietly; nothing when all are there), checks the EDA tools
(one line each) and calls `make test` with an empty HOME. Every package named by the statement of work
is served on this machine as named. With PDK_ROOT pointing elsewhere than a sky130A kit, `make` and the
graders stop with one line that says so.

`make` re-characterizes (ngspice, `char/`) only the cells whose extracted netlist differs from the one
their committed measurements (`char/data/<cell>/<corner>.txt.gz`, with the netlist's fingerprint) were
taken on; a full characterization of every cell at three corners (loads up to each output's
max_capacitance, energy counted to the end of each edge) took 646 CPU-minutes, 2 h 19 min as 5 parallel
jobs: `make` skips it while the netlists are unchanged. A cell and corner runs as parts in parallel
(`char/run_parts`). `make blocks` runs the three test blocks (`blocks/README.md`).

## Use in OpenROAD-flow-scripts

After `make`, a design's `config.mk` takes the library with one line at its end:

    include <this repository>/orfs/delab130.mk

The fragment (`orfs/delab130.mk`) adds the LEF, the Liberty at ORFS's sky130hd corner (tt_025C_1v80),
the merged GDS (`build/lib/delab130.gds`) and the double-height site (`ADDITIONAL_LEFS`, `_LIBS`,
`_GDS`, `_SITES`); the power hooks that remove the double rows before tapcell and recreate them after
pdngen (`orfs/rows_save.tcl`, `rows_restore.tcl`: without them pdngen puts VPWR on rails that must be
VGND, a short that routing reports as clean); `DONT_USE_CELLS` for the reduced-swing and dynamic cells
and the cells with metal2 inside; and an adder map onto `delab130__fa_1` / `ha_1`
(`orfs/adders_delab130.v`; `DELAB130_ADDERS=kit` maps onto the kit's, `design` leaves the design's
own). `build/lib/delab130.cdl` holds every hand schematic for a flow's LVS.

`orfs/designs/csa16/` is the library's own design (a registered 16-bit carry-skip adder with an XOR3
word and a mux word; its `config.mk` ends with the include line). `make test` (`tests/orfs/run`) runs
ORFS's gcd with the line and csa16 three times: as it comes (routed with 0 violations, power pins on
their rails, the kit's DRC deck 0 on the final GDS, LVS of the final GDS by Magic and netgen against the
routed netlist with the kit's CDL and ours, our adders in it), without the row hooks (caught by the
power-pin check and by LVS), and with the kit's fa, ha, maj3, xor3, xnor2, mux2 and mux2i barred; each
run's cell area, core area, worst slack, wire length and our cells by type are printed.

## Layout of the tree

    tcl/delab/        the package: template.tcl (frame), devices.tcl (gencell devices, gates, gate
                      columns through both rows and the other crossings of the VPWR rail),
                      wiring.tcl (li1, met1, met2, vias), pins.tcl (ports), views.tcl (finish, write .mag/.gds)
    cells/<cell>/     <cell>.tcl layout script (the reference), <cell>.cdl hand schematic,
                      <cell>.meta (pins, function, sizing, stated swing)
    labs/<nn>_<name>/ README.md handout, cells.txt, grade, skeleton/ (derived from the reference)
    orfs/             delab130.mk (the fragment for OpenROAD-flow-scripts), its row hooks, its adder map
    verify/           the sign-off of one cell: check_cell, layout_check, arrays.tcl (Magic DRC
                      arrangements), extract.tcl, lvs, template_check.tcl (template + pin access), sim.tcl
                      (ngspice bench), report_lib.tcl (reports against the Liberty), summary; shared
                      plumbing: common.sh, limit, limits.txt, models.tcl (the kit's models of a corner as
                      one include: ngspice 45 reads the kit's `.lib FILE SECTION` in about 7 s, the same
                      includes given directly in 0.2 s)
    grade/            the lab grader: grade_lab, student_step (sandbox, build_cell.tcl, accept_mag.tcl),
                      pristine, hints, lab_block; make_skeleton.tcl, make_stub.tcl, make_kit (student kit)
    audit/            independent audits, no code shared with char/: libaudit (every Liberty entry on its
                      own bench), kit_xor.py (no cell equals a kit cell)
    compare/          the comparison with kit cells: kit_refs (each catalogue kit reference simulated once
                      a run), kit_sim, kit_set, lab_compare, targets_data.tcl and targets.tcl (the targets
                      table), drv_check.tcl (the bench's driver energy against a plain capacitor)
    views/            LEF writer and its checks (lef.tcl, check_lef); Verilog writer and its checks
                      (verilog.tcl, check_verilog)
    char/             Liberty: ngspice characterization (char.tcl), writer (write_lib.tcl), checks
                      (check_all); data/ the measurements the Liberty is written from
    lib/              committed views: delab130.lef, delab130__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib,
                      delab130.v
    blocks/           Yosys + OpenROAD blocks (csa8, inc8prio, allcells) and their sign-off (blocks/README.md)
    docs/             datasheet writer (make_datasheets, datasheet.tcl, plot.tcl, render.py) and its checks
                      (check_datasheets, check_pictures); docs/cells/ the datasheets: <cell>.md, the layout
                      in the kit's colours with its pins and rows (.png), delay and energy against load at
                      tt, ss, ff beside the kit reference's with the catalogue's targets and verdicts (.svg)
    tests/            run (the test command), gates.txt (every gate at its limit) and gates/ (its runner and
                      drivers), spec (limits = sign-off spec), damage.tcl, cases/ (inputs we write),
                      unmet.txt (the one list of what is not met or not built), catalogue_map.txt (the
                      tests that build and check each catalogue line)

## The template

Cells are 5.44 um high (two hd rows, the upper one flipped) on the 0.46 um unithd site; LEF site
`delab130_dh`. VGND met1 rails (0.48 um) on y = 0 and 5.44, VPWR on the middle rail at 2.72, one merged
nwell around it, implant/hvtp/npc bands as mask hints where the hd cells have them, areaid.standardc from
the standard-cell device types, prBoundary from FIXED_BBOX. Pins are li1. Gate contacts sit in the npc
band of a row (centre y = 1.16 or 4.28) or elsewhere on a poly line (Magic writes their npc). Only poly
and diffusion pass under the VPWR rail: a gate column joins a device of each row (tcl/delab/devices.tcl).

## Checks of every cell (`verify/check_cell CELL`)

build; Magic DRC `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`, feol, beol, offgrid) on the
cell between kit tap columns and on an abutment array (itself, mirrored, flipped, stacked, beside the kit's
inv_1); Magic extraction and netgen LVS against the hand CDL (`verify/lvs`: every device's W, L and
model equal to the CDL's, tolerance 1e-4 instead of the kit's 1 %, so one 0.005 um grid step fails and
the report line names the device and both values, and each pin pairs with the CDL pin of its name); the
same LVS of the GDS as written (`verify/lvs_gds`, line `lvs_gds`: Magic reads `<cell>.gds` back in a
fresh session in `gds_lvs/`, away from the .mag, so a layer the GDS carries differently, such as hvtp
over a gate, or a lost label, fails); template checks (rails, size, areaid, ports)
and pin access (>= 2 track crossings per li1 pin); ngspice on the R+C-extracted netlist at tt (1.80 V,
25 C) and ss (1.60 V, 100 C): every input vector against the function in the .meta, swing against the
stated swing, worst/average delay over all single-input toggles, energy per toggle, static power.
Bench: inputs driven by the kit's inv_2 (its schematic netlist, read at run time), each on a supply of
its own, 5 fF load per output. Energy per toggle is what the cell draws from VPWR plus what its input
drivers draw from theirs: an input's capacitance costs its driver C VDD^2 a rising edge, and a
pass-gate cell is partly powered through its inputs (`drv_pin_fj`: each driver's energy per toggle of
its input).
Every figure (reports, labs, datasheets, Liberty) comes from `<cell>.rc.spice`: extresist's R network
with each pair of nets' capacitance taken once from the C-only extraction (`verify/cap_once.tcl`;
extresist alone counts it about twice, ../shared/notes/flow-facts.md; its raw output stays as
`<cell>.rc_raw.spice`). The cell check's `cap_once` line holds every net's total within 2 % of the
C-only extraction. `verify/report_lib.tcl` compares each report's worst delay, its edge's energy and the
leakage with the Liberty at the report's own conditions, and the swing with a direct re-simulation.

## The catalogue and the targets table

../shared/spec/catalogue.txt lists every cell, lab, block, view, sign-off step and fault the library is
to hold, and each cell's targets against a named kit reference (a sky130_fd_sc_hd cell, or kit cells
joined one per output). Every run of `make test`:

- extracts each kit reference from the kit's own layout and simulates it once on our bench at tt and
  ss (`compare/kit_refs`, build/kit/; its pins are matched to ours by function, `compare/kitref.tcl`);
  the lab comparisons and the datasheets take these results;
- holds the bench's driver energy, pin by pin, to the same inv_2 charging a plain capacitor of the
  pin's Liberty rise capacitance (`compare/drv_check.tcl`: within 15 % for an input that reaches only
  gates; an input that feeds a channel also powers the cell through it, and is listed);
- judges every cell (`compare/targets_data.tcl`, `compare/targets.tcl`): LEF area at most area_max; worst
  delay (a reduced-swing output's to the middle of its stated swing) x energy per toggle over the kit
  reference's at tt and at ss at most edp_max; worst delay ss/tt
  at most sstt_max; no layer at metal2 or above; every input's capacitance at most 1.5 x the kit
  reference's largest; every full-swing output's max_capacitance at least its kit counterpart's (a
  dont_use lab cell is exempt);
- prints the table (build/targets.txt, a line a cell, ok / MISS a column) before the unmet list.

Each missed target is a row `target:<cell>:<term>` of tests/unmet.txt with the figure measured now
(within 2 %); each catalogue line not built (no cell folder, or for a lab, block, view, sign-off step or
fault no passing test of the run that tests/catalogue_map.txt names for it) is a row
`catalogue:<kind>:<name>` "not built yet". A row for a target met or a line built fails the test: it
leaves in the commit that meets it.

## Labs

    labs/01_xor3/grade [STUDENT_DIR]     XOR3: pass gate 8T, TG 12T, static 12T XNOR2 and two-level XOR3,
                                         compared with the kit's xor3_1 / xnor2_1 extracted at run time
    labs/02_xnor2/grade [STUDENT_DIR]    XNOR2 warm-up (method 1, 4T; method 2, 10T)
    labs/03_carry/grade [STUDENT_DIR]    mirror majority carry, mirror full adder, half adder, TG mux, group P
    labs/04_incr_prio/grade [STUDENT_DIR] incrementer bit, priority arbiter bit, 4-bit leading-one detector

A student folder holds `<cell>/<cell>.tcl` per lab cell, and may hold other cell folders whose helper
scripts a cell sources (lab 04's incrementer bit calls lab 03's `delab130__ha_1/ha.tcl`); the schematic
and metadata always come from the reference. Everything a grader writes goes under `build/labs/`.

## Other checks in `make test`

The committed LEF equals the regenerated one, every LEF pin is a pin shape of the layout, a LEF pin moved
0.005 um is caught, OpenROAD reads the LEF, and routes every macro alone in a block of its own with each
signal pin on a port (`views/lef_route`: a router reaches every pin; the mcc4_1 macro of an earlier
layout, whose pins it could not reach, is caught); every ANTENNAGATEAREA / ANTENNADIFFAREA of the LEF
is within 1 % of Magic's own `lef write` figures for the layout, none missing (`views/lef_antenna`),
and OpenROAD's check_antennas on each routed macro checks exactly the inputs with a gate area, 0
violations; a KLayout XOR of diffusion, poly and met1 finds no cell (either
half, any site offset) equal to a sky130_fd_sc_hd cell, and fires on a copy with the kit's inv_1 planted in;
damaged copies (tests/cases/damage.txt) are each caught by the named check.

Verilog (`views/check_verilog`): committed = regenerated, one specify path per dependent pin pair, every
model against its function in Icarus (with and without power pins), damaged models caught.
Liberty (`char/check_all`): the committed measurements were taken on the netlists built in this run
(fingerprint), OpenSTA reads every corner and times a chain through every cell, one arc a cell
re-simulated within 10 % at tt, ss and ff, a copy with one delay halved caught for every cell, the
committed Liberty equals the one written from the measurements.
Blocks (`blocks/tests/run`): csa8, inc8prio and allcells from RTL to a merged GDS with zero routing
violations, KLayout DRC clean and netgen LVS match; a pdngen VPWR/VGND short, a LEF with VPWR and VGND
swapped and a mapped netlist with a mux's inputs swapped are each caught; allcells holds every cell of
`cells/` (a cell it leaves out fails `make test`).

## Graders students cannot fool

A student's layout script runs in bubblewrap (`grade/sandbox`: writable only that cell's build folder;
visible only the system, the kit, the repository's sources without build/, and the student's own
folder: no other student's folder or graded copy; no network, its own /tmp) in a child Tcl interpreter
under a command-count and a CPU-time limit (`grade/student_step`, limits in
`grade/grader_limits.txt`). The child reaches Magic only through the drawing commands of
`grade/child_commands.txt` (none stores or runs a script: `tests/gates/child_commands` probes each)
and the kit's generator with numeric parameters; Magic's `tag`, `macro`, `shell`, `sleep` and Tcl's
`exec`, `after`, `vwait`, `update`, `interp`, `load`, pipes and stdin are refused with a line naming the
command, so a script can only spend CPU and no verdict waits on the wall clock. The schematic,
metadata, checks and package are hashed before and after it ("tampered: <file>"); every check then runs
outside, from the repository's files, on the accepted .mag. Lab 04's block is built from those accepted
.mag files (`grade/lab_block`), never from a second run of the script. The student's output is quoted
in the report, never parsed. `make student-kit` writes `build/student-kit/` (and a .tar.gz) without any
reference drawing: helpers a reference sources are shipped as interface stubs.

## Liberty audit

`audit/libaudit` re-simulates, on a bench of its own (no code shared with `char/`: a test fails when a
file of `audit/` names `char/`, `tests/audit_independent`), every entry type
of every cell at every corner: delays and transitions at three points of the two slowest groups of each
output, their internal power at two (smallest, largest legal), every other internal_power group of each
output at its smallest point (there a slow internal node's tail is the largest share of an edge's
energy), every pin capacitance, leakage per state, timing sense and edges. The
entries it finds outside its tolerances (10 % timing, 15 % energy, 10 % capacitance, 5 % leakage), and
every other FAIL or ERROR line it prints (a sense, an entry it could not judge, a cell not simulated), are
rows of `tests/unmet.txt` with their ratio or finding (`tests/libaudit_listed` checks the two agree), as are the
report figures `verify/report_lib.tcl` finds off the Liberty.

## Gates at their limits

Every pass/fail gate the project has is a row group of `tests/gates.txt`: its limit, the check that
applies it, and for each side of the limit a case just past it (must fail) and one just inside (must
pass), each run alone on the smallest input that shows it (`tests/gates/run`, in `make test`):
template (height 5.44, width a multiple of 0.46, rails 0.48, pin access >= 2, the 0.34 track pitch),
stated swing (1 mV either side of the measured level), LVS device sizes and model, LVS of the written
GDS (hvtp, a contact, two labels), netgen's cut class-count columns, one DRC rule of each
drawn layer (5 nm under / at the rule), STA max_transition, block utilisation 70 +- 2 %, block
equivalence, power pins on their rails, Liberty re-simulation 10 %, LEF pin on its shape, LEF antenna
figures 1 % of Magic's (and one tenth off, or missing), kit XOR, and
committed = regenerated for LEF, Liberty, Verilog and datasheets (a page, a plotted point moved, the
layout picture rendered with a pin label moved one pixel), datasheet pictures at most 150 kB. The limits the checks apply are read
from `verify/limits.txt`. `tests/spec` compares every value of the sign-off spec
(../shared/spec/signoff.txt: corners, Liberty conventions, SDC, derates, RC pairs, gate limits) with the
place the project states or uses it: each Liberty header, the corner tables the simulations use, the SDC
the block flow writes, and for what is not done yet the rows of `tests/unmet.txt`.

## CI

`.ci/run` installs what is missing, checks the tools and runs `make test` on a clean clone with an empty
HOME (every cell rebuilt from source, no cached build). The run ends with `tests/unmet.txt`, the one list
of figures not met yet (what, target, measured, where it will be met), then "N passed, N failed";
`make release` refuses while that list holds a row, and `tests/skips` fails on any other way a check
could skip itself. Every tool runs under `verify/limit`: a CPU-time limit (`ulimit -t`) with a wall-clock
hang guard ten times above it, so no verdict depends on how loaded the machine is. Measured on this machine's kind with `taskset -c 0,1` (2 cores): see the last stop's
note in the issue tracker; the stages print their own times at the end of the run.
