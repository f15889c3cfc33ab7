# cells

One folder a cell, named as the kit names its cells: `delab130__<function>_<drive>`.

- `<cell>.tcl`: the layout script. It calls the delab package (`package require delab`):
  `cell_begin NAME SITES`, devices (`fet`, or `fet_sc` at the standard-cell contact pitch), gates
  (`gate`, `gate_poly`, `gate_pad`, `poly_bar`), both rows (`gate_column`: one gate through both rows
  under the VPWR rail; `poly_line`, `poly_step`, `poly_pad` / `poly_contact`: a column's plain part, a
  step aside and a contact anywhere on it; `pdiff_pad`: a p-diffusion contact in either pmos region, the
  end of a pmos node carried under the rail in p-diffusion), wiring (`li`, `li_path`, `m1`, `via`, `m2`, `v12`, `to_rail`), pins
  (`pin`), `cell_end`. Numbers are microns. `li_at`, `via_at`, `m1_at`, `v12_at`, `stack_at` (li1 -> met1 -> met2) and `pin_at` take
  lower-row coordinates and mirror them into the upper row for half `hi`.
  The lines between `# --- student: begin` and `# --- student: end` are what the lab skeleton leaves out.
- `<cell>.cdl`: the schematic, written by hand from the circuit (not from the layout), X-prefixed devices
  with the kit's model names. LVS compares the extraction with it.
- `<cell>.meta`: a Tcl dict: inputs, outputs, function (Verilog-style expression, also valid in Tcl `expr`),
  transistor count and sizing, the kit cell to compare with, and the swing the cell must reach
  (`full`, or per corner `min_high` / `max_low` in volts for a reduced-swing cell).

Template numbers a layout needs (lower row; the upper row is the mirror image about y = 2.72):
nmos diffusion ends at y = 0.885 (at most 0.61 wide), pmos starts at 1.485 (at most 0.96 wide, `fet_sc`
1.10 with its contacts kept inside 0.96); gate contacts in the npc band (centre 1.16), or elsewhere on a
poly line with `poly_pad` (0.19 from ndiff, 0.235 from pdiff); met1 stays 0.14 from the rails (y 0.38 ..
2.34); two gates of a shared-diffusion chain are 0.44 apart (`fet`) or 0.42 (`fet_sc`: a two-gate chain
fits 3 sites, three gates 4; the devices of one `fet_sc` chain take one width: beside a narrower
neighbour a wider device's diffusion comes 0.01 from the neighbour's gate poly, poly.4); only poly and
diffusion pass under the VPWR rail (li1 and met1 carry it), so a net both rows need crosses as a gate
column, or as p-diffusion from a pmos source/drain to a `pdiff_pad` (inside the merged nwell: it adds a
p+ junction to the node, leaking it toward VPWR); pins need two access points
(x = 0.23 + 0.46k, y = 0.17 + 0.34j) on li1 clear of vias (a label over an mcon is clipped).
