# verilog.tcl: write the library's Verilog models (run with tclsh).
#
#   tclsh views/verilog.tcl OUT.v LIBERTY META...
#
# One module a cell: ports from the cell's .meta (outputs, then inputs, in the .meta's order), supply
# ports VPWR VGND VPB VNB under `ifdef USE_POWER_PINS (else supply1/supply0 nets, as the kit's models),
# each output an assign of the .meta function (X while VPWR/VGND are not 1/0), and a specify block
# with one path delay (rise, fall) for every input->output pair where the output depends on the input
# (by the function: some input state where toggling the input changes the output).
# Delays: the Liberty's cell_rise / cell_fall at the stated point below, the table entry whose input
# transition index is nearest SLEW_NS and whose output load index is nearest LOAD_PF (on a tie the
# smaller). Where the Liberty splits an arc (several timing groups for one pin pair: when
# conditions, unate senses) the largest value of each of rise and fall is taken. An input->output
# pair with no Liberty arc is an error.
# A dynamic (precharged) cell (.meta kind dynamic) has paths from the pins of its Liberty arcs only,
# which must be its clock: its data inputs change only while the clock is 0 and carry no arc (a data
# input falling in evaluate cannot recharge a node), so a data -> output path would be false.

set SLEW_NS 0.05    ;# input transition (ns)
set LOAD_PF 0.005   ;# output load (pF): 5 fF, the load of the cell bench (verify/sim.tcl)

source [file join [file dirname [info script]] liberty.tcl]

proc readmeta {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set d {}
    foreach l [split $t \n] { if {![regexp {^\s*#} $l]} { append d $l\n } }
    return $d
}
# does output expression e depend on input i (some state where toggling i changes it)?
proc depends {e inputs i} {
    set ix [lsearch $inputs $i]
    for {set s 0} {$s < (1 << [llength $inputs])} {incr s} {
        set r {}
        foreach t [list $s [expr {$s ^ (1 << $ix)}]] {
            set k 0
            foreach p $inputs { set v($p) [expr {($t >> $k) & 1}]; incr k }
            lappend r [expr "([regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]) & 1"]
        }
        if {[lindex $r 0] != [lindex $r 1]} { return 1 }
    }
    return 0
}
proc vnum {x} { return [format %.3f $x] }
proc dynamic {meta} { expr {[dict exists $meta kind] && [dict get $meta kind] eq "dynamic"} }

proc module {tree meta} {
    global SLEW_NS LOAD_PF
    set cell [dict get $meta cell]
    set ins [dict get $meta inputs]
    set outs [dict get $meta outputs]
    set fn [dict get $meta function]
    set arcs [lib::arcs $tree $cell]
    set sp ""
    set pts {}
    set from $ins
    if {[dynamic $meta]} {
        set from [lsort -unique [lmap a $arcs { dict get $a from }]]
        if {$from ne [list [dict get $meta clock]]} { error "$cell: dynamic, but its Liberty arcs start at {$from}, not at its clock [dict get $meta clock] only" }
        append sp "        // dynamic cell: paths from its clock only (the Liberty's arcs); data inputs change while [dict get $meta clock] = 0\n"
    }
    foreach o $outs {
        foreach i $from {
            if {![dict exists $fn $o] || ![depends [dict get $fn $o] $ins $i]} continue
            set rise {}; set fall {}
            foreach a $arcs {
                if {[dict get $a from] ne $i || [dict get $a to] ne $o} continue
                foreach k {rise fall} {
                    if {[dict get $a $k] eq ""} continue
                    lassign [lib::pick [dict get $a $k] $SLEW_NS $LOAD_PF] v s l
                    lappend $k [list $v $s $l]
                }
            }
            if {![llength $rise] || ![llength $fall]} { error "$cell: the Liberty has no cell_rise and cell_fall for $i -> $o" }
            set rv [lindex [lsort -real -decreasing -index 0 $rise] 0]
            set fv [lindex [lsort -real -decreasing -index 0 $fall] 0]
            lappend pts [lrange $rv 1 2] [lrange $fv 1 2]
            append sp "        ($i => $o) = ([vnum [lindex $rv 0]], [vnum [lindex $fv 0]]);\n"
        }
    }
    set pts [lsort -unique $pts]
    set ports [concat $outs $ins]
    set t "`celldefine\n"
    append t "module $cell (\n    [join $ports ",\n    "]\n`ifdef USE_POWER_PINS\n    ,\n    VPWR,\n    VGND,\n    VPB,\n    VNB\n`endif\n);\n"
    foreach o $outs { append t "    output $o;\n" }
    foreach i $ins { append t "    input  $i;\n" }
    append t "`ifdef USE_POWER_PINS\n    input  VPWR;\n    input  VGND;\n    input  VPB;\n    input  VNB;\n`else\n"
    append t "    supply1 VPWR;\n    supply0 VGND;\n    supply1 VPB;\n    supply0 VNB;\n`endif\n\n"
    append t "    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);\n"
    foreach o $outs {
        if {![dict exists $fn $o]} { error "$cell: no function for output $o in the .meta" }
        append t "    assign $o = pwrgood ? ([dict get $fn $o]) : 1'bx;\n"
    }
    append t "\n    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition [join [lsort -unique -real [lmap p $pts {vnum [lindex $p 0]}]] /] ns,\n"
    append t "    // load [join [lsort -unique -real [lmap p $pts {format %.4f [lindex $p 1]}]] /] pF\n"
    append t "    specify\n$sp    endspecify\nendmodule\n`endcelldefine\n"
    return $t
}

if {[llength $argv] < 3} { puts stderr "usage: tclsh verilog.tcl OUT.v LIBERTY META..."; exit 2 }
lassign $argv out libf
if {[catch {lib::read $libf} tree]} { puts stderr "verilog.tcl: $tree"; exit 1 }
set metas {}
foreach f [lrange $argv 2 end] { lappend metas [readmeta $f] }
set metas [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $metas]
set text "// delab130 Verilog models: written by views/verilog.tcl from cells/<cell>/<cell>.meta (ports,\n"
append text "// function) and [file tail $libf] (delays). Do not edit.\n"
append text "// Path delays: cell_rise / cell_fall at the input transition index nearest $SLEW_NS ns and the\n"
append text "// output load index nearest $LOAD_PF pF (5 fF); the largest where an arc has several timing groups.\n"
append text "// Supply ports under `ifdef USE_POWER_PINS; outputs are X unless VPWR = 1 and VGND = 0.\n"
append text "`timescale 1ns / 1ps\n`default_nettype none\n"
foreach m $metas {
    if {[catch {module $tree $m} mt]} { puts stderr "verilog.tcl: $mt"; exit 1 }
    append text "\n$mt"
}
append text "\n`default_nettype wire\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $text; close $fh
puts "verilog.tcl: [llength $metas] modules -> $out"
