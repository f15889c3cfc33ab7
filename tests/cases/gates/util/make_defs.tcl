# make_defs.tcl: writes the utilisation gate's cases (tclsh make_defs.tcl, in this folder).
# Each DEF: a core of two unithd rows (N, FS) and one delab130_dh row over them, N sites wide (0.46 um),
# at (5.52, 5.44) in a die with the flow's margins; our double-height cells placed left to right in the
# double row, then kit hd cells in the two hd rows to its right. Utilisation = cell area / core area =
# (site-rows the cells cover) / (2 N), site-rows of a double cell = 2 x its width in sites.
#   util_67p9.def  53 sites, 72 site-rows: 67.92 %  (below 70 - 2: must fail)
#   util_68p1.def  58 sites, 79 site-rows: 68.10 %  (inside: must pass)
#   util_71p9.def  57 sites, 82 site-rows: 71.93 %  (inside: must pass)
#   util_72p1.def  52 sites, 75 site-rows: 72.12 %  (above 70 + 2: must fail)
# Cell widths in sites (LEF SIZE / 0.46): ours tgmux2_1 7, fa_1 13; kit inv_1 3, a21oi_1 4, and2_1 5, xor2_1 7.
set cases {
    util_67p9 53 72 {delab130__fa_1 delab130__tgmux2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__inv_1}
    util_68p1 58 79 {delab130__fa_1 delab130__tgmux2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__a21oi_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1}
    util_71p9 57 82 {delab130__fa_1 delab130__tgmux2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1}
    util_72p1 52 75 {delab130__fa_1 delab130__tgmux2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__and2_1}
        {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__a21oi_1}
}
set sites {delab130__fa_1 13 delab130__tgmux2_1 7 sky130_fd_sc_hd__inv_1 3 sky130_fd_sc_hd__a21oi_1 4
           sky130_fd_sc_hd__and2_1 5 sky130_fd_sc_hd__xor2_1 7}
set sw 460; set rh 2720; set x0 5520; set y0 5440   ;# DEF units (1000 a um)
foreach {name n want dbl row0 row1} $cases {
    set comps {}; set k 0; set x $x0
    foreach c $dbl {
        lappend comps "- u[llength $comps] $c + PLACED ( $x $y0 ) N ;"
        incr x [expr {[dict get $sites $c] * $sw}]; incr k [expr {2 * [dict get $sites $c]}]
    }
    set xd $x
    foreach {row y o} [list $row0 $y0 N $row1 [expr {$y0 + $rh}] FS] {
        set x $xd
        foreach c $row {
            lappend comps "- u[llength $comps] $c + PLACED ( $x $y ) $o ;"
            incr x [expr {[dict get $sites $c] * $sw}]; incr k [dict get $sites $c]
        }
        if {$x > $x0 + $n * $sw} { error "$name: row at $y overflows ($x)" }
    }
    if {$k != $want} { error "$name: the cells cover $k site-rows, not $want" }
    set w [expr {$n * $sw}]
    set fh [open $name.def w]
    puts $fh "# $name: [format %.2f [expr {100.0 * $k / (2 * $n)}]] % ($k site-rows of cells / [expr {2 * $n}] of core); written by make_defs.tcl"
    puts $fh "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN $name ;\nUNITS DISTANCE MICRONS 1000 ;"
    puts $fh "DIEAREA ( 0 0 ) ( [expr {$w + 2 * $x0}] [expr {2 * $rh + 2 * $y0}] ) ;"
    puts $fh "ROW ROW_0 unithd $x0 $y0 N DO $n BY 1 STEP $sw 0 ;"
    puts $fh "ROW ROW_1 unithd $x0 [expr {$y0 + $rh}] FS DO $n BY 1 STEP $sw 0 ;"
    puts $fh "ROW DROW_0 delab130_dh $x0 $y0 N DO $n BY 1 STEP $sw 0 ;"
    puts $fh "COMPONENTS [llength $comps] ;"
    foreach c $comps { puts $fh "    $c" }
    puts $fh "END COMPONENTS\nEND DESIGN"
    close $fh
    puts "$name.def: $n sites, $k site-rows, [format %.3f [expr {100.0 * $k / (2 * $n)}]] %"
}
