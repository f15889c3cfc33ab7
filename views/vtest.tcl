# vtest.tcl: write an exhaustive Verilog testbench of the cell models from the cells' .meta (tclsh).
#
#   tclsh views/vtest.tcl TB.v MODELS.v META...
#
# For each cell: one instance (ports by name), every input vector applied in turn, the outputs
# compared after 100 ns (far past any path delay) with the value of the .meta function, computed here
# in Tcl (as verify/sim.tcl does), not by the model. With USE_POWER_PINS the supplies are driven
# (1/0) and, at the end, VPWR = 0 must give X on every output.
# The bench prints "cell <name> PASS <n> vectors" or "cell <name> FAIL ..." lines, then
# "errors <n>".
# Timing: for every path of a model's specify block, (I => O) = (rise, fall), read from MODELS.v, the
# bench finds a state where toggling I flips O, toggles I there and back, and checks that O still holds
# its old value 1 ps before the stated delay and has its new value 1 ps after it (rise for the edge
# that takes O to 1, fall for the other): the specify block acts in simulation (iverilog -gspecify).

proc readmeta {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set d {}
    foreach l [split $t \n] { if {![regexp {^\s*#} $l]} { append d $l\n } }
    return $d
}
proc expect {func inputs s} {
    set i 0
    foreach p $inputs { set v($p) [expr {($s >> $i) & 1}]; incr i }
    set res {}
    foreach {o e} $func {
        set ee [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]
        lappend res $o [expr "($ee) & 1"]
    }
    return $res
}

lassign $argv out models
set fh [open $models]; set vtext [read $fh]; close $fh
# module -> list of {in out rise fall}
set paths [dict create]
set mod ""
foreach l [split $vtext \n] {
    if {[regexp {^module (\S+)} $l -> mod]} { dict set paths $mod {} }
    if {[regexp {^\s*\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);} $l -> i o r f]} { dict lappend paths $mod [list $i $o $r $f] }
}
set metas {}
foreach f [lrange $argv 2 end] { lappend metas [readmeta $f] }
set metas [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $metas]

set decl ""
set body ""
set k 0
foreach m $metas {
    incr k
    set cell [dict get $m cell]
    set ins [dict get $m inputs]; set outs [dict get $m outputs]; set func [dict get $m function]
    foreach o $outs { if {![dict exists $func $o]} { error "$cell: no function for $o" } }
    set conn {}
    foreach p $ins { append decl "    reg  c${k}_$p;\n"; lappend conn ".${p}(c${k}_$p)" }
    foreach p $outs { append decl "    wire c${k}_$p;\n"; lappend conn ".${p}(c${k}_$p)" }
    append decl "    $cell u$k ([join $conn ", "]\n`ifdef USE_POWER_PINS\n        , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)\n`endif\n    );\n"
    append body "        // $cell\n        e = 0;\n"
    set n [expr {1 << [llength $ins]}]
    for {set s 0} {$s < $n} {incr s} {
        set i 0
        set vec {}
        foreach p $ins { set b [expr {($s >> $i) & 1}]; append body "        c${k}_$p = 1'b$b;"; lappend vec "$p=$b"; incr i }
        append body " #100;\n"
        foreach {o x} [expect $func $ins $s] {
            append body "        if (c${k}_$o !== 1'b$x) begin e = e + 1; \$display(\"cell $cell FAIL [join $vec { }]: $o=%b, function gives $x\", c${k}_$o); end\n"
        }
    }
    # timing of every specify path of the model
    if {![dict exists $paths $cell]} { error "$cell: no module in $models" }
    foreach pth [dict get $paths $cell] {
        lassign $pth pi po r f
        set ix [lsearch $ins $pi]
        if {$ix < 0 || $po ni $outs} { error "$cell: path $pi => $po is no input -> output pair of the .meta" }
        set s0 -1
        for {set s 0} {$s < $n} {incr s} {
            if {[dict get [expect $func $ins $s] $po] != [dict get [expect $func $ins [expr {$s ^ (1 << $ix)}]] $po]} { set s0 $s; break }
        }
        if {$s0 < 0} { error "$cell: $po does not depend on $pi" }
        set i 0
        foreach p $ins { append body "        c${k}_$p = 1'b[expr {($s0 >> $i) & 1}];"; incr i }
        append body " #100;\n"
        foreach step {1 2} {
            set old [dict get [expect $func $ins $s0] $po]
            if {$step == 2} { set old [expr {!$old}] }
            set new [expr {!$old}]
            set d [expr {$new ? $r : $f}]
            set edge [expr {$new ? "rise" : "fall"}]
            append body "        c${k}_$pi = ~c${k}_$pi; #([format %.3f [expr {$d - 0.001}]]);\n"
            append body "        if (c${k}_$po !== 1'b$old) begin e = e + 1; \$display(\"cell $cell FAIL $pi=>$po $edge: $po changed before $d ns\"); end\n"
            append body "        #0.002;\n"
            append body "        if (c${k}_$po !== 1'b$new) begin e = e + 1; \$display(\"cell $cell FAIL $pi=>$po $edge: $po not $new 1 ps after $d ns\"); end\n"
            append body "        #100;\n"
        }
    }
    set npath [llength [dict get $paths $cell]]
    append body "`ifdef USE_POWER_PINS\n        vpwr = 1'b0; #100;\n"
    foreach o $outs {
        append body "        if (c${k}_$o !== 1'bx) begin e = e + 1; \$display(\"cell $cell FAIL VPWR=0: $o=%b, expected x\", c${k}_$o); end\n"
    }
    append body "        vpwr = 1'b1;\n`endif\n"
    append body "        if (e == 0) \$display(\"cell $cell PASS $n vectors, $npath paths timed\");\n        errors = errors + e;\n"
}

set t "// exhaustive bench of the delab130 models, written by views/vtest.tcl from the cells' .meta\n"
append t "`timescale 1ns / 1ps\nmodule tb;\n    integer e, errors;\n    reg vpwr, vgnd;\n$decl"
append t "    initial begin\n        errors = 0; vpwr = 1'b1; vgnd = 1'b0;\n$body"
append t "        \$display(\"errors %0d\", errors);\n        \$finish;\n    end\nendmodule\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
