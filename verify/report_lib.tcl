# report_lib.tcl: the figures of each cell's report (verify/sim.tcl, the cell check and the lab graders'
# bench: kit inv_2 drivers, 5 fF) against the Liberty at the report's own conditions (run with tclsh).
#
#   tclsh verify/report_lib.tcl [-build DIR] [-corners LIST] [CELL ...]   (default: every cell of cells/)
#     -build DIR     the cell reports under DIR/<cell>/ (default build/cells; the gate cases use a copy)
#     -corners LIST  tt, ss or both (default)
#     -swing 0       leave out the swing re-simulation (a gate case of another figure runs only its own)
#
# For each cell and each corner of its report (tt, ss; Liberty lib/delab130__<corner>.lib):
#   worst delay   the report's worst arc (input, output edge, the input state it starts from, the
#                 input's 20-80 % transition at the pin, 5 fF) looked up in the Liberty: the timing
#                 group of that output and input whose `when` holds in the starting state, cell_rise
#                 or cell_fall, bilinear at (transition, load): within 10 %
#   arc energy    the same arc's energy over its step, static power removed (worst_energy_fj) against
#                 the Liberty's energy of the same input edge: for every output that switches in it
#                 (from the function), its group's rise_power / fall_power at that point + 1/2 C_load
#                 VDD^2 (the part the Liberty leaves to STA): within 15 % above 2 fJ, 0.3 fJ below
#   leakage       the average static power over the input states against cell_leakage_power: within
#                 5 % (1 pW below 20 pW)
#   swing         the lowest settled high and highest settled low, each re-simulated directly: the edge
#                 the report found it after (min_high_at, max_low_at), ideal sources at the pins, the
#                 level one step after the edge (step_ns): within 5 % (20 mV near 0); one ngspice run a
#                 corner holds every cell
# A clocked cell (kind dynamic): its worst clock -> output delay at the clock's transition, against the
# output's clock group (the Liberty's maximum over the data states).
# A figure outside its tolerance that tests/unmet.txt lists (id report:<cell>:<corner>:<figure>, its
# measured ratio in the "measured" column as xN.NNN) is printed "unmet (listed)" and does not fail the
# run, as long as the ratio it gives now is that ratio within 0.02; a listed figure that is now within
# its tolerance, or whose ratio moved, fails (the list must say what is true).
# Prints one line per cell and corner; the last line "report_lib: ..."; exit 1 when a figure is outside.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top char libtext.tcl]
source [file join $top verify models.tcl]
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the figures tests/unmet.txt lists as not met: id -> ratio
set UNMET [dict create]
foreach l [split [readfile [file join $top tests unmet.txt]] \n] {
    if {[regexp {^\s*(report:\S+)\s*\|[^|]*\|[^|]*\|[^|]*x([0-9.]+)} $l -> id r]} { dict set UNMET $id $r }
}
set USED [dict create]; set nunmet 0
# the verdict of a figure, given whether it is within: ok, OFF, or "unmet (listed)" (see above)
proc judge {id within ratio} {
    global UNMET USED
    if {![dict exists $UNMET $id]} { return [expr {$within ? "ok" : "OFF"}] }
    dict set USED $id 1
    if {$within} { return "OFF (listed in tests/unmet.txt as $id but within: remove the row)" }
    if {abs($ratio - [dict get $UNMET $id]) > 0.02} { return "OFF (tests/unmet.txt $id says x[dict get $UNMET $id], now x[format %.3f $ratio])" }
    incr ::nunmet
    return "unmet (listed)"
}
set TOL_T 0.10; set TOL_E 0.15; set E_FLOOR 0.3; set TOL_L 0.05; set L_FLOOR 1.0
array set LIBNAME {tt delab130__tt_025C_1v80 ss delab130__ss_100C_1v60}
proc kv {f} {
    set d [dict create]
    foreach l [split [readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k [string trim $v] } }
    return $d
}
# does a Liberty `when` hold for the values in dict st (pin -> 0/1)?
proc holds {when st} {
    if {$when eq ""} { return 1 }
    set e [string map {& && | || ^ ^} $when]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $st &]}]
    return [expr [subst $e]]
}
# the outputs of the cell's function (dict output -> 0/1) in state st
proc outputs_in {func st} {
    set res [dict create]
    foreach {o e} $func {
        set ee [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {[dict get $st \1]}]
        dict set res $o [expr "([subst $ee]) & 1"]
    }
    return $res
}
# bilinear interpolation (linear extrapolation outside) of table t at (x, y)
proc seg {idx v} {
    set n [llength $idx]
    set i 0
    while {$i < $n - 2 && $v > [lindex $idx [expr {$i + 1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($v - $a) / ($b - $a)}]]
}
proc lookup {t x y} {
    set i1 [dict get $t index_1]; set i2 [dict get $t index_2]; set v [dict get $t values]
    lassign [seg $i1 $x] i fx; lassign [seg $i2 $y] j fy
    set q {}
    foreach di {0 1} { foreach dj {0 1} { lappend q [lindex $v [expr {$i + $di}] [expr {$j + $dj}]] } }
    lassign $q v00 v01 v10 v11
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}
# the group KIND (timing | internal_power) of output OUT from input IN whose when holds in state st
proc group_for {text cell out in kind st} {
    set cr [lib_cell $text $cell]
    foreach pg [lib_groups $text $cr pin] {
        if {[lindex $pg 2] ne $out} continue
        foreach g [lib_groups $text [lrange $pg 0 1] $kind] {
            set r [lrange $g 0 1]
            if {[lib_attr $text $r related_pin] ne $in} continue
            if {[holds [lib_attr $text $r when] $st]} { return $r }
        }
    }
    return ""
}
proc ratio_line {what got want tol floor unit} {
    set d [expr {$got - $want}]
    set ok [expr {abs($d) <= ($want != 0 ? abs($want) * $tol : 0) || abs($d) <= $floor}]
    set r [expr {$want != 0 ? $got / $want : 0}]
    return [list $ok [format "%s %.4g/%.4g %s (x%.3f)" $what $got $want $unit $r] $r]
}

set BUILD [file join $top build cells]; set CORNERS_RUN {tt ss}; set SWING 1
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -build { set BUILD [file normalize [lindex $argv 1]] } -corners { set CORNERS_RUN [lindex $argv 1] }
        -swing { set SWING [lindex $argv 1] }
    }
    set argv [lrange $argv 2 end]
}
set cells [expr {[llength $argv] ? $argv : [lmap d [lsort [glob -dir [file join $top cells] delab130__*]] {file tail $d}]}]
set nbad 0; set n 0
foreach cell $cells {
    set meta [readfile [file join $top cells $cell $cell.meta]]
    set dynamic [regexp -line {^kind\s+dynamic} $meta]
    foreach corner $CORNERS_RUN {
        set lib [file join $top lib $LIBNAME($corner).lib]
        set text [readfile $lib]
        set f [file join $BUILD $cell [expr {$dynamic ? "dyn_$corner.txt" : "sim_$corner.txt"}]]
        if {![file readable $f]} { puts "$cell $corner: no report figures ($f)"; incr nbad; continue }
        set R [kv $f]
        set vdd [dict get $R vdd]; set load [expr {[dict get $R load_ff] * 1e-3}]
        lassign [lindex [dict get $R worst_arc] 0] arc edge
        lassign [split [string map {-> " "} $arc]] in out
        set table [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
        set out_line {}; set ok 1
        if {$dynamic} {
            set slew [expr {[dict get $R clk_slew_ps] * 1e-3}]
            set st [dict create]
        } else {
            set slew [expr {[dict get $R worst_slew_ps] * 1e-3}]
            set st [dict create]
            foreach kvp [lindex [dict get $R worst_from] 0] { lassign [split $kvp =] p v; dict set st $p $v }
        }
        set g [group_for $text $cell $out $in timing $st]
        if {$g eq ""} { lappend out_line "no timing group $in->$out for [dict get $R worst_from]"; set ok 0 } else {
            set want [expr {[lookup [lib_table $text $g $table] $slew $load] * 1e3}]
            lassign [ratio_line "delay $in->$out $edge" [dict get $R worst_delay_ps] $want $TOL_T 0 ps] k l r
            set v [judge report:$cell:$corner:delay $k $r]
            lappend out_line "$l[expr {$v eq "ok" ? "" : " $v"}]"; set ok [expr {$ok && ($v eq "ok" || $v eq "unmet (listed)")}]
        }
        if {!$dynamic} {
            # every output the edge switches: its internal energy (pJ, i.e. fJ x 1e-3) plus the half
            # of C V^2 the Liberty leaves to STA
            set func [dict get [regsub -all -line {#.*$} $meta {}] function]
            set after $st; dict set after $in [expr {1 - [dict get $st $in]}]
            set o0 [outputs_in $func $st]; set o1 [outputs_in $func $after]
            set want 0.0; set sw {}
            dict for {o v1} $o1 {
                if {$v1 == [dict get $o0 $o]} continue
                set pg [group_for $text $cell $o $in internal_power $st]
                if {$pg eq ""} { lappend out_line "no internal_power group $in->$o"; set ok 0; continue }
                set ptab [expr {$v1 ? "rise_power" : "fall_power"}]
                set want [expr {$want + [lookup [lib_table $text $pg $ptab] $slew $load] * 1e3 + 0.5 * $load * 1e3 * $vdd * $vdd}]
                lappend sw $o
            }
            lassign [ratio_line "energy ([join $sw +])" [dict get $R worst_energy_fj] $want $TOL_E $E_FLOOR fJ] k l r
            set v [judge report:$cell:$corner:energy $k $r]
            lappend out_line "$l[expr {$v eq "ok" ? "" : " $v"}]"; set ok [expr {$ok && ($v eq "ok" || $v eq "unmet (listed)")}]
            set cr [lib_cell $text $cell]
            set lk [expr {[lib_attr $text $cr cell_leakage_power] * 1e3}]
            lassign [ratio_line "leakage" [dict get $R leakage_pw] $lk $TOL_L $L_FLOOR pW] k l r
            if {$lk < 20} { lassign [ratio_line "leakage" [dict get $R leakage_pw] $lk 0 $L_FLOOR pW] k l r }
            set v [judge report:$cell:$corner:leakage $k $r]
            lappend out_line "$l[expr {$v eq "ok" ? "" : " $v"}]"; set ok [expr {$ok && ($v eq "ok" || $v eq "unmet (listed)")}]
        }
        incr n
        if {!$ok} { incr nbad }
        puts [format "%-22s %s  %s  %s" [string map {delab130__ {}} $cell] $corner [join $out_line ", "] [expr {$ok ? "ok" : "OFF"}]]
    }
}
# --- swing: one deck a corner, every static cell twice (its min_high edge, its max_low edge) ---
set TOL_S 0.05; set S_FLOOR 0.02
proc ports_of {netlist cell} {
    foreach l [split [readfile $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $l -> ps]} { return $ps }
    }
    error "no .subckt $cell in $netlist"
}
foreach corner [expr {$SWING ? $CORNERS_RUN : {}}] {
    set deck {}; set meas {}; set inc {}; set vdd ""; set temp ""; set T ""
    foreach cell $cells {
        set f [file join $BUILD $cell sim_$corner.txt]
        if {![file readable $f]} continue
        set R [kv $f]
        if {![dict exists $R min_high_at]} continue
        set vdd [dict get $R vdd]; set temp [dict get $R temp]; set T [expr {[dict get $R step_ns] * 1e-9}]
        set nl [file join $BUILD $cell $cell.rc.spice]
        lappend inc ".include $nl"
        set ins [dict get [regsub -all -line {#.*$} [readfile [file join $top cells $cell $cell.meta]] {}] inputs]
        foreach kind {min_high max_low} {
            set at [lindex [dict get $R ${kind}_at] 0]
            if {$at eq ""} continue
            lassign $at o prev cur
            set id [llength $meas]
            set conn {}
            foreach p [ports_of $nl $cell] {
                switch -nocase -- $p { VPWR - VPB { lappend conn vp } VGND - VNB { lappend conn 0 } default {
                    if {[lsearch -exact -nocase $ins $p] >= 0} { lappend conn i${id}_$p } else { lappend conn o${id}_$p } } }
            }
            lappend deck "X$id $conn $cell"
            foreach kvp $prev kvc $cur {
                lassign [split $kvp =] p a; lassign [split $kvc =] - b
                lappend deck "V${id}_$p i${id}_$p 0 PWL(0 [expr {$a * $vdd}] 100p [expr {$a * $vdd}] 150p [expr {$b * $vdd}])"
            }
            foreach q [ports_of $nl $cell] { if {[string match o${id}_* [lindex $conn [lsearch -exact [ports_of $nl $cell] $q]]]} { lappend deck "CL$id$q o${id}_$q 0 5f" } }
            lappend meas [list $id $cell $kind $o [dict get $R $kind]]
        }
    }
    if {![llength $meas]} continue
    set dir [file join [file dirname $BUILD] report_lib_[file tail $BUILD]]; file mkdir $dir
    set sp [readfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
    set fh [open [file join $dir .spiceinit] w]; puts $fh "$sp\nset num_threads=1"; close $fh
    set d [list "* report_lib swing, $corner" [model_line $corner] \
        {*}$inc ".temp $temp" ".option scale=1" "VP vp 0 $vdd" {*}$deck ".control" "tran 2p [expr {100e-12 + $T}] 0 5p"]
    foreach m $meas {
        lassign $m id cell kind o
        lappend d "meas tran L$id find v(o${id}_$o) at=[expr {100e-12 + $T - 20e-12}]"
    }
    lappend d "quit" ".endc" ".end"
    set fh [open [file join $dir swing_$corner.spice] w]; puts $fh [join $d \n]; close $fh
    set MEAS($corner) $meas; set DIR($corner) $dir
}
# the corners' decks at once, one ngspice each (each one thread: verify/sim.tcl)
set runs {}
foreach corner [array names MEAS] { lappend runs "cd [list $DIR($corner)] && [list [file join $top verify limit]] 900 ngspice -b swing_$corner.spice > swing_$corner.log 2>&1 &" }
if {[llength $runs]} { catch {exec bash -c "[join $runs \n]\nwait"} }
foreach corner [expr {$SWING ? $CORNERS_RUN : {}}] {
    if {![info exists MEAS($corner)]} continue
    set meas $MEAS($corner); set dir $DIR($corner)
    set got [dict create]
    foreach l [split [readfile [file join $dir swing_$corner.log]] \n] {
        if {[regexp -nocase {^l(\d+)\s*=\s*(\S+)} $l -> id v]} { dict set got $id $v }
    }
    foreach m $meas {
        lassign $m id cell kind o rep
        incr n
        if {![dict exists $got $id]} { puts [format "%-22s %s  swing %s %s: no re-simulation (build/report_lib)  OFF" [string map {delab130__ {}} $cell] $corner $kind $o]; incr nbad; continue }
        set v [dict get $got $id]
        set ok [expr {abs($v - $rep) <= max($TOL_S * abs($rep), $S_FLOOR)}]
        if {!$ok} { incr nbad }
        puts [format "%-22s %s  swing %s %s %.3f V, direct %.3f V  %s" [string map {delab130__ {}} $cell] $corner $kind $o $rep $v [expr {$ok ? "ok" : "OFF"}]]
    }
}
# a listed figure this run did not meet at all (its cell or corner gone) is a stale row
dict for {id r} $UNMET {
    lassign [split $id :] - c k
    if {![dict exists $USED $id] && $c in $cells && $k in $CORNERS_RUN} { puts "$id: listed in tests/unmet.txt, not measured  OFF"; incr nbad }
}
puts "report_lib: $n figures of [llength $cells] cells, report figures against the Liberty (delay 10 %, energy 15 %, leakage 5 %) and a direct re-simulation (swing 5 %): [expr {$nbad ? "$nbad OFF, FAIL" : "all within but $nunmet listed in tests/unmet.txt, PASS"}]"
exit [expr {$nbad ? 1 : 0}]
