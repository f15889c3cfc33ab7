# drv_check.tcl CATALOGUE OUTDIR: the input drivers' energy of the comparison bench (verify/sim.tcl:
# drv_pin_fj, each driver's energy per toggle of its input) against an independent bench: the same
# kit inv_2, fed the same 50 ps ramp at the same corner (tt), charging a plain capacitor equal to the
# pin's Liberty rise_capacitance (ours: lib/delab130__tt_025C_1v80.lib; a kit reference's: the kit's tt
# Liberty): a driver draws from its supply on the edges it drives high, the charge of the pin's rise.
# One ngspice run holds every pin of every catalogue cell of cells/ and of every single kit reference
# (build/kit).
# A pin whose input reaches only gates must agree within DRV_TOL: a driver energy counted twice or
# half, on the wrong supply, or of another pin is off by far more (the bench measures every driver
# the same way). A pin that also feeds a channel (a pass-gate or transmission-gate input) is listed
# with its ratio but not judged: its driver also powers the cell through the channel while other
# inputs switch, so no plain capacitor stands for it (measured 0.79 to 2.08 of the Liberty's rise
# capacitance, which is the largest over the side-input states at the smallest load).
# Prints a line a pin, then one verdict line; exit 1 if any pin is outside.
#   drv_check.tcl CATALOGUE OUTDIR CELL SIMFILE: that cell alone, its bench figures read from SIMFILE
#   (a copy of its sim_tt.txt: the gate cases, tests/gates/drv)
set VERIFY [file join [file dirname [file dirname [file normalize [info script]]]] verify]
source [file join [file dirname [file normalize [info script]]] kitref.tcl]
source [file join $VERIFY models.tcl]
set top $KITREF_TOP
set DRV_TOL 0.15
lassign $argv catalogue outdir onlycell onlysim
file mkdir $outdir
set outdir [file normalize $outdir]
# does input pin p of a netlist's subckt reach a transistor's source or drain? (the ports of an
# extracted netlist are its pins; R networks split a net into name.n parts)
proc feeds_channel {netlist cell p} {
    set text [regsub -all {\n\+} [readfile $netlist] { }]
    set in 0
    set nets [list $p]
    # the resistor network of the pin: every node joined to it by an R
    set changed 1
    set rs {}
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in && [regexp -nocase {^r\S*\s+(\S+)\s+(\S+)} $l -> a b]} { lappend rs [list $a $b] }
        if {$in && [regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> d g s b m] && [string match -nocase *fet* $m]} {
            lappend devs [list $d $s]
        }
    }
    while {$changed} {
        set changed 0
        foreach r $rs {
            lassign $r a b
            if {($a in $nets) != ($b in $nets)} { lappend nets $a $b; set nets [lsort -unique $nets]; set changed 1 }
        }
    }
    foreach dv $devs { foreach t $dv { if {$t in $nets} { return 1 } } }
    return 0
}

# the pins: {label bench_fJ C_pF channel}
set pins {}
set ourlib [file join $top lib delab130__tt_025C_1v80.lib]
set seen [dict create]
foreach l [split [readfile $catalogue] \n] {
    if {![regexp {^cell\s+(\S+)\s+(\S+)} $l -> cell ref]} continue
    set metaf [file join $top cells $cell $cell.meta]
    if {![file exists $metaf]} continue
    set meta [read_meta $metaf]
    if {$onlycell ne "" && $cell ne $onlycell} continue
    set s [read_sim [expr {$onlycell ne "" ? $onlysim : [file join $top build cells $cell sim_tt.txt]}]]
    if {[dict exists $s drv_pin_fj]} {
        set li [lib_cell_info $ourlib $cell]
        set nl [file join $top build cells $cell $cell.rc.spice]
        foreach {p e} [lindex [dict get $s drv_pin_fj] 0] {
            lappend pins [list "$cell $p" $e [dict get $li rcap $p] [feeds_channel $nl $cell $p]]
        }
    } elseif {![is_dynamic $meta]} { puts "ERROR $cell: no drv_pin_fj in build/cells/$cell/sim_tt.txt"; set err 1 }
    # a single kit reference, once: its pins under the names of the cell it was simulated for
    set cs [ref_cells $ref]
    if {[llength $cs] != 1 || [dict exists $seen $ref] || $onlycell ne ""} continue
    dict set seen $ref 1
    set k [lindex $cs 0]
    set ks [read_sim [file join $top build kit $k sim_tt.txt]]
    if {![dict exists $ks drv_pin_fj]} { puts "ERROR $k: no drv_pin_fj in build/kit/$k/sim_tt.txt"; set err 1; continue }
    set ki [lib_cell_info [kit_lib_file] $k]
    # the pins of the cell the kit reference was simulated with (its sim names them), mapped to the kit's
    set smeta [read_meta [file join $top cells [file rootname [dict get $ks meta]] [dict get $ks meta]]]
    set pm [lindex [ref_match $ref $smeta] 0 1]
    foreach {p e} [lindex [dict get $ks drv_pin_fj] 0] {
        set kp [dict get $pm $p]
        lappend pins [list "$k $kp" $e [dict get $ki rcap $kp] [feeds_channel [file join $top build kit $k $k.rc.spice] $k $kp]]
    }
}

# the independent bench: the kit's inv_2 (its schematic netlist) charging each capacitor
set kitspice [readfile [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
set a [string first ".subckt sky130_fd_sc_hd__inv_2 " $kitspice]
set inv [string range $kitspice $a [expr {[string first ".ends" $kitspice $a] + 4}]]
set vdd 1.80; set T 2.5e-9; set tr 50e-12; set ntog 4
# the ramp feeds the inverter: low, high, low, high, low at its output (4 toggles)
set pts "0 $vdd"
for {set k 1} {$k <= $ntog} {incr k} {
    set t0 [expr {$k * $T}]
    set from [expr {$k % 2 ? $vdd : 0}]; set to [expr {$k % 2 ? 0 : $vdd}]
    append pts " $t0 $from [expr {$t0 + $tr}] $to"
}
set deck [list "* drv_check: kit inv_2 charging plain capacitors" \
    [model_line tt] $inv ".temp 25" \
    "VS s 0 DC $vdd PWL($pts)"]
set i 0
foreach pn $pins {
    lassign $pn label e c
    lappend deck "VD$i vd$i 0 $vdd" "XI$i s 0 0 vd$i vd$i o$i sky130_fd_sc_hd__inv_2" "C$i o$i 0 ${c}p"
    incr i
}
set tstop [expr {($ntog + 1) * $T}]
lappend deck ".control" "tran 5p $tstop"
set j 0
foreach pn $pins {
    lappend deck "let e$j = -$vdd * integ(i(VD$j))" "let f$j = e$j\[length(e$j)-1\]" "echo E $j \$&f$j"
    incr j
}
lappend deck "quit" ".endc" ".end"
writefile [file join $outdir drv_check.spice] [join $deck \n]
write_spiceinit $outdir
set here [pwd]; cd $outdir
catch {exec [file join $VERIFY limit] 300 ngspice -b drv_check.spice > drv_check.log 2>&1}
cd $here
set E [dict create]
foreach l [split [readfile [file join $outdir drv_check.log]] \n] {
    if {[regexp {^E (\d+) (\S+)} $l -> j v]} { dict set E $j $v }
}
set bad 0; set n 0; set ngate 0; set nch 0
set j 0
puts [format "%-34s %9s %9s %9s %7s  %s" pin "Crise pF" "bench fJ" "plain fJ" ratio verdict]
foreach pn $pins {
    lassign $pn label e c ch
    if {![dict exists $E $j]} { puts "ERROR no independent figure for $label (see $outdir/drv_check.log)"; set err 1; incr j; continue }
    set ind [expr {[dict get $E $j] / $ntog * 1e15}]
    set r [expr {$e / $ind}]
    if {$ch} {
        incr nch
        set ok 1
        set v "feeds a channel: listed, not judged"
    } else {
        incr ngate
        set ok [expr {abs($r - 1) <= $DRV_TOL}]
        set v [expr {$ok ? "ok" : "OFF by more than [expr {round($DRV_TOL * 100)}] %"}]
    }
    if {!$ok} { incr bad }
    puts [format "%-34s %9.5f %9.3f %9.3f %7.3f  %s" $label $c $e $ind $r $v]
    incr j; incr n
}
set fail [expr {$bad || [info exists err] || $n == 0}]
set fail [expr {$fail || $ngate == 0}]
puts "drv_check: $n pins, $ngate to gates only (within [expr {round($DRV_TOL * 100)}] % of the plain capacitor's: $bad outside), $nch feeding a channel (listed): [expr {$fail ? "FAIL" : "PASS"}]"
exit $fail
