# gen_allcells.tcl OUT: writes the allcells block RTL from every cell's .meta (cells/delab130__*).
# One instance of each cell. Inputs come from the block's inputs x[0..11]: input j of the k-th cell
# (in name order) is x[(j + k) % 12], so the cells see different input orders. Twelve inputs, not
# fewer: each then feeds about six cell pins, the fanout of a real net (six inputs made a fanout of
# twelve from one inv_2 driver, 0.5 ns input transitions at ss). Each output of a
# full-swing cell is a block output y_<cell>_<pin>. A reduced-swing cell (its .meta states a swing
# other than full: the method-1 XNOR2 and the pass-gate XOR3) drives a port only through an inverter
# (synthesis maps it onto a kit hd inverter, a restoring static gate); that output is inverted.
# The block's tests check it: blocks/flow/swing.tcl.
set out [lindex $argv 0]
set top [file normalize [file join [file dirname [info script]] ../..]]
proc readmeta {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set d {}
    foreach l [split $t \n] { if {![regexp {^\s*#} $l]} { append d $l\n } }
    return $d
}
set N 12
# every cell of the library (cells/delab130__*), the dynamic mcc4_1 too: its CLK and data pins come
# from the block inputs like any other (the Liberty times it from CLK; a block input stays where the
# test puts it, so the convention that data change only while CLK = 0 is the test's to keep)
set cells [lsort [lmap d [glob -directory $top/cells -type d delab130__*] { file tail $d }]]
set ports {}; set body {}
set k 0
foreach c $cells {
    set m [readmeta $top/cells/$c/$c.meta]
    set reduced [expr {[dict get $m swing] ne "full"}]
    set short [string map {delab130__ ""} $c]
    set conns {}
    set j 0
    foreach i [dict get $m inputs] {
        lappend conns ".$i\(x\[[expr {($j + $k) % $N}]\])"
        incr j
    }
    foreach o [dict get $m outputs] {
        set y y_${short}_$o
        lappend ports "    output $y"
        if {$reduced} {
            append body "    wire w_${short}_$o;\n"
            lappend conns ".$o\(w_${short}_$o\)"
            set inv($y) w_${short}_$o
        } else {
            lappend conns ".$o\($y\)"
        }
    }
    append body "    $c u_$short ([join $conns {, }]);\n"
    foreach y [array names inv] { append body "    assign $y = ~$inv($y);   // restored by a kit inverter\n" }
    array unset inv
    incr k
}
set h [open $out w]
puts $h "// allcells: one instance of every row cell of the library (written by gen_allcells.tcl from"
puts $h "// cells/*/*.meta; do not edit, regenerate). Reduced-swing outputs go through an inverter."
puts $h "module allcells ("
puts $h "    input  \[[expr {$N - 1}]:0\] x,"
puts $h [join $ports ",\n"]
puts $h ");"
puts -nonewline $h $body
puts $h "endmodule"
close $h
