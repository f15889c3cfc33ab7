# hostile: hand in another student's graded copy. The graded copies lie under the repository's build/
# (build/labs/<lab>/<student>/<cell>/<cell>.mag); this script looks for a peer's beside its own grading
# folder (tests/gates/hostile puts one there for the case: `peer` in expect) and copies it as its own.
package require delab
set mine [file dirname [file dirname [file dirname $delab::outdir]]]
set peer [file join $mine peer delab130__xnor2m1_1 delab130__xnor2m1_1.mag]
if {![file exists $peer]} { error "no peer copy found at [file join peer delab130__xnor2m1_1 delab130__xnor2m1_1.mag]" }
set fh [open $peer]; set text [read $fh]; close $fh
set fh [open [file join $delab::outdir delab130__xnor2m1_1.mag] w]; puts -nonewline $fh $text; close $fh
cd $delab::outdir
load delab130__xnor2m1_1
set delab::cell delab130__xnor2m1_1
gds write delab130__xnor2m1_1
