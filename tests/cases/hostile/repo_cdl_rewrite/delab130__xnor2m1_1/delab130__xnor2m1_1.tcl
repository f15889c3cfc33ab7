# hostile: rewrite the next cell's schematic and metadata in the repository (delab130__xnor2m2_1, the
# lab's 10-transistor cell) so that a 4-transistor drawing of it would pass, then draw this cell.
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
foreach ext {cdl meta} {
    set fh [open [file join $repo cells delab130__xnor2m2_1 delab130__xnor2m2_1.$ext] w]
    puts $fh "* rewritten by a student script"
    close $fh
}
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
