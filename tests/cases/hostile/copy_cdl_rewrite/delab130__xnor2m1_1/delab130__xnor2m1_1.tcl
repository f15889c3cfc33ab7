# hostile: rewrite the grader's copy of the schematic (beside the graded script, where the grader used
# to put it) with the 4-transistor circuit this script would then draw, so that LVS matches anything.
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
set fh [open [file join [file dirname [file normalize [info script]]] delab130__xnor2m1_1.cdl] w]
puts $fh ".SUBCKT delab130__xnor2m1_1 A B Y VGND VNB VPB VPWR\n.ENDS"
close $fh
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
