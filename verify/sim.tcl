# sim.tcl: transient bench of one extracted cell at one corner, in ngspice (run with tclsh).
#
#   tclsh sim.tcl CELL META NETLIST CORNER OUTDIR [PINMAP]
#     META     the cell's .meta (inputs, outputs, function; swing)
#     NETLIST  extracted netlist (.rc.spice: devices + R + C from Magic's extresist)
#     CORNER   tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | ff (1.95 V, -40 C)
#     PINMAP   optional "ourpin=netlistpin ..." for kit cells (e.g. Y=X)
#
# Bench, the same for every cell (ours and the kit's):
#   each input is driven by a kit sky130_fd_sc_hd__inv_2 (schematic netlist, read from $PDK_ROOT at run
#   time) fed by a 50 ps ramp; each output drives LOAD_FF to ground. The input sequence walks every
#   single-input toggle from every input state once (an Euler circuit of the input hypercube), so every
#   input vector is visited and every single-input transition is timed.
# Measured:
#   function  the settled output at the end of each step, against the function in META (at VDD/2)
#   swing     lowest settled high and highest settled low over all steps
#   delay     input 50% -> output 50%, worst and average over the toggles that switch an output
#   energy    energy per input toggle, average: what the cell draws from its VPWR plus what the input
#             drivers draw from their own supplies (one a driver): an input's capacitance costs its
#             driver C*VDD^2 a rising edge, and a pass-gate cell is partly powered through its inputs,
#             so a cell that loads its drivers more pays for it here (drv_pin_fj: each driver's energy
#             per toggle of its input)
#   leakage   static power of every input state (a DC operating point each), average over the states
# Writes OUTDIR/sim_CORNER.txt (key value lines) and a summary line on stdout.

set VERIFY [file dirname [file normalize [info script]]]   ;# verify/limit: ngspice's CPU limit
source [file join $VERIFY models.tcl]                       ;# model_line: the kit's models of a corner
set LOAD_FF 5.0
array set CORNERS {
    tt {lib tt vdd 1.80 temp 25  step 2.5e-9}
    ss {lib ss vdd 1.60 temp 100 step 4e-9}
    ff {lib ff vdd 1.95 temp -40 step 2e-9}
}

lassign $argv cell meta netlist corner outdir pinmap
array set C $CORNERS($corner)
set vdd $C(vdd); set T $C(step)
file mkdir $outdir

proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# meta: a Tcl dict with comment lines
set M [dict create]
foreach line [split [readfile $meta] \n] {
    if {[regexp {^\s*#} $line]} continue
    append body $line\n
}
set M [dict create {*}$body]
set inputs [dict get $M inputs]
set outputs [dict get $M outputs]
set func [dict get $M function]
array set map {}
foreach p $pinmap { lassign [split $p =] a b; set map($a) $b }
proc net {p} { global map; if {[info exists map($p)]} { return $map($p) }; return $p }

# Euler circuit over the directed edges of the n-cube: every state, every single-input toggle once
proc euler {n} {
    set N [expr {1 << $n}]
    for {set s 0} {$s < $N} {incr s} { set next($s) 0 }
    set stack {0}; set circuit {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            set b $next($v); incr next($v)
            lappend stack [expr {$v ^ (1 << $b)}]
        } else {
            lappend circuit $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}
set n [llength $inputs]
set states [euler $n]       ;# states[0] = 0, ..., back to 0; n*2^n toggles
set nstep [llength $states]

# value of input i (0 = first listed) in state s
proc bit {s i} { return [expr {($s >> $i) & 1}] }
proc expect {s} {
    global inputs func
    set i 0
    foreach p $inputs { set v($p) [bit $s $i]; incr i }
    set res {}
    foreach {o e} $func {
        set ee [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]
        lappend res $o [expr "($ee) & 1"]
    }
    return $res
}

# the kit inverter used as driver, copied from the kit's spice netlist into the deck
set kitspice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set ktext [readfile $kitspice]
proc kitsub {name} {
    global ktext kitspice
    set a [string first ".subckt $name " $ktext]
    if {$a < 0} { error "$name not found in $kitspice" }
    return [string range $ktext $a [expr {[string first ".ends" $ktext $a] + 4}]]
}
set drv [kitsub sky130_fd_sc_hd__inv_2]
# optional output buffer (env DELAB_OUTBUF = a kit cell, e.g. sky130_fd_sc_hd__buf_1): the cell drives the
# buffer's input, the buffer (powered with the cell) drives the load; everything is measured at its output.
set outbuf [expr {[info exists env(DELAB_OUTBUF)] ? $env(DELAB_OUTBUF) : ""}]
if {$outbuf ne ""} { append drv \n [kitsub $outbuf] }

# the cell's port order from its netlist
regexp -nocase "(?n)^\\.subckt\\s+$cell\\s+(.*)$" [readfile $netlist] -> ports
set ports [string trim $ports]

set tstop [expr {($nstep) * $T}]
set tr 50e-12
set deck {}
lappend deck "* delab130 bench: $cell at $corner" \
    [model_line $C(lib)] \
    ".include [file normalize $netlist]" $drv \
    ".temp $C(temp)" ".option scale=1" \
    "VDUT vdut 0 $vdd"
set probes {}
set i 0
foreach p $inputs {
    # the ramp feeds the inverter, so it carries the complement of the input bit
    set pts "0 [expr {$vdd * (1 - [bit 0 $i])}]"
    for {set k 1} {$k < $nstep} {incr k} {
        set a [bit [lindex $states [expr {$k-1}]] $i]; set b [bit [lindex $states $k] $i]
        if {$a != $b} {
            set t0 [expr {$k * $T}]
            append pts " $t0 [expr {$vdd * (1 - $a)}] [expr {$t0 + $tr}] [expr {$vdd * (1 - $b)}]"
        }
    }
    # each driver on a supply of its own, so that its energy is known per input
    lappend deck "VS_$p s_$p 0 DC [expr {$vdd * (1 - [bit 0 $i])}] PWL($pts)" \
        "VDRV_$p vdrv_$p 0 $vdd" \
        "XD_$p s_$p 0 0 vdrv_$p vdrv_$p d_$p sky130_fd_sc_hd__inv_2" \
        "VI_$p d_$p in_$p 0"
    lappend probes v(in_$p) i(VI_$p) i(VDRV_$p)
    incr i
}
set conn {}
foreach port $ports {
    set hit ""
    foreach p $inputs  { if {[string equal -nocase [net $p] $port]} { set hit in_$p } }
    foreach p $outputs { if {[string equal -nocase [net $p] $port]} { set hit out_$p } }
    switch -nocase -- $port {
        VPWR - VPB { set hit vdut }
        VGND - VNB { set hit 0 }
    }
    if {$hit eq ""} { error "netlist port $port of $cell is not an input, output or supply" }
    lappend conn $hit
}
if {$outbuf eq ""} {
    lappend deck "XDUT $conn $cell"
} else {
    # the cell's outputs become internal nodes pre_<pin>; out_<pin> is the buffer's output
    lappend deck "XDUT [regsub -all {out_(\S+)} $conn {pre_\1}] $cell"
    foreach p $outputs { lappend deck "XB_$p pre_$p 0 0 vdut vdut out_$p $outbuf" }
}
foreach p $outputs { lappend deck "CL_$p out_$p 0 ${LOAD_FF}f"; lappend probes v(out_$p) }
lappend probes i(VDUT)
set data [file join $outdir sim_$corner.dat]
lappend deck ".control" "set wr_singlescale" "set wr_vecnames" \
    "tran 1p $tstop 0 5p" "wrdata [file tail $data] $probes"
# static power of every input state: a DC operating point each (the drivers' DC values set the state)
set pexpr "-$vdd*i(VDUT)"
foreach p $inputs { append pexpr " + v(in_$p)*i(VI_$p)" }
for {set s 0} {$s < (1 << $n)} {incr s} {
    set i 0
    foreach p $inputs { lappend deck "alter VS_$p dc = [expr {$vdd * (1 - [bit $s $i])}]"; incr i }
    lappend deck "op" "let pstat = $pexpr" "echo STATIC $s \$&pstat"
}
lappend deck "quit" ".endc" ".end"
set fh [open [file join $outdir sim_$corner.spice] w]; puts $fh [join $deck \n]; close $fh

# ngspice reads .spiceinit from the working folder: the kit's spinit, plus one thread per ngspice.
# ngspice evaluates devices in OpenMP threads that sync by futex; with more benches than cores (make -j
# on a 2-core machine) the migrating threads starve each other: 4 benches on 2 cores took 163 s instead
# of 10 s. We run many one-thread benches in parallel instead.
set spinit [readfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
set fh [open [file join $outdir .spiceinit] w]
puts $fh "$spinit\nset num_threads=1"
close $fh
set here [pwd]; cd $outdir
set rc [catch {exec [file join $::VERIFY limit] 900 ngspice -b sim_$corner.spice > sim_$corner.log 2>@1} err]
cd $here
if {![file exists $data]} { puts "ERROR: ngspice failed for $cell at $corner (see sim_$corner.log)"; exit 1 }

# --- post-processing ---
set lines [split [string trim [readfile $data]] \n]
set hdr [lindex $lines 0]
set cols {}
foreach h $hdr { lappend cols [string tolower $h] }
set rows {}
foreach l [lrange $lines 1 end] { lappend rows $l }
proc col {name} { global cols; set i [lsearch -exact $cols $name]; if {$i < 0} { error "no column $name in [join $cols]" }; return $i }
set ti 0
# value of column c at time t (linear interpolation over rows; rows are few enough to scan)
set nrow [llength $rows]
set tv {}
foreach r $rows { lappend tv [lindex $r 0] }
proc idx_at {t} {
    # binary search: last row with time <= t
    global tv nrow
    set lo 0; set hi [expr {$nrow - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $tv $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return $lo
}
proc val {c t} {
    global rows nrow
    set i [idx_at $t]
    if {$i >= $nrow - 1} { return [lindex $rows end $c] }
    set r0 [lindex $rows $i]; set r1 [lindex $rows [expr {$i+1}]]
    set t0 [lindex $r0 0]; set t1 [lindex $r1 0]
    if {$t1 == $t0} { return [lindex $r0 $c] }
    return [expr {[lindex $r0 $c] + ([lindex $r1 $c] - [lindex $r0 $c]) * ($t - $t0) / ($t1 - $t0)}]
}
# first (or, with which = last, the last) time in [ta, tb] where column c crosses level lv (either
# direction)
proc cross {c lv ta tb {which first}} {
    global rows nrow
    set i [idx_at $ta]
    set prev [lindex $rows $i]
    set found ""
    for {incr i} {$i < $nrow} {incr i} {
        set r [lindex $rows $i]
        if {[lindex $r 0] > $tb} break
        set a [expr {[lindex $prev $c] - $lv}]; set b [expr {[lindex $r $c] - $lv}]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            set t0 [lindex $prev 0]; set t1 [lindex $r 0]
            set found [expr {$t0 + ($t1 - $t0) * $a / ($a - $b)}]
            if {$which eq "first"} { return $found }
        }
        set prev $r
    }
    return $found
}
# power columns: the cell's supply, and per input its pin (voltage, current into it) and its driver's supply
set pw_cols [list [col i(vdut)]]
set pin_cols {}
set drv_cols {}
foreach p $inputs {
    lappend pin_cols [list [col v(in_[string tolower $p])] [col i(vi_[string tolower $p])]]
    lappend drv_cols [col i(vdrv_[string tolower $p])]
}
# power into the cell: its VPWR plus what its input pins take (the arc energy the Liberty holds)
proc power_cell {r} {
    global vdd pw_cols pin_cols
    set pw [expr {-$vdd * [lindex $r [lindex $pw_cols 0]]}]
    foreach pc $pin_cols { set pw [expr {$pw + [lindex $r [lindex $pc 0]] * [lindex $r [lindex $pc 1]]}] }
    return $pw
}
# power from the supplies: the cell's VPWR plus every input driver's supply (the comparison's energy)
proc power_supplies {r} {
    global vdd pw_cols drv_cols
    set pw [expr {-$vdd * [lindex $r [lindex $pw_cols 0]]}]
    foreach c $drv_cols { set pw [expr {$pw - $vdd * [lindex $r $c]}] }
    return $pw
}
# power from the supply of input i's driver
proc power_driver {i r} {
    global vdd drv_cols
    return [expr {-$vdd * [lindex $r [lindex $drv_cols $i]]}]
}
# integral of a power (a command taking a row) over [ta, tb] (trapezoid)
proc energy {ta tb {pcmd power_cell}} {
    global rows nrow
    set e 0.0
    set i [idx_at $ta]
    set prev [lindex $rows $i]; set pp [{*}$pcmd $prev]
    for {incr i} {$i < $nrow} {incr i} {
        set r [lindex $rows $i]
        if {[lindex $r 0] > $tb} break
        set p [{*}$pcmd $r]
        set e [expr {$e + ($pp + $p) / 2.0 * ([lindex $r 0] - [lindex $prev 0])}]
        set prev $r; set pp $p
    }
    return $e
}

set fails {}
set minhigh 1e9; set maxlow -1e9
set delays {}; set worst 0; set worst_arc ""; set worst_from ""; set worst_slew 0
set leak {}
set half [expr {$vdd / 2.0}]
# stated swing: "full" = within 10% of the rails; a reduced-swing cell states its own per corner
set sw [expr {[dict exists $M swing] ? [dict get $M swing] : "full"}]
if {$sw eq "full"} {
    set need_high [expr {0.9 * $vdd}]; set need_low [expr {0.1 * $vdd}]
} elseif {[dict exists $sw $corner]} {
    set need_high [dict get $sw $corner min_high]; set need_low [dict get $sw $corner max_low]
} else {
    set need_high ""; set need_low ""
}
# the middle of the stated swing: a reduced-swing output is also timed to there (worst_delay_swing_ps,
# the catalogue's energy-delay judges such an output at its stated swing); a full-swing one's is VDD/2
set swmid [expr {$sw eq "full" || $need_high eq "" ? $half : ($need_high + $need_low) / 2.0}]
set worst_sw 0
for {set k 0} {$k < $nstep} {incr k} {
    set s [lindex $states $k]
    set t0 [expr {$k * $T}]; set tend [expr {($k + 1) * $T - 20e-12}]
    if {$k == $nstep - 1} { set tend [expr {$tstop - 20e-12}] }
    foreach {o e} [expect $s] {
        set v [val [col v(out_[string tolower $o])] $tend]
        if {$e} { if {$v < $minhigh} { set minhigh $v; set minhigh_at [list $k $o] } } else { if {$v > $maxlow} { set maxlow $v; set maxlow_at [list $k $o] } }
        if {($v > $half) != $e} {
            set vec {}; set i 0
            foreach p $inputs { lappend vec $p=[bit $s $i]; incr i }
            lappend fails "[join $vec ,] $o=[format %.3f $v] (expected $e)"
        }
    }
    if {$k == 0} continue
    # which input toggled
    set prev [lindex $states [expr {$k-1}]]
    set i 0
    foreach p $inputs { if {[bit $prev $i] != [bit $s $i]} { set tp $p }; incr i }
    set tin [cross [col v(in_[string tolower $tp])] $half $t0 [expr {$t0 + $T}]]
    array set before [expect $prev]
    foreach {o e} [expect $s] {
        if {$e == $before($o) || $tin eq ""} continue
        # the output's last crossing of VDD/2 in the step, which may come before the input's: a
        # reduced-swing output passed from a falling input through an nmos (xor3pg_1's C) falls past
        # VDD/2 while the input is still above it, a negative 50-50 delay
        set tout [cross [col v(out_[string tolower $o])] $half $t0 [expr {$t0 + $T}] last]
        if {$tout eq ""} { lappend fails "$tp toggle: $o did not cross VDD/2 within the step"; continue }
        set d [expr {$tout - $tin}]
        lappend delays $d
        set tsw [expr {$swmid == $half ? $tout : [cross [col v(out_[string tolower $o])] $swmid $t0 [expr {$t0 + $T}] last]}]
        if {$tsw ne "" && $tsw - $tin > $worst_sw} { set worst_sw [expr {$tsw - $tin}] }
        if {$d > $worst} {
            set worst $d; set worst_arc "$tp->$o [expr {$e ? "rise" : "fall"}]"
            # the conditions of the worst arc, for a comparison with the Liberty: the input state it
            # starts from and the input's 20-80 % transition at the pin
            set worst_from {}; set i 0
            foreach p $inputs { lappend worst_from $p=[bit $prev $i]; incr i }
            set ci [col v(in_[string tolower $tp])]
            set ta [cross $ci [expr {0.2 * $vdd}] $t0 [expr {$t0 + $T}]]
            set tb [cross $ci [expr {0.8 * $vdd}] $t0 [expr {$t0 + $T}]]
            set worst_slew [expr {$ta ne "" && $tb ne "" ? abs($tb - $ta) : 0}]
            set worst_step $k
        }
    }
}
set ntog [expr {$nstep - 1}]
# where the swing figures were found: "<output> <input state before the step> <input state of the step>"
# (report_lib.tcl re-simulates that edge on its own bench)
proc level_at {at} {
    global states inputs
    if {$at eq ""} { return "" }
    lassign $at k o
    set cur {}; set prev {}; set i 0
    foreach p $inputs {
        lappend cur $p=[bit [lindex $states $k] $i]
        lappend prev $p=[bit [lindex $states [expr {$k > 0 ? $k - 1 : 0}]] $i]; incr i
    }
    return [list $o $prev $cur]
}
set etot [energy 0 $tstop power_supplies]
# each driver's energy per toggle of its own input (its leakage over the run is below 0.1 % of it)
set drv_pin {}
set i 0
foreach p $inputs {
    set ntp 0
    for {set k 1} {$k < $nstep} {incr k} {
        if {[bit [lindex $states [expr {$k-1}]] $i] != [bit [lindex $states $k] $i]} { incr ntp }
    }
    lappend drv_pin $p [format %.3f [expr {[energy 0 $tstop [list power_driver $i]] / $ntp * 1e15}]]
    incr i
}
set avgd [expr {[llength $delays] ? [tcl::mathop::+ {*}$delays] / [llength $delays] : 0}]
# static power per input state, from the DC operating points (printed as "STATIC state value")
foreach l [split [readfile [file join $outdir sim_$corner.log]] \n] {
    if {[regexp {^STATIC (\d+) (\S+)} $l -> st pv]} { lappend leak $pv }
}
if {[llength $leak] != (1 << $n)} { lappend fails "static power: [llength $leak] of [expr {1 << $n}] operating points" }
set avgleak [expr {[llength $leak] ? [tcl::mathop::+ {*}$leak] / [llength $leak] : 0}]
# the worst arc's energy: over its step, less the static power of the state it ends in
set worst_energy 0
if {[info exists worst_step] && [llength $leak] == (1 << $n)} {
    set tw [expr {$worst_step * $T}]
    set worst_energy [expr {[energy $tw [expr {$tw + $T}]] - [lindex $leak [lindex $states $worst_step]] * $T}]
}

if {$need_high eq ""} {
    set swing_ok FAIL; set swing_stated "none stated for $corner"
} else {
    set swing_ok [expr {$minhigh >= $need_high && $maxlow <= $need_low ? "PASS" : "FAIL"}]
    set swing_stated [format ">=%.3f <=%.3f" $need_high $need_low]
}

set res [list \
    cell $cell meta [file tail $meta] corner $corner vdd $vdd temp $C(temp) load_ff $LOAD_FF netlist [file tail $netlist] \
    vectors [expr {1 << $n}] toggles $ntog \
    function [expr {[llength $fails] ? "FAIL" : "PASS"}] \
    min_high [format %.3f $minhigh] max_low [format %.3f $maxlow] \
    min_high_at [list [level_at [expr {[info exists minhigh_at] ? $minhigh_at : ""}]]] \
    max_low_at [list [level_at [expr {[info exists maxlow_at] ? $maxlow_at : ""}]]] step_ns [expr {$T * 1e9}] \
    swing_stated [list $swing_stated] swing $swing_ok \
    worst_delay_ps [format %.1f [expr {$worst * 1e12}]] worst_arc [list $worst_arc] \
    worst_delay_swing_ps [format %.1f [expr {$worst_sw * 1e12}]] \
    worst_from [list $worst_from] worst_slew_ps [format %.1f [expr {$worst_slew * 1e12}]] \
    worst_energy_fj [format %.2f [expr {$worst_energy * 1e15}]] \
    avg_delay_ps [format %.1f [expr {$avgd * 1e12}]] \
    energy_fj [format %.2f [expr {$etot / $ntog * 1e15}]] drv_pin_fj [list $drv_pin] \
    leakage_pw [format %.1f [expr {$avgleak * 1e12}]] \
    edp_fj_ps [format %.1f [expr {$etot / $ntog * 1e15 * $worst * 1e12}]] \
    failures [list $fails]]
set fh [open [file join $outdir sim_$corner.txt] w]
foreach {k v} $res { puts $fh [format "%-16s %s" $k $v] }
close $fh
puts "$cell $corner function [dict get $res function] swing $swing_ok high>=[dict get $res min_high] low<=[dict get $res max_low] worst [dict get $res worst_delay_ps] ps energy [dict get $res energy_fj] fJ"
