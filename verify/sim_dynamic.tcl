# sim_dynamic.tcl: transient bench of one extracted dynamic (precharge/evaluate) cell, in ngspice
# (run with tclsh). verify/check_cell uses it instead of sim.tcl when the .meta says "kind dynamic".
#
#   tclsh sim_dynamic.tcl CELL META NETLIST MODE OUTDIR
#     META     the cell's .meta: inputs (with the clock), outputs, clock, valid, evaluate, precharge,
#              swing, dynamic {period precharge charge keeper}
#     NETLIST  extracted netlist (.rc.spice: devices + R + C from Magic's extresist)
#     MODE     tt | ss   the function bench at that corner (tt 1.80 V 25 C, ss 1.60 V 100 C)
#              keep      the keeper benches, at the corners of the .meta's dynamic keeper entry
#              report    check_cell's report lines from the three results above
#
# Dynamic nodes: the bench finds, for every output, the node that drives its output inverter: the
# gate of an nfet between the output and VGND in the netlist (the layout need not label it). The
# keepers are the pfets whose gate is an output; a second copy of the netlist without them gives
# the no-keeper reference of the keeper bench. Both copies expose the dynamic nodes as extra ports.
#
# Function bench (one ngspice run, every measurement in one deck): every input pattern the .meta
# calls valid, one clock cycle each. CLK falls (precharge), the other inputs change halfway through
# precharge, CLK rises (evaluate). Drivers and load as sim.tcl: each input (the clock too) through a
# kit sky130_fd_sc_hd__inv_2 (schematic netlist read from $PDK_ROOT) fed by a 50 ps ramp, 5 fF on
# every output. Measured per cycle:
#   function   outputs at the end of precharge (against .meta precharge) and of evaluate (against
#              .meta evaluate), at VDD/2
#   swing      lowest settled high, highest settled low over those samples, against .meta swing
#   precharge  every dynamic node at the end of precharge >= dynamic precharge x VDD
#   charge     for every output that must stay 0 in evaluate: its dynamic node's lowest level over
#              the whole evaluate phase (charge sharing, coupling), >= charge min x VDD, and the
#              output's highest level <= charge out_max x VDD
#   delay      clock 50% rise -> output 50% rise (evaluate), worst per output over the patterns;
#              clock 50% fall -> output 50% fall (precharge reset), worst
#   energy     energy into the cell per cycle: VPWR plus what the drivers deliver into its inputs
#              (clock included), over the whole sequence / number of cycles
# Keeper bench (MODE keep; ideal sources, no drivers: only levels matter): for every keeper corner
# and every hold pattern of the .meta (inputs not named are 0), one precharge of 5 ns, then CLK = 1
# for hold_us. The cell with its keepers and the copy without run side by side in one deck. For
# every node that must stay high: its lowest level from 1 ns after CLK rises to the end of the hold
# (the coupling dip at the edge itself is the function bench's charge check), >= keeper min x VDD,
# and its output's highest level, <= out_max x VDD. Without keepers (reported, not judged): the
# level 1 ns into evaluate and at the end, when it first falls below keeper min x VDD and below VDD/2.
# MODE report prints check_cell's report lines ("check value PASS|FAIL|info") from the results and
# exits 1 if a check failed or did not run.
# Files: OUTDIR/dyn_MODE.txt (key value lines); decks, logs and the netlist copies in OUTDIR/dyn_MODE/.

lassign $argv cell meta netlist mode outdir
set VERIFY [file dirname [file normalize [info script]]]   ;# verify/limit: ngspice's CPU limit
set LOAD_FF 5.0
array set CORNERS {
    tt {lib tt vdd 1.80 temp 25}
    ss {lib ss vdd 1.60 temp 100}
}
file mkdir $outdir
# every mode works in a folder of its own (decks, logs, netlist copy, .spiceinit): check_cell runs
# the three modes at once
set wdir [file join $outdir dyn_$mode]
if {$mode ne "report"} { file mkdir $wdir }
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# --- meta ---
set body ""
foreach line [split [readfile $meta] \n] {
    if {[regexp {^\s*#} $line]} continue
    append body $line\n
}
set M [dict create {*}$body]
foreach k {inputs outputs clock evaluate precharge dynamic} {
    if {![dict exists $M $k]} { puts "ERROR: $meta has no '$k' (a dynamic cell needs it)"; exit 1 }
}
set inputs  [dict get $M inputs]
set outputs [dict get $M outputs]
set clk     [dict get $M clock]
set D       [dict get $M dynamic]
set data    [lsearch -all -inline -not -exact $inputs $clk]
set valid   [expr {[dict exists $M valid] ? [dict get $M valid] : 1}]
proc tclexpr {e} { regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)} }
proc eval_with {e vals} {
    array set v $vals
    return [expr "([tclexpr $e]) ? 1 : 0"]
}
set fmt4 {format %.4g}

if {$mode ne "report"} {
    # --- netlist: find the dynamic nodes and the keepers; write the two copies ---
    proc netof {node} { return [lindex [split $node .] 0] }
    set text [readfile $netlist]
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    set a [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {$a < 0} { puts "ERROR: no .subckt $cell in [file tail $netlist]"; exit 1 }
    set b [lsearch -start $a -regexp -nocase $lines {^\.ends}]
    set ports [lrange [lindex $lines $a] 2 end]
    set dev [lrange $lines [expr {$a + 1}] [expr {$b - 1}]]
    array set xnode {}
    set keepers {}
    foreach l $dev {
        if {![regexp -nocase {^x} $l]} continue
        lassign $l name d g s bulk model
        set nd [netof $d]; set ng [netof $g]; set ns [netof $s]
        foreach o $outputs {
            if {[string match *nfet* $model] && [info exists xnode($o)] == 0 &&
                (($nd eq $o && $ns eq "VGND") || ($ns eq $o && $nd eq "VGND"))} { set xnode($o) $g }
            if {[string match *pfet* $model] && $ng eq $o} { lappend keepers $name }
        }
    }
    foreach o $outputs {
        if {![info exists xnode($o)]} { puts "ERROR: no nfet from $o to VGND in [file tail $netlist]: no output inverter, no dynamic node found"; exit 1 }
    }
    set xports {}
    foreach o $outputs { lappend xports $xnode($o) }
    set keep_body {}; set nokeep_body {}
    foreach l $dev {
        lappend keep_body $l
        if {[regexp -nocase {^x} $l] && [lindex $l 0] in $keepers} continue
        lappend nokeep_body $l
    }
    set dyn [file join $wdir $cell.dyn.spice]
    writefile $dyn "* $cell from [file tail $netlist]: dynamic nodes as extra ports ([join $xports]),\n* and a copy without its keepers ([join $keepers])\n.subckt ${cell}_dyn [join $ports] [join $xports]\n[join $keep_body \n]\n.ends\n.subckt ${cell}_nokeep [join $ports] [join $xports]\n[join $nokeep_body \n]\n.ends\n"

    # the kit inverter used as driver
    set kitspice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set ktext [readfile $kitspice]
    set ka [string first ".subckt sky130_fd_sc_hd__inv_2 " $ktext]
    set drv [string range $ktext $ka [expr {[string first ".ends" $ktext $ka] + 4}]]

    # ngspice reads .spiceinit from the working folder: the kit's spinit, one thread per ngspice (see sim.tcl)
    set spinit [readfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
    writefile [file join $wdir .spiceinit] "$spinit\nset num_threads=1\n"
}

# run a deck in outdir; returns the measurements {name value} from its log (failed ones omitted)
proc run_deck {name deck} {
    global wdir
    writefile [file join $wdir $name.spice] [join $deck \n]\n
    set here [pwd]; cd $wdir
    catch {exec [file join $::VERIFY limit] 600 ngspice -b $name.spice > $name.log 2>@1}
    cd $here
    set res [dict create]
    foreach l [split [readfile [file join $wdir $name.log]] \n] {
        if {[regexp {^(m_\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set res [string tolower $k] $v }
    }
    return $res
}
# instance connections: ports in order, each mapped by the proc given
proc conn {ports map} {
    set c {}
    foreach p $ports {
        switch -nocase -- $p {
            VPWR - VPB { lappend c vdut }
            VGND - VNB { lappend c 0 }
            default { lappend c [{*}$map $p] }
        }
    }
    return $c
}
# a time for a deck, in ns, rounded to 0.1 ps (float noise in PWL breakpoints stalls ngspice)
proc ns {t} { return [format %.4fn [expr {$t * 1e9}]] }
source [file join [file dirname [file normalize [info script]]] models.tcl]
proc lib_line {lib} { return [model_line $lib] }

set res {}
set fails {}
if {$mode in {tt ss}} {
    # ======================= function bench =======================
    array set C $CORNERS($mode)
    set vdd $C(vdd); set half [expr {$vdd / 2.0}]
    set per [dict get $D period $mode]
    set Tp [expr {[dict get $per pre] * 1e-9}]; set Te [expr {[dict get $per eval] * 1e-9}]
    set T [expr {$Tp + $Te}]
    # the valid patterns of the data inputs
    set pats {}
    set n [llength $data]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set vals {}; set i 0
        foreach p $data { lappend vals $p [expr {($s >> $i) & 1}]; incr i }
        if {[eval_with $valid $vals]} { lappend pats $vals }
    }
    set ncyc [llength $pats]
    set tstop [expr {$ncyc * $T}]
    set tr 50e-12
    set deck [list "* delab130 dynamic bench: $cell at $mode" [lib_line $C(lib)] ".include [file normalize $dyn]" \
        $drv ".temp $C(temp)" ".option scale=1 reltol=1e-4" "VDUT vdut 0 $vdd" "VDRV vdrv 0 $vdd"]
    # input waveforms (the ramp feeds the inverting driver: it carries the complement)
    foreach p $inputs {
        if {$p eq $clk} {
            set pts "0 $vdd"
            for {set k 1} {$k <= $ncyc} {incr k} {
                set tf [expr {$k * $T}]; set trs [expr {($k - 1) * $T + $Tp}]
                append pts " [ns $trs] $vdd [ns [expr {$trs + $tr}]] 0"
                if {$k < $ncyc} { append pts " [ns $tf] 0 [ns [expr {$tf + $tr}]] $vdd" }
            }
            set v0 $vdd
        } else {
            set v0 [expr {$vdd * (1 - [dict get [lindex $pats 0] $p])}]
            set pts "0 $v0"
            for {set k 1} {$k < $ncyc} {incr k} {
                set a [dict get [lindex $pats [expr {$k - 1}]] $p]; set b [dict get [lindex $pats $k] $p]
                if {$a != $b} {
                    set t0 [expr {$k * $T + $Tp / 2.0}]
                    append pts " [ns $t0] [expr {$vdd * (1 - $a)}] [ns [expr {$t0 + $tr}]] [expr {$vdd * (1 - $b)}]"
                }
            }
        }
        lappend deck "VS_$p s_$p 0 DC $v0 PWL($pts)" \
            "XD_$p s_$p 0 0 vdrv vdrv d_$p sky130_fd_sc_hd__inv_2" "VI_$p d_$p in_$p 0"
    }
    set map [list apply {{outputs p} {
        if {$p in $outputs} { return out_$p }
        return in_$p
    }} $outputs]
    lappend deck "XDUT [conn $ports $map] [lmap o $outputs {string cat xn_$o}] ${cell}_dyn"
    foreach o $outputs { lappend deck "CL_$o out_$o 0 ${LOAD_FF}f" }
    # Time step and tolerance: with ngspice's default reltol (1e-3) this deck stopped at a clock edge
    # ("timestep too small", ~130 ns in; the C-only netlist too) whatever the step; reltol 1e-4 with
    # a 20 ps step, 50 ps at most, runs through and agreed with a default-tolerance run at 1 ps / 5 ps
    # (delay within 2 ps, energy within 1%, the same levels) in a quarter of its time.
    lappend deck ".control" "tran 20p [ns $tstop] 0 50p"
    set pw "$vdd*(-i(VDUT))"
    foreach p $inputs { append pw " + v(in_$p)*i(VI_$p)" }
    lappend deck "let pw = $pw" "meas tran m_energy integ pw from=0 to=[ns $tstop]"
    # the clock's 20-80 % rise at the pin (its first evaluate edge), for a comparison with the Liberty
    lappend deck "meas tran m_clk_tr trig v(in_$clk) val=[expr {0.2 * $vdd}] rise=1 targ v(in_$clk) val=[expr {0.8 * $vdd}] rise=1"
    set g 0.02e-9
    for {set k 0} {$k < $ncyc} {incr k} {
        set t0 [expr {$k * $T}]
        set tpe [expr {$t0 + $Tp - $g}]; set tee [expr {$t0 + $T - $g}]
        set tev [expr {$t0 + $Tp}]
        foreach o $outputs {
            lappend deck "meas tran m_pc_${k}_$o find v(out_$o) at=[ns $tpe]" \
                "meas tran m_px_${k}_$o find v(xn_$o) at=[ns $tpe]" \
                "meas tran m_ec_${k}_$o find v(out_$o) at=[ns $tee]" \
                "meas tran m_xmin_${k}_$o min v(xn_$o) from=[ns $tev] to=[ns $tee]" \
                "meas tran m_cmax_${k}_$o max v(out_$o) from=[ns $tev] to=[ns $tee]"
            if {[eval_with [dict get $M evaluate $o] [lindex $pats $k]]} {
                lappend deck "meas tran m_dr_${k}_$o trig v(in_$clk) val=$half rise=1 td=[ns [expr {$t0 + $Tp / 2.0}]] targ v(out_$o) val=$half rise=1 td=[ns [expr {$t0 + $Tp / 2.0}]]"
                if {$k + 1 < $ncyc} {
                    set t1 [expr {$t0 + $T - $Te / 2.0}]
                    lappend deck "meas tran m_df_${k}_$o trig v(in_$clk) val=$half fall=1 td=[ns $t1] targ v(out_$o) val=$half fall=1 td=[ns $t1]"
                }
            }
        }
    }
    lappend deck "quit" ".endc" ".end"
    set t_start [clock milliseconds]
    set m [run_deck dyn_$mode $deck]
    set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
    if {![dict exists $m m_energy]} { puts "ERROR: ngspice failed for $cell at $mode (see dyn_$mode/dyn_$mode.log)"; exit 1 }
    # --- checks ---
    set minhigh 1e9; set maxlow -1e9
    set pre_min 1e9; set pre_at ""
    set cs_min 1e9; set cs_at ""; set cs_out -1e9; set cs_out_at ""
    foreach o $outputs { set wr($o) 0; set wr_at($o) ""; set wf($o) 0 }
    set fmin [expr {[dict get $D precharge] * $vdd}]
    set cmin [expr {[dict get $D charge min] * $vdd}]
    set cmax [expr {[dict get $D charge out_max] * $vdd}]
    set nmiss 0
    proc get {m k} { upvar nmiss nmiss; set k [string tolower $k]; if {[dict exists $m $k]} { return [dict get $m $k] }; incr nmiss; return "" }
    proc patname {vals} { set s ""; foreach {p v} $vals { append s "$p=$v " }; return [string trim $s] }
    for {set k 0} {$k < $ncyc} {incr k} {
        set vals [lindex $pats $k]
        foreach o $outputs {
            set e [eval_with [dict get $M evaluate $o] $vals]
            set pe [dict get $M precharge $o]
            set vpc [get $m m_pc_${k}_$o]; set vec [get $m m_ec_${k}_$o]
            set vpx [get $m m_px_${k}_$o]; set vxm [get $m m_xmin_${k}_$o]; set vcm [get $m m_cmax_${k}_$o]
            if {$vpc eq "" || $vec eq "" || $vpx eq "" || $vxm eq "" || $vcm eq ""} continue
            foreach {v want ph} [list $vpc $pe precharge $vec $e evaluate] {
                if {$want} { if {$v < $minhigh} { set minhigh $v } } else { if {$v > $maxlow} { set maxlow $v } }
                if {($v > $half) != $want} { lappend fails "[patname $vals] $ph: $o=[format %.3f $v] (expected $want)" }
            }
            if {$vpx < $pre_min} { set pre_min $vpx; set pre_at "$o, [patname $vals]" }
            if {!$e} {
                if {$vxm < $cs_min} { set cs_min $vxm; set cs_at "$o node, [patname $vals]" }
                if {$vcm > $cs_out} { set cs_out $vcm; set cs_out_at "$o, [patname $vals]" }
            } else {
                set d [get $m m_dr_${k}_$o]
                if {$d eq ""} { lappend fails "[patname $vals]: $o did not rise in evaluate" } elseif {$d > $wr($o)} { set wr($o) $d; set wr_at($o) [patname $vals] }
                if {$k + 1 < $ncyc} {
                    set d [get $m m_df_${k}_$o]
                    if {$d eq ""} { lappend fails "[patname $vals]: $o did not fall in the next precharge" } elseif {$d > $wf($o)} { set wf($o) $d }
                }
            }
        }
    }
    if {$nmiss} { lappend fails "$nmiss measurements failed (see dyn_$mode/dyn_$mode.log)" }
    set sw [expr {[dict exists $M swing] ? [dict get $M swing] : "full"}]
    if {$sw eq "full"} { set need_high [expr {0.9 * $vdd}]; set need_low [expr {0.1 * $vdd}] } else {
        set need_high [dict get $sw $mode min_high]; set need_low [dict get $sw $mode max_low] }
    # no sample at all (a failed run) is a failure, never a pass
    set ok_sw [expr {$minhigh < 1e8 && $maxlow > -1e8 && $minhigh >= $need_high && $maxlow <= $need_low}]
    set ok_pre [expr {$pre_min < 1e8 && $pre_min >= $fmin}]
    set ok_cs [expr {$cs_min < 1e8 && $cs_out > -1e8 && $cs_min >= $cmin && $cs_out <= $cmax}]
    set last [lindex $outputs end]
    set delays {}
    foreach o $outputs { lappend delays $o [format %.1f [expr {$wr($o) * 1e12}]] }
    set pf 0; foreach o $outputs { if {$wf($o) > $pf} { set pf $wf($o) } }
    set res [list cell $cell corner $mode vdd $vdd temp $C(temp) load_ff $LOAD_FF netlist [file tail $netlist] \
        cycles $ncyc period_ns [format %.1f [expr {$T * 1e9}]] runtime_s $secs \
        dynamic_nodes [list [array get xnode]] keepers [list $keepers] \
        function [expr {[llength $fails] ? "FAIL" : "PASS"}] failures [list [lrange $fails 0 19]] \
        min_high [format %.3f $minhigh] max_low [format %.3f $maxlow] \
        swing_stated [list [format ">=%.3f <=%.3f" $need_high $need_low]] swing [expr {$ok_sw ? "PASS" : "FAIL"}] \
        precharge_min [format %.3f $pre_min] precharge_at [list $pre_at] \
        precharge_stated [format %.3f $fmin] precharge [expr {$ok_pre ? "PASS" : "FAIL"}] \
        charge_min [format %.3f $cs_min] charge_at [list $cs_at] charge_out_max [format %.3f $cs_out] \
        charge_out_at [list $cs_out_at] charge_stated [list [format ">=%.3f, out <=%.3f" $cmin $cmax]] \
        charge [expr {$ok_cs ? "PASS" : "FAIL"}] \
        worst_delay_ps [format %.1f [expr {$wr($last) * 1e12}]] worst_arc [list "$clk->$last rise"] \
        worst_pattern [list $wr_at($last)] delay_rise_ps [list $delays] \
        reset_delay_ps [format %.1f [expr {$pf * 1e12}]] \
        clk_slew_ps [format %.1f [expr {[dict exists $m m_clk_tr] ? [dict get $m m_clk_tr] * 1e12 : 0}]] \
        energy_fj [format %.2f [expr {[dict get $m m_energy] / $ncyc * 1e15}]]]
    set out [file join $outdir dyn_$mode.txt]
    set fh [open $out w]; foreach {k v} $res { puts $fh [format "%-18s %s" $k $v] }; close $fh
    puts "$cell $mode function [dict get $res function] worst $clk->$last [dict get $res worst_delay_ps] ps energy [dict get $res energy_fj] fJ/cycle charge min [dict get $res charge_min] V ($secs s)"
} elseif {$mode eq "keep"} {
    # ======================= keeper bench =======================
    set K [dict get $D keeper]
    set hold [expr {[dict get $K hold_us] * 1e-6}]
    set kmin [dict get $K min]; set kout [dict get $K out_max]
    set tpre 5e-9
    set tstop [expr {$tpre + $hold}]
    set allres {}
    set okall 1
    foreach {cname cc} [dict get $K corners] {
        set vdd [dict get $cc vdd]
        set deck [list "* delab130 keeper bench: $cell, $cname" [lib_line [dict get $cc lib]] \
            ".include [file normalize $dyn]" ".temp [dict get $cc temp]" ".option scale=1" "VDUT vdut 0 $vdd" \
            "VCLK in_$clk 0 PWL(0 0 [ns $tpre] 0 [ns [expr {$tpre + 50e-12}]] $vdd)"]
        set held {}
        set j 0
        foreach pat [dict get $K patterns] {
            set vals {}
            foreach p $data { lappend vals $p [expr {[dict exists $pat $p] ? [dict get $pat $p] : 0}] }
            foreach p $data { lappend deck "V${j}_$p p${j}_$p 0 [expr {[dict get $vals $p] * $vdd}]" }
            foreach o $outputs { if {![eval_with [dict get $M evaluate $o] $vals]} { lappend held $j $o } }
            foreach v {k n} sub [list ${cell}_dyn ${cell}_nokeep] {
                set map [list apply {{outputs clk j v p} {
                    if {$p eq $clk} { return in_$p }
                    if {$p in $outputs} { return o${v}${j}_$p }
                    return p${j}_$p
                }} $outputs $clk $j $v]
                lappend deck "X$v$j [conn $ports $map] [lmap o $outputs {string cat x${v}${j}_$o}] $sub"
                foreach o $outputs { lappend deck "CL$v${j}_$o o${v}${j}_$o 0 ${LOAD_FF}f" }
            }
            incr j
        }
        lappend deck ".control" "tran 1n [ns $tstop] 0 100n"
        set from [ns [expr {$tpre + 1e-9}]]
        foreach {j o} $held {
            foreach v {k n} {
                lappend deck "meas tran m_min_${v}${j}_$o min v(x${v}${j}_$o) from=$from to=[ns $tstop]" \
                    "meas tran m_out_${v}${j}_$o max v(o${v}${j}_$o) from=$from to=[ns $tstop]" \
                    "meas tran m_cross_${v}${j}_$o when v(x${v}${j}_$o)=[expr {$kmin * $vdd}] fall=1" \
                    "meas tran m_half_${v}${j}_$o when v(x${v}${j}_$o)=[expr {$vdd / 2.0}] fall=1" \
                    "meas tran m_start_${v}${j}_$o find v(x${v}${j}_$o) at=$from" \
                    "meas tran m_dip_${v}${j}_$o min v(x${v}${j}_$o) from=[ns $tpre] to=[ns $tstop]"
            }
        }
        lappend deck "quit" ".endc" ".end"
        set m [run_deck keep_$cname $deck]
        if {![dict size $m]} { puts "ERROR: ngspice failed for the keeper bench at $cname (see dyn_keep/keep_$cname.log)"; exit 1 }
        # lk: level of a measurement (lower-case names), "" when it failed
        set lk [list apply {{m k} { set k [string tolower $k]; expr {[dict exists $m $k] ? [dict get $m $k] : ""} }} $m]
        set kmn 1e9; set kat ""; set kom -1e9; set kdip 1e9
        set nmn 1e9; set nstart 1e9; set ncross ""; set ncat ""; set nhalf ""
        foreach {j o} $held {
            set pj [lindex [dict get $K patterns] $j]
            set v [{*}$lk m_min_k${j}_$o]; set w [{*}$lk m_out_k${j}_$o]
            if {$v eq "" || $w eq ""} { lappend fails "$cname: no level of $o, pattern $j"; continue }
            if {$v < $kmn} { set kmn $v; set kat "$o node, pattern $pj" }
            if {$w > $kom} { set kom $w }
            set v [{*}$lk m_dip_k${j}_$o]; if {$v ne "" && $v < $kdip} { set kdip $v }
            set v [{*}$lk m_min_n${j}_$o]; if {$v ne "" && $v < $nmn} { set nmn $v }
            set v [{*}$lk m_start_n${j}_$o]; if {$v ne "" && $v < $nstart} { set nstart $v }
            set t [{*}$lk m_cross_n${j}_$o]
            if {$t ne "" && ($ncross eq "" || $t - $tpre < $ncross)} { set ncross [expr {max(0, $t - $tpre)}]; set ncat "$o node, pattern $pj" }
            set t [{*}$lk m_half_n${j}_$o]
            if {$t ne "" && ($nhalf eq "" || $t - $tpre < $nhalf)} { set nhalf [expr {max(0, $t - $tpre)}] }
        }
        set ok [expr {$kmn < 1e8 && $kmn >= $kmin * $vdd && $kom <= $kout * $vdd && ![llength $fails]}]
        if {!$ok} { set okall 0 }
        lappend allres ${cname}_vdd $vdd ${cname}_min [format %.3f $kmn] ${cname}_min_at [list $kat] \
            ${cname}_out_max [format %.3f $kom] ${cname}_dip [format %.3f $kdip] \
            ${cname}_stated [list [format ">=%.3f for %g us, out <=%.3f" [expr {$kmin * $vdd}] [dict get $K hold_us] [expr {$kout * $vdd}]]] \
            ${cname}_nokeep_start [format %.3f $nstart] ${cname}_nokeep_min [format %.3f $nmn] \
            ${cname}_nokeep_below_ns [if {$ncross eq ""} { string cat never } else { format %.2f [expr {$ncross * 1e9}] }] \
            ${cname}_nokeep_half_us [if {$nhalf eq ""} { string cat never } else { format %.2f [expr {$nhalf * 1e6}] }] \
            ${cname}_nokeep_at [list $ncat] \
            ${cname} [expr {$ok ? "PASS" : "FAIL"}]
    }
    set res [concat [list cell $cell netlist [file tail $netlist] hold_us [dict get $K hold_us] \
        corners [list [dict keys [dict get $K corners]]] keepers [list $keepers]] $allres \
        [list keeper [expr {$okall ? "PASS" : "FAIL"}] failures [list $fails]]]
    set fh [open [file join $outdir dyn_keep.txt] w]; foreach {k v} $res { puts $fh [format "%-22s %s" $k $v] }; close $fh
    set s "$cell keeper [dict get $res keeper]"
    foreach c [dict keys [dict get $K corners]] { append s " | $c: min [dict get $res ${c}_min] V; no keeper [dict get $res ${c}_nokeep_min] V, below VDD/2 at [dict get $res ${c}_nokeep_half_us] us" }
    puts $s
} elseif {$mode eq "report"} {
    # ======================= report lines for check_cell =======================
    # "check value PASS|FAIL|info" lines (check_cell's format) from dyn_tt.txt, dyn_ss.txt, dyn_keep.txt
    # in OUTDIR (dyn_MODE.out holds a failed run's message); exit 1 if a check fails or did not run
    set bad 0
    proc line {c v r} { global bad; puts [format "%-22s %-34s %s" $c $v $r]; if {$r eq "FAIL"} { set bad 1 } }
    proc load_res {f} {
        set d [dict create]
        foreach l [split [readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k [string trim $v] } }
        return $d
    }
    proc g {k} { global R; if {[dict exists $R $k]} { return [dict get $R $k] }; return "?" }
    proc why {m} {
        set f [file join $::outdir dyn_$m.out]
        set w [expr {[file exists $f] ? [lindex [split [string trim [readfile $f]] \n] 0] : ""}]
        return [string range [expr {$w eq "" ? "no result" : $w}] 0 59]
    }
    foreach c {tt ss} {
        set f [file join $outdir dyn_$c.txt]
        if {![file exists $f]} { line sim_$c [why $c] FAIL; continue }
        set R [load_res $f]
        line sim_${c}_function "[g cycles] cycles (pre+eval [g period_ns] ns), RC" [g function]
        if {[g function] ne "PASS"} { puts "    [string range [join [lindex [g failures] 0] {; }] 0 299]" }
        line sim_${c}_swing "high [g min_high] low [g max_low] V" [g swing]
        line "" "stated: [lindex [g swing_stated] 0]" ""
        line sim_${c}_precharge "nodes >= [g precharge_min] V at its end" [g precharge]
        line "" "stated: >=[g precharge_stated]" ""
        line sim_${c}_charge "held node >= [g charge_min] V, out <= [g charge_out_max] V" [g charge]
        line "" "stated: [lindex [g charge_stated] 0]; worst [lindex [g charge_at] 0]" ""
        line sim_${c}_delay "worst [g worst_delay_ps] ps [lindex [g worst_arc] 0], per output [lindex [g delay_rise_ps] 0], reset [g reset_delay_ps] ps" info
        line sim_${c}_energy "[g energy_fj] fJ/cycle" info
    }
    set f [file join $outdir dyn_keep.txt]
    if {![file exists $f]} { line keeper [why keep] FAIL } else {
        set R [load_res $f]
        foreach c [lindex [g corners] 0] {
            line keeper_$c "held node >= [g ${c}_min] V for [g hold_us] us, out <= [g ${c}_out_max] V" [g $c]
            line "" "stated: [lindex [g ${c}_stated] 0] ([g ${c}_vdd] V)" ""
            set t1 [g ${c}_nokeep_below_ns]; set t2 [g ${c}_nokeep_half_us]
            set t1 [if {$t1 eq "never"} { string cat never } else { string cat "$t1 ns into evaluate" }]
            set t2 [if {$t2 eq "never"} { string cat "never in [g hold_us] us" } else { string cat "at $t2 us" }]
            line "" "no keeper: [g ${c}_nokeep_start] V 1 ns into evaluate, [g ${c}_nokeep_min] V at [g hold_us] us; below the stated level $t1, below VDD/2 $t2" ""
        }
        if {[lindex [g failures] 0] ne ""} { line keeper [string range [join [lindex [g failures] 0] {; }] 0 59] FAIL }
    }
    exit $bad
} else {
    puts "ERROR: mode must be tt, ss, keep or report, got '$mode'"; exit 1
}
