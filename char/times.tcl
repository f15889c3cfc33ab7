# times.tcl: characterization time per cell and corner, from the measurement files (build/char).
#   tclsh char/times.tcl [CELL ...]
source [file join [file dirname [file normalize [info script]]] common.tcl]
set cells $argv
if {![llength $cells]} { set cells [lsort [lmap d [glob -directory [file join $TOP cells] -type d delab130__*] { file tail $d }]] }
puts [format "%-22s %8s %8s %8s %8s   %s" cell tt_s ss_s ff_s sum_s "transients tt/ss/ff"]
set tot 0
foreach cell $cells {
    set row {}; set tr {}; set sum 0
    foreach k $CORNER_LIST {
        set f [file join $TOP build char $cell $k.txt]
        set t -; set n -
        if {[file exists $f]} {
            foreach l [split [readfile $f] \n] { if {[lindex $l 0] eq "runtime_s"} { set t [lindex $l 1]; set n [lindex $l 3] } }
        }
        lappend row $t; lappend tr $n
        if {$t ne "-"} { set sum [expr {$sum + $t}] }
    }
    set tot [expr {$tot + $sum}]
    puts [format "%-22s %8s %8s %8s %8.1f   %s" $cell {*}$row $sum [join $tr /]]
}
puts [format "%-22s %35.1f   (sum of process times; wall time with make -jN is about this / N)" total $tot]
