# models.tcl OUTDIR CELL...: Verilog of our cells, written from their .meta (ports and function).
#   OUTDIR/cells_model.v     one module a cell, each output an assign of the .meta function
#                            (the functional model the equivalence proof reads)
#   OUTDIR/cells_bb.v        the same modules as (* blackbox *) stubs (what synthesis reads)
#   OUTDIR/cells.txt         one line a cell: name, swing (full | reduced), inputs, outputs
# Port order: inputs then outputs as in the .meta. No power pins (the netlists are logical).
lassign $argv outdir
set cells [lrange $argv 1 end]
set top [file normalize [file join [file dirname [info script]] ../..]]

proc readmeta {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set d {}
    foreach l [split $t \n] { if {![regexp {^\s*#} $l]} { append d $l\n } }
    return $d
}

set fm [open $outdir/cells_model.v w]
set fb [open $outdir/cells_bb.v w]
set ft [open $outdir/cells.txt w]
foreach f {fm fb} {
    puts [set $f] "// written by blocks/flow/models.tcl from cells/*/*.meta; do not edit"
}
foreach c $cells {
    set m [readmeta $top/cells/$c/$c.meta]
    set ins [dict get $m inputs]
    set outs [dict get $m outputs]
    set fn [dict get $m function]
    set ports [join [concat $ins $outs] ", "]
    puts $fm "module $c ($ports);"
    puts $fb "(* blackbox *)\nmodule $c ($ports);"
    foreach i $ins { puts $fm "  input $i;"; puts $fb "  input $i;" }
    foreach o $outs {
        puts $fm "  output $o;"; puts $fb "  output $o;"
        if {![dict exists $fn $o]} { error "$c: no function for $o" }
        # the .meta function is Verilog-style; ! is logical not on 1-bit signals
        puts $fm "  assign $o = [dict get $fn $o];"
    }
    puts $fm "endmodule\n"
    puts $fb "endmodule\n"
    set sw [expr {[dict get $m swing] eq "full" ? "full" : "reduced"}]
    puts $ft "$c $sw {$ins} {$outs}"
}
close $fm; close $fb; close $ft
