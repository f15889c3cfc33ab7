# resim_sta.tcl: the STA half of the block re-simulation (sta -exit resim_sta.tcl), one corner.
# Environment:
#   STA_TOP, STA_NETLIST, STA_SPEF, STA_LIBS   as sta.tcl: the routed netlist, the SPEF OpenRCX wrote
#                          with the corner's rule file, the kit's and our Liberty of the corner
#   RESIM_MODE             path | power
#   RESIM_OUT              the file written
#   RESIM_VCD, RESIM_SCOPE (power) the VCD of the vector set and the design's scope in it
# Constraints: block_sdc (sta_checks.tcl), no derates: the simulation it is compared with is the
# nominal circuit, and the derates are a sign-off margin on top of the model, not part of it.
#
# path: the worst setup path (the slowest input-to-output path) that an input edge can make the circuit
#   take, with the input vector that sensitizes it. Paths are taken in order of slack; a path no vector
#   sensitizes (a false path) is skipped and counted. A vector sensitizes a path when, with every other
#   input held and the launch input making the path's first edge, every pin of the path makes the edge
#   STA gives it and every cell on the path depends on its on-path input once the side inputs have their
#   final values (so the last change at the output is the on-path input's). Of those vectors, one
#   whose side inputs of the path's cells do not change at all is taken first (robust), the lowest
#   such input word. All vectors of the other inputs are tried at once, one bit a vector (Tcl
#   integers of 2^(inputs-1) bits), the cells evaluated from their Liberty functions.
#   Writes: "path START END", "delay NS" (the endpoint's arrival), one "point PIN EDGE ARRIVAL KIND
#   CELL" a pin (KIND: in, the input port with the driving cell's delay; cell, an arc through CELL;
#   net, a wire; out, the output port), "launch PORT EDGE", "hold PORT VALUE" for every other input,
#   "sensitized robust|nonrobust", "false_paths N". With RESIM_SDF also the corner's delays of every
#   cell instance as SDF for Icarus (sdf_for_icarus).
# power: read_vcd of the vector set, then report_power: "power INTERNAL SWITCHING LEAKAGE TOTAL" (W)
#   and "activity" lines of report_activity_annotation.
source [file join [file dirname [info script]] sta_checks.tcl]
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_spef $::env(STA_SPEF)
block_sdc
set out [open $::env(RESIM_OUT) w]

if {$::env(RESIM_MODE) eq "power"} {
    read_vcd -scope $::env(RESIM_SCOPE) $::env(RESIM_VCD)
    puts $out "activity [string map {\n " | "} [string trim [report_text report_activity_annotation]]]"
    set t [report_text report_power -digits 6]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $t -> pi ps pl pt]} { error "no Total line in report_power:\n$t" }
    puts $out "power $pi $ps $pl $pt"
    close $out
    exit 0
}

# ---- the design as a list of cells: {instance libcell {pin net}... {output function}...}
set inputs [lsort -dictionary [lmap p [all_inputs] { get_full_name $p }]]
set insts {}
foreach inst [get_cells *] {
    set ins {}; set outs {}
    foreach pin [get_pins -of_objects $inst] {
        set net [get_nets -quiet -of_objects $pin]
        set n [expr {$net eq "" ? "" : [get_full_name $net]}]
        set name [get_property $pin lib_pin_name]
        # an input tied to a constant (1'b0 in the netlist, a tie cell) holds it in every vector
        set cv [sta::pin_sim_logic_value $pin]
        if {[get_property $pin direction] eq "input"} { lappend ins $name [expr {$cv in {0 1} ? "=$cv" : $n}] } else {
            set f [[get_lib_pins [get_property $inst ref_name]/$name] function]
            if {$n ne ""} { lappend outs $name [list $n $f] }
        }
    }
    lappend insts [list [get_full_name $inst] $ins $outs]
}

# a Liberty function as OpenSTA prints it (! * + ^, parentheses, 0 1) -> a Tcl expression on the
# bit vectors $x(PIN), all ones $M
proc fn_tokens {s} { regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[!*+^&|()01']} $s }
proc fn_expr {s} {
    if {[info exists ::fn_cache($s)]} { return $::fn_cache($s) }
    set ::tok [fn_tokens $s]; set ::at 0
    set e [fn_or]
    if {$::at < [llength $::tok]} { error "function '$s': [lrange $::tok $::at end] left over" }
    return [set ::fn_cache($s) $e]
}
proc fn_peek {} { lindex $::tok $::at }
proc fn_or {} {
    set e [fn_xor]
    while {[fn_peek] in {+ |}} { incr ::at; set e "($e | [fn_xor])" }
    return $e
}
proc fn_xor {} {
    set e [fn_and]
    while {[fn_peek] eq "^"} { incr ::at; set e "($e ^ [fn_and])" }
    return $e
}
proc fn_and {} {
    set e [fn_not]
    # a space between two operands is an AND too (Liberty); OpenSTA prints *
    while {[fn_peek] in {* &} || [regexp {^[A-Za-z_(!01]} [fn_peek]]} {
        if {[fn_peek] in {* &}} { incr ::at }
        set e "($e & [fn_not])"
    }
    return $e
}
proc fn_not {} {
    set t [fn_peek]; incr ::at
    switch -- $t {
        ! { set e "(\$M ^ [fn_not])" }
        ( { set e [fn_or]; if {[fn_peek] ne ")"} { error "unbalanced ( in a function" }; incr ::at }
        0 { set e 0 }
        1 { set e {$M} }
        default { set e "\$x($t)" }
    }
    while {[fn_peek] eq "'"} { incr ::at; set e "(\$M ^ $e)" }
    return $e
}
# evaluate the cell output function f (a Tcl expression) with the pins' vectors in dict pv
proc fn_eval {f pv M} { dict for {p v} $pv { set x($p) $v }; expr $f }

# every net's vector, the inputs given (dict net -> vector); cells in any order, evaluated when ready
proc evaluate {vals M} {
    set left $::insts
    while {[llength $left]} {
        set next {}
        foreach c $left {
            lassign $c inst ins outs
            set pv {}; set ready 1
            foreach {p n} $ins {
                if {$n eq "=0" || $n eq "=1"} { dict set pv $p [expr {$n eq "=1" ? $M : 0}]; continue }
                if {$n eq "" || ![dict exists $vals $n]} { set ready 0; break }
                dict set pv $p [dict get $vals $n]
            }
            if {!$ready} { lappend next $c; continue }
            foreach {p nf} $outs { dict set vals [lindex $nf 0] [fn_eval [fn_expr [lindex $nf 1]] $pv $M] }
        }
        if {[llength $next] == [llength $left]} { error "cells whose inputs never resolve: [lmap c $next {lindex $c 0}]" }
        set left $next
    }
    return $vals
}
# a net's vector (or a constant's)
proc value {vals n M} {
    switch -- $n { =0 { return 0 } =1 { return $M } default { return [dict get $vals $n] } }
}
proc cell_of {inst} { foreach c $::insts { if {[lindex $c 0] eq $inst} { return $c } }; error "no cell $inst" }

# index of the lowest set bit of a (non-zero) vector
proc low_bit {v} {
    set i 0
    while {($v & 0xffffffffffffffff) == 0} { set v [expr {$v >> 64}]; incr i 64 }
    while {($v & 1) == 0} { set v [expr {$v >> 1}]; incr i }
    return $i
}

# one candidate path: {pin edge arrival}...; returns {robust|nonrobust vector} or {}
proc sensitize {points} {
    global inputs
    lassign [lindex $points 0] launch ledge
    set others [lmap p $inputs { if {$p eq $launch} continue; set p }]
    set k [llength $others]
    if {$k > 20} { error "[llength $inputs] inputs: too many to try every vector of the others" }
    set nb [expr {1 << $k}]
    set M [expr {(1 << $nb) - 1}]
    # input i of the others: bit c of its vector is bit i of c
    set base {}
    set i 0
    foreach p $others {
        set w [expr {1 << $i}]
        set block [expr {((1 << $w) - 1) << $w}]
        set rep [expr {$M / ((1 << (2 * $w)) - 1)}]
        dict set base $p [expr {$block * $rep}]
        incr i
    }
    set v0 [expr {$ledge eq "^" ? 0 : 1}]
    set before [evaluate [dict merge $base [dict create $launch [expr {$v0 ? $M : 0}]]] $M]
    set after  [evaluate [dict merge $base [dict create $launch [expr {$v0 ? 0 : $M}]]] $M]
    set ok $M; set steady $M
    foreach pt $points {
        lassign $pt pin edge
        set n [net_of $pin]
        set b [dict get $before $n]; set a [dict get $after $n]
        set ok [expr {$ok & ($edge eq "^" ? (($M ^ $b) & $a) : ($b & ($M ^ $a)))}]
    }
    # every cell arc of the path: the output depends on the on-path input at the side inputs' final values
    foreach {i o} [cell_arcs $points] {
        lassign [split $i /] inst ip; set op [lindex [split $o /] 1]
        lassign [cell_of $inst] - ins outs
        set f [fn_expr [lindex [dict get $outs $op] 1]]
        set pv {}
        foreach {p n} $ins { dict set pv $p [value $after $n $M] }
        set d [expr {[fn_eval $f [dict replace $pv $ip 0] $M] ^ [fn_eval $f [dict replace $pv $ip $M] $M]}]
        set ok [expr {$ok & $d}]
        foreach {p n} $ins {
            if {$p ne $ip} { set steady [expr {$steady & ($M ^ ([value $before $n $M] ^ [value $after $n $M]))}] }
        }
    }
    if {$ok == 0} { return {} }
    set kind nonrobust
    if {($ok & $steady) != 0} { set ok [expr {$ok & $steady}]; set kind robust }
    set c [low_bit $ok]
    set vec [dict create $launch $v0]
    set i 0
    foreach p $others { dict set vec $p [expr {($c >> $i) & 1}]; incr i }
    return [list $kind $vec]
}
# the net of a pin or port name
proc net_of {name} {
    set p [get_pins -quiet $name]
    if {$p eq ""} { return $name }
    return [get_full_name [get_nets -of_objects $p]]
}
# the cell arcs of a path: {in_pin out_pin}... (consecutive pins of one instance)
proc cell_arcs {points} {
    set r {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set pa [lindex $a 0]; set pb [lindex $b 0]
        if {[string first / $pa] > 0 && [file dirname $pa] eq [file dirname $pb]} { lappend r $pa $pb }
    }
    return $r
}

set false 0; set found ""
foreach pe [find_timing_paths -path_delay max -group_path_count 100 -endpoint_path_count 20 -unique_paths_to_endpoint] {
    set points [lmap pt [get_property $pe points] {
        list [get_full_name [$pt pin]] [$pt edge] [get_property $pt arrival]
    }]
    set s [sensitize $points]
    if {$s ne ""} { set found [list $points $s]; break }
    incr false
}
if {$found eq ""} { puts $out "none: no path of the design is sensitized by an input vector ($false tried)"; close $out; exit 1 }
lassign $found points s
lassign $s kind vec
set arcs [cell_arcs $points]
puts $out "path [lindex $points 0 0] [lindex $points end 0]"
puts $out "delay [lindex $points end 2]"
set k 0
foreach pt $points {
    lassign $pt pin edge at
    set what [expr {$k == 0 ? "in" : ($k == [llength $points] - 1 ? "out" : "net")}]
    set cell -
    set i [lsearch -exact $arcs $pin]
    if {$i >= 0 && $i % 2 == 1} {
        set what cell; set cell [get_property [get_cells [file dirname $pin]] ref_name]
    }
    puts $out "point $pin $edge $at $what $cell"
    incr k
}
lassign [lindex $points 0] launch ledge
puts $out "launch $launch $ledge"
foreach p $inputs { if {$p ne $launch} { puts $out "hold $p [dict get $vec $p]" } }
puts $out "sensitized $kind"
puts $out "false_paths $false"
close $out

# the delays of every cell instance at this corner, for the simulation that gives the activity: OpenSTA's
# SDF (the SPEF's loads and slews in each arc's delay) with what Icarus cannot take left out. Icarus
# picks the typical of a (min:typ:max) triple: -include_typ writes one (OpenSTA leaves it empty
# otherwise). The header's VOLTAGE, PROCESS and TEMPERATURE (optional in SDF) go: their triples have
# no typical. The top cell's INTERCONNECT entries go: Icarus puts no delay on a net into the kit's
# models ("could not find intermodpath"); they hold the wires' delays (under 1 ps here) and, on the
# input ports, the driving cell's, the same cell on every input.
proc sdf_for_icarus {in out} {
    set fh [open $in]; set t [read $fh]; close $fh
    set o [open $out w]
    set depth 0; set start -1
    for {set i 0} {$i < [string length $t]} {incr i} {
        set ch [string index $t $i]
        if {$ch eq "("} {
            incr depth
            if {$depth == 2} { set start $i }
            if {$depth == 1} { puts $o [string range $t $i [expr {[string first \n $t $i] - 1}]] }
        } elseif {$ch eq ")"} {
            if {$depth == 2} {
                set g [string range $t $start $i]
                if {![regexp {^\((VOLTAGE|PROCESS|TEMPERATURE)\M} $g] && ![regexp {\(INSTANCE\s*\)} $g]} { puts $o " $g" }
            }
            incr depth -1
        }
    }
    puts $o ")"
    close $o
}
if {[info exists ::env(RESIM_SDF)]} {
    write_sdf -divider / -digits 4 -include_typ -no_timestamp $::env(RESIM_SDF).sta
    sdf_for_icarus $::env(RESIM_SDF).sta $::env(RESIM_SDF)
}
