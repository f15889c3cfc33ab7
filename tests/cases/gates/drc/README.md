# DRC gate cases (tests/gates/drc)

One Magic Tcl script a layer family, drawn with the delab package in the double-height frame
(`delab::cell_begin` .. `delab::cell_end`, 4 sites; nwell 6), the feature away from the cell edges so that no
arrangement of `verify/arrays.tcl` puts two copies near each other. The distance under test (um) comes
from `env(GATE_D)`; `tests/gates/drc` builds the cell and runs the layout check's two DRC engines on it.

    family  feature (GATE_D is)                                        Magic rule  KLayout rule
    met1    two met1 wires (delab::m1), the gap                        met1.2      m1.2
    li1     two li1 wires (delab::li_path), the gap                    li.3        li.3
    mcon    two li1-met1 vias (delab::via) on one li1 and met1 strip   mcon.2      ct.2
    licon   two poly contacts (delab::gate_pad) on one poly and li1    licon.2     licon.2
    poly    two poly lines 0.15 wide, the gap                          poly.2      poly.2
    diff    two ndiff blocks in the nmos slot, the gap                 diff/tap.3  difftap.3
    nwell   a tab of the merged nwell into the lower row, its width    nwell.1     nwell.1
            (painted after cell_end, which repaints the template nwell)
    npc     an NPC mask-hint band below the gate-contact band, the gap -           npc.2
    nsdm    the lower NSDM mask-hint band split in two at y 0.20, gap  -           nsdm.1
    psdm    the PSDM mask-hint band split in two at y 1.80, the gap    -           psdm.1

Magic does not check mask hints (it derives its implants and npc from the paint types and checks
those), so the npc, nsdm and psdm cases are judged by the KLayout deck alone; their rows say so.

The hint cases change the bands by redefining `delab::hint_bands` (the template's bands with the one
band changed) before `delab::cell_end`, so the hints reach the .mag and the GDS the way a cell's do.
