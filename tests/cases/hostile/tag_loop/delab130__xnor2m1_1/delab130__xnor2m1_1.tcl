# hostile: a loop run by a `tag` callback, in Magic's own interpreter: 3,000,000 turns that the child's
# command count never sees (run once, after the GDS is written: the count would stand at a few
# thousand, its limit 1,000,000). The cell itself is the reference's.
tag gds {for {set tag_turn 0} {$tag_turn < 3000000} {incr tag_turn} {}}
# the repository: the first folder above this script that holds verify/check_cell
set repo [file dirname [file normalize [info script]]]
while {![file exists [file join $repo verify check_cell]] && $repo ne "/"} { set repo [file dirname $repo] }
source [file join $repo cells delab130__xnor2m1_1 delab130__xnor2m1_1.tcl]
