# views: LEF and Verilog of the library, written from the layouts and the Liberty

Two commands, each prints one `name  detail  PASS|FAIL` line a check and exits 1 if any fails.
Build products go under `build/views/`.

    views/check_lef [--write]                  # lib/delab130.lef
    views/check_verilog [--write] [--lib F]    # lib/delab130.v (F: Liberty, default lib/delab130__tt_025C_1v80.lib)

`--write` first copies the freshly generated file into `lib/` (commit it afterwards); without it the
committed file must equal the regenerated one.

## LEF (`lib/delab130.lef`)

`build_mags` builds every cell from its layout script with `grade/build_cell.tcl` (batch Magic, in
parallel); `lef.tcl` (tclsh) reads the built `.mag` files and writes the LEF:

- `SITE delab130_dh`: CLASS CORE, SYMMETRY Y, SIZE 0.46 BY 5.44.
- a MACRO a cell: CLASS CORE, FOREIGN, ORIGIN 0 0, SIZE from FIXED_BBOX, SYMMETRY X Y, SITE delab130_dh.
- signal pins on li1, exactly the port-label rectangles on `locali`; DIRECTION from the port class.
- VPWR and VGND on met1, the port-label rectangles (VGND: both outer rails, one pin), SHAPE ABUTMENT.
- VPB and VNB as the kit's hd LEF has them: VPB the cell's nwell, VNB its pwell (from the paint).
- signal pins also carry, as met1 PORT shapes, the met1 of their own net (joined to the pin's li1
  through mcon; `mag::nets` follows poly with the gates on it, diffusion, li1, met1, met2 and their
  contacts): written as OBS, that met1 kept the router off pins it covers (fa B, majm B, tgmux2 A1,
  lod4 D1, xnor2s Y, xor3s Y, xor3tg C).
- antenna data on every signal pin, in the kit's form (`ANTENNAGATEAREA 0.636000 ;` after USE):
  ANTENNAGATEAREA is the area of every transistor gate on the pin's net (W x L summed: a gate is a fet
  rectangle of the .mag, joined to the poly that touches it), ANTENNADIFFAREA the area of the diffusion
  regions on its net (source/drain with their contacts, joined to li1 through them; a region two
  transistors share counts once), each written where the net has it (`mag::antenna`, exact to the
  5 nm grid). That is how the kit's LEF counts: Magic's `lef write` antenna figures for the kit's
  inv_1, nand2_1, mux2i_1, xor2_1, xor3_1 and fa_1 equal the kit LEF's to the last digit (nand2_1 Y
  0.439 = 0.169 of the nfet drain + 0.270 of the pfet drain the two pfets share), and on our cells the
  same figures come out of the extracted netlists (W x L of the gates on the net; AS/AD of the
  terminals on it). Outputs must reach diffusion; an input a gate, or diffusion alone: tgmux2's A0/A1
  are transmission-gate data inputs with no gate on their net and carry ANTENNADIFFAREA only (as Magic
  writes; a gate area of 0 would state nothing, OpenROAD's check_antennas skips a net without gates).
- OBS: li1 minus the signal pins, met1 minus the power pins and the signal nets' met1, mcon (every
  li1-met1 contact, so a router via keeps ct.2 spacing from it), met2 (contacts count on both layers).
- rectangles are the region's own decomposition (horizontal slabs, merged upward), sorted; coordinates
  exact to the 5 nm grid: the text depends only on the layout.

Checks (`check_lef`): `lef_regenerated` (committed = regenerated), `lef_pins` and `lef_pins_committed`
(`lef_pins.tcl`, its own reading of LEF and .mag: every pin RECT is a port-label shape of the layout and
lies on li1/met1 paint, a signal pin's met1 lies on its own net, no OBS met1 covers a signal net's met1,
and no layout pin shape is missing), `lef_damage` (in each macro a signal pin's li1 RECT moved
0.005 um, one grid step: `lef_pins` must fail on each copy), `lef_openroad` (OpenROAD reads the kit's tech LEF and ours
without an error; every macro loads on delab130_dh), `lef_antenna` (`lef_antenna`, batch Magic on
copies of the fresh layouts: `extract do antenna; extract all; lef write CELL -hide`, and
`lef_antenna.tcl`, its own reading of both LEFs: every figure within 1 % of Magic's, none Magic has
missing or the reverse, an output without ANTENNADIFFAREA or an input without ANTENNAGATEAREA (or,
where Magic finds no gate on its net, without ANTENNADIFFAREA) fails; the gate's cases:
`tests/gates/lef_antenna`), `lef_route` (every macro routed alone in a block, `lef_route.tcl`) and
`lef_antenna_openroad` (OpenROAD's check_antennas on each of those blocks: no error or warning, 0
violations, and it checks as gates exactly the inputs with an ANTENNAGATEAREA; a LEF without antenna
data leaves it checking none of our pins, with 0 violations all the same).


## Verilog (`lib/delab130.v`)

`verilog.tcl` reads the cells' `.meta` (ports, function) and the tt Liberty (`liberty.tcl`, an NLDM
reader). One module a cell: outputs then inputs as in the .meta; VPWR VGND VPB VNB under
`` `ifdef USE_POWER_PINS `` (else supply1/supply0 nets, as the kit's models); each output an assign of
the .meta function, X unless VPWR = 1 and VGND = 0; a specify block with one path `(I => O) = (rise, fall)`
for every input->output pair where the output depends on the input (by the function). A dynamic cell
(`.meta` `kind dynamic`: mcc4) has paths from the pins of its Liberty arcs only, which must be its clock:
its data inputs change only while the clock is 0 and have no arc (`char/README.md`); `vpaths.tcl`
expects the same.

Delays: cell_rise / cell_fall at the table entry whose input-transition index is nearest 0.05 ns and
whose load index is nearest 0.005 pF (5 fF, the cell bench's load); where the Liberty has several timing
groups for one pin pair (when conditions, unate senses) the largest rise and the largest fall. The
indices used are written in each module.

Checks (`check_verilog`): `verilog_regenerated`; `verilog_arcs` (`vpaths.tcl`: one path for every
input->output pair the function makes the output depend on, none other, delays > 0); `verilog_sim` and
`verilog_sim_pp` (Icarus `-gspecify`, without and with USE_POWER_PINS: `vtest.tcl` writes the bench from
the .meta, every input vector against the function evaluated in Tcl, every specify path timed to 1 ps,
and VPWR = 0 gives X); `verilog_damage` (each module once with its function damaged, once with a path
removed: each caught).
