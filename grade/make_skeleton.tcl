# make_skeleton.tcl REF.tcl OUT.tcl: derive a lab's student skeleton from the reference layout script.
# The lines between "# --- student: begin" and "# --- student: end" (the devices and the wiring) are
# replaced by a TODO block; everything else (frame, sizes, pins, cell_end) stays, so the skeleton
# builds as shipped and the grader tells the student what is missing.
lassign $argv ref out
set fh [open $ref]; set lines [split [read $fh] \n]; close $fh
set res {}; set in 0; set found 0
foreach l $lines {
    if {[string match "# --- student: begin*" $l]} {
        set in 1; set found 1
        lappend res "# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell" \
            "# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column" \
            "# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and" \
            "# delab::to_rail, following the schematic in the handout. The grader's report and hints" \
            "# tell you what is still missing."
        continue
    }
    if {[string match "# --- student: end*" $l]} { set in 0; continue }
    if {!$in} { lappend res $l }
}
if {!$found} { puts stderr "make_skeleton: no '# --- student: begin' marker in $ref"; exit 1 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
