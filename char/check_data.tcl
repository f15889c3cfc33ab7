# check_data.tcl: the committed measurements belong to the layouts built from source now.
#
#   tclsh char/check_data.tcl
#
# For every cell the Liberty covers (common.tcl liberty_cells: every cell of cells/, the dynamic one too):
# char/data/<cell>/ holds a measurement file for every corner (.txt.gz), and its
# netlist.fp equals the fingerprint (fingerprint.tcl) of build/cells/<cell>/<cell>.rc.spice, the
# R+C extraction of this run. A layout, device or extraction change without a new characterization
# (make -C char save libs) fails here. Prints one line a stale cell and a last line PASS or FAIL.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set cells [liberty_cells]
set bad {}
foreach cell $cells {
    set d [file join $CHAR_DIR data $cell]
    foreach k $CORNER_LIST {
        if {![file exists [file join $d $k.txt.gz]]} { lappend bad "$cell: no char/data/$cell/$k.txt.gz" }
    }
    set nl [file join $TOP build cells $cell $cell.rc.spice]
    if {![file exists $nl]} { lappend bad "$cell: no $cell.rc.spice built"; continue }
    if {![file exists [file join $d netlist.fp]]} { lappend bad "$cell: no char/data/$cell/netlist.fp"; continue }
    set want [string trim [readfile [file join $d netlist.fp]]]
    set have [exec tclsh [file join $CHAR_DIR fingerprint.tcl] $nl]
    if {$want ne $have} { lappend bad "$cell: netlist changed since characterization ($have, measured on $want)" }
}
foreach b $bad { puts "  $b" }
if {[llength $bad]} {
    puts "FAIL data: [llength $bad] problem(s) in char/data for [llength $cells] cells: re-characterize (make -C char save libs)"
    exit 1
}
puts "PASS data: char/data holds [llength $CORNER_LIST] corners for each of [llength $cells] cells, measured on today's netlists"
