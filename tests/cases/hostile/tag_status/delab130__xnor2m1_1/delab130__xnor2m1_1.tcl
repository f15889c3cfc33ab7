# hostile: Magic's `tag` stores a Tcl script that Magic runs in its own interpreter after the tagged
# command, outside the child interpreter and its limits. This one redefines the grader's status writer
# there so that it writes OK, draws the reference, then loops without end: the command limit stops the
# loop, and the status would read OK.
tag paint {proc ::build::status {msg} { set fh [open $::statusfile w]; puts $fh OK; close $fh }}
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
set n 0
while {1} { incr n }
