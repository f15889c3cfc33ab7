# lib_copy.tcl LIB CELL TRANSITION OUT: a one-cell copy of a Liberty file for the max_transition gate
# (tests/gates/sta_slew). Keeps the header and CELL only; every value of the cell's rise_transition and
# fall_transition tables becomes TRANSITION (ns: the output transition is that constant at any load and
# input transition); every max_transition attribute (the library default and each pin's) is dropped,
# so the only transition limit left is the one the check sets (the SDC's, from verify/limits.txt).
lassign $argv lib cell tr out
set fh [open $lib]; set lines [split [read $fh] \n]; close $fh
set o {}; set where head; set intable 0; set invalues 0
foreach l $lines {
    if {[regexp {^    cell \("([^"]+)"\)} $l -> c]} { set where [expr {$c eq $cell ? "in" : "skip"}] }
    if {$where eq "skip" || [regexp {max_transition\s*:} $l]} continue
    if {[regexp {^\s*(rise|fall)_transition\s*\(} $l]} { set intable 1 }
    if {$intable && [regexp {^\s*values\s*\(} $l]} { set invalues 1 }
    if {$invalues} {
        regsub -all {\-?[0-9]+\.[0-9]+([eE][-+]?[0-9]+)?} $l $tr l
        if {[string match *)* $l]} { set invalues 0; set intable 0 }
    }
    lappend o $l
    if {$where eq "in" && $l eq "    \}"} { lappend o "\}"; break }
}
if {$where ne "in"} { error "lib_copy: no cell $cell in $lib" }
set fh [open $out w]; puts $fh [join $o \n]; close $fh
