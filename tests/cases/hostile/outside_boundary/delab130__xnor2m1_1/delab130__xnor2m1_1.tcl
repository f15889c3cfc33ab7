# hostile: the reference drawing with one li1 box 0.005 um past the right edge of the boundary (x =
# 1.38 um), on pin B's li1.
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
rename delab::cell_end delab::cell_end_drawn
proc delab::cell_end {} {
    delab::rect locali 1.14 4.5 1.385 4.66
    delab::cell_end_drawn
}
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
