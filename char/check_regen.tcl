# check_regen.tcl: the committed Liberty files equal the ones the writer makes from the measurements.
#
#   tclsh char/check_regen.tcl
#
# Writes every corner's Liberty from the committed measurements char/data/<cell>/<corner>.txt into
# build/char/regen/ and compares it byte for byte with lib/ (verify/same_file). That the measurements
# belong to the layouts built now is char/check_data.tcl's part.
# Prints one line: PASS or FAIL.

source [file join [file dirname [file normalize [info script]]] common.tcl]
set dir [file join $TOP build char regen]
file mkdir $dir
set fails {}
foreach corner $CORNER_LIST {
    array set C $CORNERS($corner)
    set name delab130__$C(name).lib
    set new [file join $dir $name]
    set old [file join $TOP lib $name]
    if {[catch {exec tclsh [file join $CHAR_DIR write_lib.tcl] $corner $new [file join $CHAR_DIR data] {*}[liberty_cells]} err]} {
        lappend fails "$name: writer failed: [lindex [split $err \n] 0]"; continue
    }
    if {![file exists $old]} { lappend fails "$name: not in lib/"; continue }
    # the comparison every committed = regenerated check shares (exit 0 same, 1 differ, 2 unreadable)
    if {[catch {exec [file join $TOP verify same_file] $old $new} r]} {
        set r [split [regsub {\nchild process exited abnormally$} $r ""] \n]
        if {![regexp {from line (\d+)} [lindex $r 0] -> ln]} { lappend fails "$name: [lindex $r 0]"; continue }
        # one entry a file: its first line, then the first differing line of each
        lappend fails [join [concat [list "$name: differs from build/char/regen/$name from line $ln"] [lrange $r 1 2]] "\n  "]
    }
}
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    puts "FAIL regen: [llength $fails] of [llength $CORNER_LIST] committed Liberty files differ from the regenerated ones"
    exit 1
}
puts "PASS regen: lib/ holds the [llength $CORNER_LIST] Liberty files the writer makes from the current measurements"
