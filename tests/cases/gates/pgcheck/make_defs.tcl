# make_defs.tcl: writes the power-pin gate's cases (tclsh make_defs.tcl, in this folder).
# Each DEF: one double row (site delab130_dh, 10 sites) at (5.52, 5.44), our tgmux2_1 placed R0 at its
# origin (its LEF: VGND pin rects on y -0.24..0.24 and 5.20..5.68, VPWR on 2.48..2.96, x 0..3.22), and
# met1 power wires 0.48 um wide as pdngen draws them (followpin rails along the row), which differ:
#   rails_right.def     VGND rails on y 0 and 5.44, VPWR on 2.72 (as the cell's rails): pass
#   rails_swapped.def   VPWR on y 0 and 5.44, VGND on 2.72 (the pdngen double-row fault): fail
#   vgnd_overlap.def    the bottom VGND rail 0.475 um low: it overlaps the pin by 0.005 um: pass
#   vgnd_abut.def       0.480 um low: it only abuts the pin (no overlap): fail
#   vgnd_off.def        0.485 um low: 0.005 um off the pin: fail
#   vpwr_clear.def      the bottom VGND rail ends at the cell's right edge, a VPWR wire on the same
#                       track starts 0.005 um right of it: pass
#   vpwr_abut.def       the VPWR wire starts at the cell's right edge (abuts the VGND pin): fail
set x0 5520; set y0 5440; set w 4600; set cw 3220   ;# DEF units (1000 a um): row origin, row and cell width
proc wire {y xa xb} { return "met1 480 + SHAPE FOLLOWPIN ( $xa $y ) ( $xb $y )" }
# the rails of each case: {net {y xa xb} ...} (y relative to the row, x relative to the row origin)
set cases [dict create \
    rails_right   {VGND {{0 0 4600} {5440 0 4600}} VPWR {{2720 0 4600}}} \
    rails_swapped {VPWR {{0 0 4600} {5440 0 4600}} VGND {{2720 0 4600}}} \
    vgnd_overlap  {VGND {{-475 0 4600} {5440 0 4600}} VPWR {{2720 0 4600}}} \
    vgnd_abut     {VGND {{-480 0 4600} {5440 0 4600}} VPWR {{2720 0 4600}}} \
    vgnd_off      {VGND {{-485 0 4600} {5440 0 4600}} VPWR {{2720 0 4600}}} \
    vpwr_clear    {VGND {{0 0 3220} {5440 0 4600}} VPWR {{2720 0 4600} {0 3225 4600}}} \
    vpwr_abut     {VGND {{0 0 3220} {5440 0 4600}} VPWR {{2720 0 4600} {0 3220 4600}}}]
dict for {name rails} $cases {
    set fh [open $name.def w]
    puts $fh "# $name: written by make_defs.tcl (see there)"
    puts $fh "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN $name ;\nUNITS DISTANCE MICRONS 1000 ;"
    puts $fh "DIEAREA ( 0 0 ) ( [expr {$w + 2 * $x0}] [expr {5440 + 2 * $y0}] ) ;"
    puts $fh "ROW DROW_0 delab130_dh $x0 $y0 N DO 10 BY 1 STEP 460 0 ;"
    puts $fh "COMPONENTS 1 ;\n    - u1 delab130__tgmux2_1 + PLACED ( $x0 $y0 ) N ;\nEND COMPONENTS"
    puts $fh "SPECIALNETS 2 ;"
    foreach net {VGND VPWR} {
        set ws {}
        foreach r [dict get $rails $net] {
            lassign $r y xa xb
            lappend ws [wire [expr {$y0 + $y}] [expr {$x0 + $xa}] [expr {$x0 + $xb}]]
        }
        puts $fh "    - $net ( u1 $net ) + USE [expr {$net eq {VGND} ? {GROUND} : {POWER}}]"
        puts $fh "      + ROUTED [join $ws "\n        NEW "] ;"
    }
    puts $fh "END SPECIALNETS\nEND DESIGN"
    close $fh
}
