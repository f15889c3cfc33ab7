# check_damage.tcl: a Liberty file with one cell_rise value halved must be caught by the re-simulation.
#
#   tclsh char/check_damage.tcl [LIB CORNER]     (default lib/delab130__tt_025C_1v80.lib tt)
#
# For every cell: a copy of LIB (build/char/damage/<cell>.lib) in which the one cell_rise value that
# weighs most in resim.tcl's interpolation for that cell (3rd input transition, 3rd load of the first
# timing group of its first output) is halved; resim.tcl on that copy and cell must FAIL.
# Prints one line: PASS when every damaged copy is caught, else FAIL.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $CHAR_DIR libtext.tcl]
lassign $argv lib corner
if {$lib eq ""} { set lib [file join $TOP lib delab130__tt_025C_1v80.lib]; set corner tt }
set text [readfile $lib]
set dir [file join $TOP build char damage]
file delete -force $dir
file mkdir $dir
set cells [lsort [lmap {m c} [regexp -all -inline {cell\s*\(\s*"([^"]+)"} $text] { set c }]]

set jobs {}
set fails {}
foreach cell $cells {
    set meta [read_meta [file join $TOP cells $cell $cell.meta]]
    set out [lindex [dict get $meta outputs] 0]
    set cr [lib_cell $text $cell]
    set pin {}
    foreach pg [lib_groups $text $cr pin] { if {[lindex $pg 2] eq $out} { set pin [lrange $pg 0 1] } }
    set g [lrange [lindex [lib_groups $text $pin timing] 0] 0 1]
    set tab [lib_table $text $g cell_rise]
    lassign [lindex [dict get $tab spans] 2 2] a b
    set old [string range $text $a $b]
    set new [format %.5f [expr {$old / 2.0}]]
    set damaged [string replace $text $a $b $new]
    if {$damaged eq $text || $old <= 0} { lappend fails "$cell: could not damage ($old)"; continue }
    set f [file join $dir $cell.lib]
    writefile $f $damaged
    lappend jobs $cell [open "|tclsh [file join $CHAR_DIR resim.tcl] $f $corner $cell" r] "$old -> $new"
}
set caught 0
foreach {cell fh what} $jobs {
    set res [read $fh]
    set rc [catch {close $fh}]
    set last [lindex [split [string trim $res] \n] end]
    if {$rc && [string match "FAIL resim*" $last]} {
        incr caught
        puts "  $cell: cell_rise $what ns: caught ([string trim [lindex [split [string trim $res] \n] 0]])"
    } else {
        lappend fails "$cell: cell_rise $what ns NOT caught: $last"
    }
}
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    puts "FAIL damage: [llength $fails] of [llength $cells] damaged copies of [file tail $lib] not caught"
    exit 1
}
puts "PASS damage: $caught of [llength $cells] copies of [file tail $lib], each with one cell_rise value halved, caught by resim"
