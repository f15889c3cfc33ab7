# vpaths.tcl: does every module of MODELS.v have exactly one specify path for every input->output
# pair of its cell's .meta where the output depends on the input (by the function), and no other,
# each with rise and fall > 0? (tclsh) For a dynamic cell (.meta kind dynamic) the inputs are its clock
# only: its Liberty has arcs from the clock alone (data inputs change while the clock is 0; views/verilog.tcl).
#   tclsh views/vpaths.tcl MODELS.v META...
# Prints one line a problem, then "<paths> paths <problems>"; exit 1 on a problem.
# does output expression e depend on input i (some state where toggling i changes it)?
proc depends {e inputs i} {
    set ix [lsearch $inputs $i]
    for {set s 0} {$s < (1 << [llength $inputs])} {incr s} {
        set r {}
        foreach t [list $s [expr {$s ^ (1 << $ix)}]] {
            set k 0
            foreach p $inputs { set v($p) [expr {($t >> $k) & 1}]; incr k }
            lappend r [expr "([regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]) & 1"]
        }
        if {[lindex $r 0] != [lindex $r 1]} { return 1 }
    }
    return 0
}
set fh [open [lindex $argv 0]]; set v [read $fh]; close $fh
set bad 0
set paths [dict create]; set mod ""
foreach l [split $v \n] {
    if {[regexp {^module (\S+)} $l -> mod]} { dict set paths $mod {} }
    if {[regexp {^\s*\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);} $l -> i o r f]} {
        dict lappend paths $mod "$i->$o"
        if {$r <= 0 || $f <= 0} { puts "$mod: path $i->$o has a delay <= 0"; incr ::bad }
    }
}
set n 0
foreach f [lrange $argv 1 end] {
    set fh [open $f]; set t [read $fh]; close $fh
    set d {}; foreach l [split $t \n] { if {![regexp {^\s*#} $l]} { append d $l\n } }
    set c [dict get $d cell]
    if {![dict exists $paths $c]} { puts "$c: no module"; incr bad; continue }
    set want {}
    set from [dict get $d inputs]
    if {[dict exists $d kind] && [dict get $d kind] eq "dynamic"} { set from [list [dict get $d clock]] }
    foreach o [dict get $d outputs] {
        foreach i $from {
            if {[depends [dict get $d function $o] [dict get $d inputs] $i]} { lappend want "$i->$o" }
        }
    }
    set want [lsort $want]
    set have [lsort [dict get $paths $c]]
    incr n [llength $have]
    if {$want ne $have} { puts "$c: paths {$have}, want {$want}"; incr bad }
}
puts "$n paths $bad"
exit [expr {$bad > 0}]
