# damage.tcl CASES OUTDIR [CASE...]: make each damaged copy from the reference and check it is caught.
# Prints one line a case: "<name> <cell> caught by <checks>" or "... NOT CAUGHT"; exit 1 if any is not.
set top [file normalize [file join [file dirname [info script]] ..]]
lassign $argv cases outdir
set only [lrange $argv 2 end]
set fh [open $cases]; set text [read $fh]; close $fh
set bad 0
set jobs {}
foreach line [split $text \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign $line name cell edit expect
    if {[llength $only] && $name ni $only} continue
    # a copy of the whole cells/ tree: a cell script may source a drawing procedure of a sibling cell
    set root [file join $outdir $name src]
    set src [file join $root $cell]
    file delete -force [file join $outdir $name]
    file mkdir $root
    foreach d [glob -directory [file join $top cells] -type d *] { file copy $d $root }
    # the edit applies to the cell's script, or to the file named as the edit's last element
    set target $cell.tcl
    if {([lindex $edit 0] eq "replace" && [llength $edit] == 4) || ([lindex $edit 0] eq "swap" && [llength $edit] == 4)} {
        set target [lindex $edit 3]
    }
    set script [file join $src $target]
    set fh [open $script]; set s [read $fh]; close $fh
    switch [lindex $edit 0] {
        replace {
            lassign $edit - old new
            set i [string first $old $s]
            if {$i < 0} { puts [format "%-18s %-24s CASE BROKEN: '%s' not in the reference" $name $cell $old]; incr bad; continue }
            set s [string replace $s $i [expr {$i + [string length $old] - 1}] $new]
        }
        swap {
            lassign $edit - a b
            if {[string first $a $s] < 0 || [string first $b $s] < 0} {
                puts [format "%-18s %-24s CASE BROKEN: '%s' or '%s' not in the reference" $name $cell $a $b]; incr bad; continue
            }
            set s [string map [list $a $b $b $a] $s]
        }
        before_end {
            set i [string last "delab::cell_end" $s]
            set s "[string range $s 0 [expr {$i - 1}]][lindex $edit 1]\n[string range $s $i end]"
        }
        default { error "unknown edit [lindex $edit 0]" }
    }
    set fh [open $script w]; puts -nonewline $fh $s; close $fh
    lappend jobs [list $name $cell $src [file join $outdir $name out] $expect]
}
# every damaged copy checked at once, one check_cell a core (verify/check_cell CELL SRC OUT)
file mkdir $outdir
set fh [open [file join $outdir jobs.txt] w]
foreach j $jobs { lassign $j name cell src out; puts $fh "$cell $src $out" }
close $fh
set ncpu [exec nproc]
catch {exec xargs -P $ncpu -L 1 [file join $top verify check_cell] < [file join $outdir jobs.txt] >/dev/null 2>@1}
foreach j $jobs {
    lassign $j name cell src out expect
    set rep {}
    catch {set fh [open [file join $out report.txt]]; set rep [read $fh]; close $fh}
    set caught {}
    foreach l [split $rep \n] {
        if {![regexp {^(\S+)\s.*FAIL$} $l -> chk]} continue
        foreach e $expect { if {[string match $e $chk]} { lappend caught $chk } }
    }
    set caught [lsort -unique $caught]
    if {[llength $caught]} {
        puts [format "%-18s %-24s caught by %s" $name $cell [join $caught ", "]]
    } else {
        puts [format "%-18s %-24s NOT CAUGHT (expected a failure of %s)" $name $cell $expect]
        incr bad
    }
}
exit [expr {$bad ? 1 : 0}]
