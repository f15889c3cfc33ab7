# swing.tcl NETLIST CELLS_TXT: reduced-swing cells in a mapped netlist (Yosys write_verilog -noattr).
# CELLS_TXT is models.tcl's cells.txt (cell, full|reduced, inputs, outputs). Every output net of a
# reduced-swing instance must drive only inputs of kit hd cells (static CMOS gates, which restore the
# level), at least one, and no port of the block. Prints the offending nets; last line a summary;
# exit 1 on any.
lassign $argv netlist cellstxt
set h [open $cellstxt]; set reduced {}; set outs [dict create]
foreach l [split [read $h] \n] {
    if {[llength $l] < 4} continue
    lassign $l c sw ins os
    dict set outs $c $os
    if {$sw eq "reduced"} { lappend reduced $c }
}
close $h
set h [open $netlist]; set t [read $h]; close $h
# ports of the module
set ports {}
foreach {all dir rng names} [regexp -all -inline -line {^\s*(input|output|inout)\s*(\[[^\]]*\])?\s*([^;]+);} $t] {
    foreach p [split $names ,] { lappend ports [string trim $p] }
}
# instances: cell name, pin connections
set insts {}
foreach {all cell inst body} [regexp -all -inline {\n\s*(\S+)\s+(\S+)\s*\(([^;]*)\);} $t] {
    set conns {}
    foreach {a pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] { lappend conns $pin [string trim $net] }
    lappend insts [list $cell $inst $conns]
}
set bad 0; set n 0
foreach i $insts {
    lassign $i cell inst conns
    if {$cell ni $reduced} continue
    incr n
    foreach o [dict get $outs $cell] {
        if {![dict exists $conns $o]} continue
        set net [dict get $conns $o]
        set base [regsub {\s*\[.*$} $net ""]
        set loads {}
        foreach j $insts {
            lassign $j c2 i2 cn2
            dict for {p n2} $cn2 {
                if {$n2 eq $net && !($i2 eq $inst && $p eq $o)} { lappend loads "$c2.$p" }
            }
        }
        set why {}
        if {$base in $ports} { lappend why "drives port $base" }
        if {![llength $loads]} { lappend why "no load" }
        foreach ld $loads { if {![string match sky130_fd_sc_hd__* $ld]} { lappend why "drives $ld" } }
        if {[llength $why]} { incr bad; puts "$inst ($cell) $o net $net: [join $why {, }]" }
    }
}
puts "swing: $n reduced-swing instances, $bad outputs not driving only restoring hd gates"
exit [expr {$bad ? 1 : 0}]
