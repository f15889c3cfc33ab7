# resim.tcl: re-simulate one arc of each cell on a fresh bench and compare with a Liberty file.
#
#   tclsh char/resim.tcl LIB CORNER [CELL ...]
#     For each cell (default: every cell of cells/): the first timing group of its first output in LIB,
#     its cell_rise at one point inside the table (a quarter of the way between the 3rd and 4th input
#     transition index and between the 3rd and 4th load index of LIB's own table), interpolated
#     bilinearly as STA does, against a new ngspice run of that arc at that point.
#     Prints a line per cell and one final line "PASS resim ..." or "FAIL resim ..."; exit 1 on FAIL.
#     A cell passes when |table / simulated - 1| <= gate resim_tolerance_pct of verify/limits.txt: the
#     simulation is the reference, so a table k times what the bench measures is off by k - 1 either way.
#   tclsh char/resim.tcl --one LIB CORNER CELL
#     Measures one cell, no verdict: prints one line, "RESULT " and a Tcl list
#     {cell rel when pdir slew_ns load_pF table_ns sim_ns pin_slew_ns runs} (or {cell ERROR msg}).
#   RESIM_WORK (optional): the folder for the benches (default build/char/resim), <lib>/<cell> under it.
#   A measurement is kept in <work>/cache/, named by the md5 of everything it depends on (the netlist's
#   text, the corner, the arc, its side inputs, the point, the other outputs' loads, the driver): a
#   second Liberty asking for the same arc at the same point (check_damage.tcl's copies, whose table
#   values differ but not their indices) takes it instead of simulating the same bench again.
#
# The bench is separate from char.tcl: one copy of the cell in its own deck, batch ngspice with .meas,
# the side inputs set from the group's `when`, the pin driven as the Liberty header states (ideal ramp
# behind the source resistance of common.tcl), its ramp re-run until the pin's 20-80 % transition is the
# point's within 1 %. A dynamic cell's group is its clock rising, from precharge; that group (no when)
# is the pointwise maximum over the data states, so the bench runs the state whose own measured
# cell_rise (char/data, the measurements the Liberty is written from), interpolated at the point, is
# the largest. Cells run in parallel, one tclsh + ngspice each.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $CHAR_DIR libfmt.tcl]
source [file join $CHAR_DIR libtext.tcl]
source [file join $TOP verify limits.tcl]
source [file join $TOP verify models.tcl]
# the tolerance, a fraction (limits.txt holds percent)
set TOL [expr {[limit gate resim_tolerance_pct] / 100.0}]
# where inside the table: this fraction of the way from the 3rd to the 4th index, both axes
set FRAC 0.25
if {[lindex $argv 0] eq "--frac"} { set FRAC [lindex $argv 1]; set argv [lrange $argv 2 end] }

# the md5 of a text, in hex (tcllib's md5)
package require md5
proc md5hex {t} { string tolower [md5::md5 -hex -- $t] }

# A dynamic cell's clock arc rel -> out: the data state (dict pin -> bit) whose measured cell_rise (output
# rising), interpolated at (slew ns, load pF), is the largest; and the number of states measured
proc worst_state {cell corner rel out slew load} {
    global CHAR_DIR NLOADS
    set f [data_file [file join $CHAR_DIR data $cell] $corner]
    set D [read_data $f]
    set slews [dict get [dict get $D head] slews]
    set loads [dict get [data_indices $D] $out]
    set sides [dict create]
    foreach a [dict get $D arcs] {
        if {[dict get $a pin] eq $rel && [dict get $a out] eq $out && [dict get $a outdir_r] eq "rise"} {
            dict set sides [dict get $a arc] [dict get $a side]
        }
    }
    if {![dict size $sides]} { error "$cell: no $rel -> $out rising arc in [file tail $f]" }
    set P [dict get $D points]
    set best ""; set worst -1
    dict for {nm side} $sides {
        set t [lmap s $slews { set row {}; for {set j 0} {$j < [llength $loads]} {incr j} { lappend row [dict get $P $nm,r,$s,$j delay] }; set row }]
        set d [interp2 $slews $loads $t $slew $load]
        if {$d > $worst} { set worst $d; set best $side }
    }
    return [list $best [dict size $sides]]
}

proc one {lib corner cell} {
    global CORNERS TOP RS_OHM TH_LO TH_MID TH_HI env FRAC
    array set C $CORNERS($corner)
    set vdd $C(vdd)
    set text [readfile $lib]
    set cr [lib_cell $text $cell]
    set meta [read_meta [file join $TOP cells $cell $cell.meta]]
    set inputs [dict get $meta inputs]; set outputs [dict get $meta outputs]
    set out [lindex $outputs 0]
    set pin {}
    foreach pg [lib_groups $text $cr pin] { if {[lindex $pg 2] eq $out} { set pin [lrange $pg 0 1] } }
    if {$pin eq ""} { error "no pin $out in $cell" }
    set g [lrange [lindex [lib_groups $text $pin timing] 0] 0 1]
    set rel [lib_attr $text $g related_pin]
    set when [lib_attr $text $g when]
    set sense [lib_attr $text $g timing_sense]
    set tab [lib_table $text $g cell_rise]
    set s1 [dict get $tab index_1]; set l1 [dict get $tab index_2]
    set slew [expr {[lindex $s1 2] + $FRAC * ([lindex $s1 3] - [lindex $s1 2])}]
    set load [expr {[lindex $l1 2] + $FRAC * ([lindex $l1 3] - [lindex $l1 2])}]
    # the cell's other outputs: at a table's load column every output carries that column of its own
    # index (the Liberty header), so here the same place between its 3rd and 4th load
    set oload [dict create]
    foreach p $outputs {
        if {$p eq $out} continue
        set op {}
        foreach pg [lib_groups $text $cr pin] { if {[lindex $pg 2] eq $p} { set op [lrange $pg 0 1] } }
        set og [lrange [lindex [lib_groups $text $op timing] 0] 0 1]
        set ol [dict get [lib_table $text $og cell_rise] index_2]
        dict set oload $p [expr {[lindex $ol 2] + $FRAC * ([lindex $ol 3] - [lindex $ol 2])}]
    }
    set expect [interp2 $s1 $l1 [dict get $tab values] $slew $load]
    # side inputs from the condition
    set side [dict create]
    foreach term [split $when &] {
        set term [string trim $term]
        if {$term eq ""} continue
        if {[string index $term 0] eq "!"} { dict set side [string range $term 1 end] 0 } else { dict set side $term 1 }
    }
    if {$when eq "" && [is_dynamic $meta]} {
        # a dynamic cell's single group: the state worst at this point in the measurements
        lassign [worst_state $cell $corner $rel $out $slew $load] side n
        set when "(worst of $n: [when_text [dict keys $side] $side])"
    } elseif {$when eq ""} {
        # no condition: the arc has a single sensitizing side-input state; take it from the function
        set st [lmap a [cell_arcs $meta] { if {[dict get $a pin] ne $rel || [dict get $a out] ne $out} continue; dict get $a side }]
        if {[llength $st] != 1} { error "$cell: $rel -> $out has no when and [llength $st] sensitizing states" }
        set side [lindex $st 0]
        set when "([when_text [dict keys $side] $side])"
    }
    switch $sense { positive_unate { set pdir rise } negative_unate { set pdir fall } default { error "$cell: group sense $sense" } }
    # a dynamic cell: the group must be a rising-clock arc in a data state of the cell's convention. The
    # bench then starts in precharge (clock 0: every dynamic node pulled to VDD, a unique operating
    # point) with the data inputs already at the when state (they change only in precharge), and the
    # clock rising evaluates
    if {[is_dynamic $meta]} {
        if {$rel ne [dict get $meta clock] || $pdir ne "rise"} { error "$cell: first group is $rel $pdir, not the clock rising" }
        foreach p $inputs { if {$p ne $rel && ![dict exists $side $p]} { error "$cell: when $when does not set $p" } }
        if {![state_valid $meta $side]} { error "$cell: when $when breaks the cell's convention" }
    }
    set netlist [file join $TOP build cells $cell $cell.rc.spice]
    set ports [netlist_ports $netlist $cell]
    set work [file join $TOP build char resim]
    if {[info exists env(RESIM_WORK)]} { set work [file normalize $env(RESIM_WORK)] }
    set dir [file join $work [file rootname [file tail $lib]] $cell]
    file mkdir $dir
    write_spiceinit $dir
    set key [md5hex [list [readfile $netlist] $C(lib) $vdd $C(temp) $rel $pdir $side $slew $load $oload $RS_OHM $TH_LO $TH_MID $TH_HI]]
    set cache [file join $work cache $cell.$key.txt]
    if {[file exists $cache]} {
        lassign [readfile $cache] dly m run
        return [list $cell $rel $when $pdir $slew $load $expect [expr {$dly * 1e9}] [expr {$m * 1e9}] $run]
    }
    set target [expr {$slew * 1e-9}]
    set T [expr {$target / 0.6}]
    set v0 [expr {$pdir eq "rise" ? 0 : $vdd}]; set v1 [expr {$vdd - $v0}]
    set t1 100e-12
    set tstop [expr {$t1 + 2.5 * $target + 10 * $expect * 1e-9 + 2e-9}]
    for {set run 1} {$run <= 8} {incr run} {
        set d {}
        lappend d "* resim $cell $corner: $rel $pdir, when $when, slew $slew ns, load $load pF" \
            [model_line $C(lib)] \
            ".include [file normalize $netlist]" ".temp $C(temp)" ".option scale=1" "VP vp 0 $vdd"
        set conn {}
        foreach port $ports {
            set hit ""
            foreach p $inputs { if {[string equal -nocase $p $port]} { set hit in_$p } }
            if {[string equal -nocase $out $port]} { set hit out }
            foreach p $outputs { if {$hit eq "" && [string equal -nocase $p $port]} { set hit o_$p } }
            switch -nocase -- $port { VPWR - VPB { set hit vp } VGND - VNB { set hit 0 } }
            lappend conn $hit
        }
        foreach p $inputs {
            if {$p eq $rel} {
                lappend d "VS_$p src_$p 0 PWL(0 $v0 $t1 $v0 [expr {$t1 + $T}] $v1)"
            } else {
                lappend d "VS_$p src_$p 0 DC [expr {[dict get $side $p] ? $vdd : 0}]"
            }
            lappend d "RS_$p src_$p in_$p $RS_OHM"
        }
        lappend d "X1 $conn $cell" "CL out 0 ${load}p"
        foreach p $outputs { if {$p ne $out} { lappend d "CL_$p o_$p 0 [dict get $oload $p]p" } }
        set lo [expr {$TH_LO * $vdd}]; set mid [expr {$TH_MID * $vdd}]; set hi [expr {$TH_HI * $vdd}]
        set a [expr {$pdir eq "rise" ? $lo : $hi}]; set b [expr {$pdir eq "rise" ? $hi : $lo}]
        lappend d ".tran 1p $tstop 0 [expr {min(20e-12, max(2e-12, $target / 5))}]" \
            ".meas tran pslew trig v(in_$rel) val=$a $pdir=1 targ v(in_$rel) val=$b $pdir=1" \
            ".meas tran dly trig v(in_$rel) val=$mid $pdir=1 targ v(out) val=$mid rise=1" ".end"
        writefile [file join $dir resim.spice] [join $d \n]\n
        set here [pwd]; cd $dir
        catch {exec [file join $TOP verify limit] 600 ngspice -b resim.spice > resim.log 2>@1}
        cd $here
        set log [readfile [file join $dir resim.log]]
        if {![regexp -line {^pslew\s*=\s*(\S+)} $log -> m] || ![regexp -line {^dly\s*=\s*(\S+)} $log -> dly]} {
            return [list $cell ERROR "no measurement (see [file join $dir resim.log])"]
        }
        if {abs($m / $target - 1) <= 0.01} break
        set T [expr {$T * $target / $m}]
    }
    file mkdir [file dirname $cache]
    writefile $cache "$dly $m $run\n"
    return [list $cell $rel $when $pdir $slew $load $expect [expr {$dly * 1e9}] [expr {$m * 1e9}] $run]
}

if {[lindex $argv 0] eq "--one"} {
    lassign $argv - lib corner cell
    if {[catch {one $lib $corner $cell} r]} { set r [list $cell ERROR [lindex [split $r \n] 0]] }
    puts "RESULT $r"
    exit 0
}

lassign $argv lib corner
set cells [lrange $argv 2 end]
if {$lib eq "" || ![info exists CORNERS($corner)]} { puts stderr "usage: resim.tcl LIB CORNER \[CELL ...\]"; exit 2 }
if {![llength $cells]} { set cells [liberty_cells] }
set lib [file normalize $lib]
# one process per cell, in parallel
set pipes {}
foreach cell $cells { lappend pipes [open "|tclsh [info script] --frac $FRAC --one $lib $corner $cell" r] }
set fails 0; set worst 0
foreach p $pipes cell $cells {
    set res [string trim [read $p]]; catch {close $p}
    if {![regexp {RESULT (.*)$} $res -> r]} { puts "  $cell: no result"; incr fails; continue }
    if {[lindex $r 1] eq "ERROR"} { puts "  $cell: [lrange $r 2 end]"; incr fails; continue }
    lassign $r - rel when pdir slew load expect sim pslew runs
    # the verdict: the table's error relative to what the bench measures
    set err [expr {$expect / $sim - 1}]
    set worst [expr {max($worst, abs($err))}]
    set ok [expr {abs($err) <= $TOL}]
    if {!$ok} { incr fails }
    puts [format "  %-22s %s %-4s when %-8s slew %.4f ns load %.5f pF: table %.4f ns, sim %.4f ns, table %+.2f %% off sim %s" \
        $cell $rel $pdir $when $slew $load $expect $sim [expr {$err * 100}] [expr {$ok ? "ok" : "OFF"}]]
}
set name [file tail $lib]
if {$fails} {
    puts [format "FAIL resim %s: %d of %d cells' tables off the simulation by more than %g %% (worst %.2f %%)" \
        $name $fails [llength $cells] [expr {$TOL * 100}] [expr {$worst * 100}]]
    exit 1
}
puts [format "PASS resim %s: %d cells, one cell_rise arc each, table within %g %% of the simulation (worst %.2f %%)" \
    $name [llength $cells] [expr {$TOL * 100}] [expr {$worst * 100}]]
