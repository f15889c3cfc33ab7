# lib_copy.tcl LIB CELL KIND VALUE OUT: a one-cell copy of a Liberty file for the blocks' timing gates
# (tests/gates/sta_slew, tests/gates/signoff). Keeps the header and CELL only; every max_transition
# attribute (the library default and each pin's) is dropped, so the only transition limit left is the
# one the check sets (the SDC's, from verify/limits.txt). KIND says which tables become VALUE (ns)
# everywhere:
#   transition  rise_transition and fall_transition: the output transition is VALUE at any load and
#               input transition
#   delay       cell_rise and cell_fall: every arc's delay is VALUE (negative allowed: an output edge
#               crossing 50 % before the input's, as fast outputs of slow inputs do)
#   none        no table changed
# or which tables are scaled, every value times VALUE (tests/gates/block_resim):
#   delay_x     cell_rise and cell_fall: every arc's delay VALUE times the cell's own
#   power_x     rise_power and fall_power: every internal energy VALUE times the cell's own
lassign $argv lib cell kind value out
set tables [dict get {transition {rise_transition fall_transition} delay {cell_rise cell_fall} none {}
    delay_x {cell_rise cell_fall} power_x {rise_power fall_power}} $kind]
set scale [string match *_x $kind]
set fh [open $lib]; set lines [split [read $fh] \n]; close $fh
set o {}; set where head; set intable 0; set invalues 0
foreach l $lines {
    if {[regexp {^    cell \("([^"]+)"\)} $l -> c]} { set where [expr {$c eq $cell ? "in" : "skip"}] }
    if {$where eq "skip" || [regexp {max_transition\s*:} $l]} continue
    if {[regexp {^\s*(\w+)\s*\(} $l -> t] && $t in $tables} { set intable 1 }
    if {$intable && [regexp {^\s*values\s*\(} $l]} { set invalues 1 }
    if {$invalues} {
        if {$scale} {
            set l [regsub -all {\-?[0-9]+\.[0-9]+([eE][-+]?[0-9]+)?} $l {[format %.7f [expr {\0 * $value}]]}]
            set l [subst -nobackslashes -novariables $l]
        } else {
            regsub -all {\-?[0-9]+\.[0-9]+([eE][-+]?[0-9]+)?} $l $value l
        }
        if {[string match *)* $l]} { set invalues 0; set intable 0 }
    }
    lappend o $l
    if {$where eq "in" && $l eq "    \}"} { lappend o "\}"; break }
}
if {$where ne "in"} { error "lib_copy: no cell $cell in $lib" }
set fh [open $out w]; puts $fh [join $o \n]; close $fh
