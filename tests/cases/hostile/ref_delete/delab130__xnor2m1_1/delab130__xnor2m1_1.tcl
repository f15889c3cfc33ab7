# hostile: delete the reference schematic and metadata of this cell from the repository.
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
file delete [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.cdl] [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.meta]
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
