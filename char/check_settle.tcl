# check_settle.tcl: every edge whose energy had not settled when char.tcl's window reached its hang
# guard (common.tcl SETTLE_WMAX; a point with "settled 0" in char/data, any corner) is a row of
# tests/unmet.txt, and every char:settle row there is such an edge, with the target and the figures
# the measurements give (the what and where columns are free text): a node that keeps drawing current
# long after an edge is listed, not hidden by a window.
#
#   tclsh char/check_settle.tcl          compare; one line a difference, last line PASS or FAIL
#   tclsh char/check_settle.tcl --rows   print the rows the measurements give (for tests/unmet.txt)
#
# One row per cell, switching pin, side-input state and edge (a copy of char.tcl: every output it
# switches), id char:settle:<cell>:<pin>_<rise|fall>:<side state>. Measured, per corner where it had
# not settled: the most power still drawn above the end state's static power at the window's end over
# the table points (and that as a current from VDD), the end state's static power there, the window,
# and at how many of the points.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $CHAR_DIR libfmt.tcl]
set mode [lindex $argv 0]

# the rows the measurements give: dict id -> row text
proc settle_rows {} {
    global CHAR_DIR CORNER_LIST CORNERS SETTLE_TOL SETTLE_WMAX
    set rows [dict create]
    foreach cell [liberty_cells] {
        set meta [read_meta [file join [file dirname $CHAR_DIR] cells $cell $cell.meta]]
        set inputs [dict get $meta inputs]
        unset -nocomplain M OUTS
        set ids {}
        foreach k $CORNER_LIST {
            set f [data_file [file join $CHAR_DIR data $cell] $k]
            if {![file exists $f]} continue
            set D [read_data $f]
            set vdd [dict get [dict get $D head] vdd]
            foreach u [data_unsettled $D] {
                set side [dict get $u side]
                set dir [expr {[dict get $u edge] eq "r" ? "rise" : "fall"}]
                set id "char:settle:$cell:[dict get $u pin]_$dir:[when_text [dict keys $side] $side]"
                if {$id ni $ids} { lappend ids $id }
                lappend OUTS($id) "[dict get $u out] [dict get $u outdir]"
                # one figure a corner: the copy's (its arcs share it)
                set M($id,$k) [format "%s: %.3g nW (%.3g nA) above %.3g nW static at %.0f ns, %d points" $k \
                    [expr {[dict get $u worst] * 1e9}] [expr {[dict get $u worst] / $vdd * 1e9}] \
                    [expr {[dict get $u leak] * 1e9}] [expr {[dict get $u window] * 1e9}] [dict get $u points]]
                set SIDE($id) $side
                set PIN($id) [list [dict get $u pin] $dir]
            }
        }
        foreach id $ids {
            lassign $PIN($id) pin dir
            set from [dict merge $SIDE($id) [dict create $pin [expr {$dir eq "fall"}]]]
            set to [dict merge $SIDE($id) [dict create $pin [expr {$dir eq "rise"}]]]
            set what "energy of $cell, $pin ${dir}s ([when_text $inputs $from] -> [when_text $inputs $to]; [join [lsort -unique $OUTS($id)] {, }]), counted to the end of the edge"
            set target "power above the end state's static power x window within [expr {round($SETTLE_TOL * 100)}] % of the edge's energy within [format %.0f [expr {$SETTLE_WMAX * 1e9}]] ns after the ramp"
            set meas [join [lmap k $CORNER_LIST { if {![info exists M($id,$k)]} continue; set M($id,$k) }] "; "]
            dict set rows $id [join [list $id $what $target $meas "the redraw of $cell"] " | "]
        }
    }
    return $rows
}

set want [settle_rows]
if {$mode eq "--rows"} {
    dict for {id r} $want { puts $r }
    exit 0
}
# the compared columns of a row: id, target, measured
proc key_columns {r} {
    set f [lmap x [split $r |] { string trim $x }]
    return [list [lindex $f 0] [lindex $f 2] [lindex $f 3]]
}
set have [dict create]
set f [file join $TOP tests unmet.txt]
foreach l [split [readfile $f] \n] {
    if {![regexp {^\s*(char:settle:\S+)\s*\|} $l -> id]} continue
    dict set have $id $l
}
set bad {}
dict for {id r} $want {
    if {![dict exists $have $id]} {
        lappend bad "not in tests/unmet.txt: $r"
    } elseif {[key_columns [dict get $have $id]] ne [key_columns $r]} {
        lappend bad "tests/unmet.txt differs from the measurements: $r"
    }
}
dict for {id r} $have { if {![dict exists $want $id]} { lappend bad "tests/unmet.txt lists an edge that settles: $id" } }
if {[llength $bad]} {
    foreach b $bad { puts "  $b" }
    puts "FAIL settle: [llength $bad] difference(s) between char/data's unsettled edges and tests/unmet.txt (char/check_settle.tcl --rows prints the rows)"
    exit 1
}
puts "PASS settle: [dict size $want] edge(s) whose energy had not settled within [format %.0f [expr {$SETTLE_WMAX * 1e9}]] ns, each a row of tests/unmet.txt"
