# write_lib.tcl: Liberty file of one corner from the characterization measurements.
#
#   tclsh char/write_lib.tcl CORNER OUTFILE [DATADIR [CELL ...]]
#     reads DATADIR/<cell>/CORNER.txt or .txt.gz (default char/data, the committed measurements) for every cell in cells/ (or the cells named),
#     writes OUTFILE.
# Numbers are rounded here (fixed decimals), so the same measurements always give the same text.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $CHAR_DIR libfmt.tcl]
lassign $argv corner outfile datadir
set only [lrange $argv 3 end]
if {$outfile eq ""} { puts stderr "usage: write_lib.tcl CORNER OUTFILE \[DATADIR\]"; exit 2 }
if {$datadir eq ""} { set datadir [file join $CHAR_DIR data] }
array set C $CORNERS($corner)
set libname delab130__$C(name)
set cells [liberty_cells]
if {[llength $only]} { set cells [lsort $only] }

# ---- number formats (units: ns, pF, pJ, nW) ----
proc fmt {v d} {
    set s [format "%.${d}f" $v]
    if {[regexp {^-0\.0*$} $s]} { set s [string range $s 1 end] }
    return $s
}
proc ns {v} { fmt [expr {$v * 1e9}] 5 }      ;# seconds -> ns, 10 fs
proc pf {v} { fmt [expr {$v * 1e12}] 6 }     ;# farads -> pF, 1 aF
proc pj {v} { fmt [expr {$v * 1e12}] 6 }     ;# joules -> pJ, 1 aJ
proc nw {v} { fmt [expr {$v * 1e9}] 7 }      ;# watts -> nW
proc idx {l} { return [join [lmap x $l { fmt $x 7 }] ", "] }

# ---- the header's conventions: the lib lines of verify/limits.txt (tests/spec compares them with the
# sign-off spec). The numbers above are written in ns, pF, pJ and nW and the indices (SLEWS, LOADS of
# common.tcl) are in ns and pF, so a unit these do not write is refused, never written unscaled; the
# tables end at the last input-transition index, so default_max_transition may not lie beyond it.
source [file join $TOP verify limits.tcl]
proc lib_unit {key unit} {
    set v [limit lib $key]
    if {$v ne $unit} { puts stderr "write_lib: verify/limits.txt lib $key $v: the tables are written in $unit"; exit 1 }
    return $v
}
set TIME_UNIT [lib_unit time_unit 1ns]
set LEAK_UNIT [lib_unit leakage_power_unit 1nW]
regexp {^([0-9.]+)(\w+)$} [lib_unit capacitive_load_unit 1pf] -> CAP_N CAP_U
set MAX_TR [limit lib default_max_transition]
if {$MAX_TR > [lindex $SLEWS end]} {
    puts stderr "write_lib: verify/limits.txt lib default_max_transition $MAX_TR ns is beyond the last index [lindex $SLEWS end] ns"; exit 1
}
set SLEW_DERATE [limit lib slew_derate_from_library]
set BASE_LOADS $LOADS

# ---- read one cell's measurements ----
proc read_data {file} {
    set D [dict create arcs {} static {} points [dict create] pincaps {}]
    foreach line [split [string trim [read_data_text $file]] \n] {
        switch [lindex $line 0] {
            cell { dict set D head $line }
            arc { dict lappend D arcs [dict create arc [lindex $line 1] {*}[lrange $line 2 end]] }
            static { dict lappend D static $line }
            point {
                set r [lrange $line 2 end]
                dict set D points [lindex $line 1],[dict get $r edge],[dict get $r slew],[dict get $r load] $r
            }
            pincap { dict lappend D pincaps [dict create pin [lindex $line 1] {*}[lrange $line 2 end]] }
            runtime_s { dict set D runtime $line }
        }
    }
    return $D
}

# table (rows = slews, columns = loads) of field f of arc copy nm, edge e
proc table {D nm e f} {
    global SLEWS LOADS
    set t {}
    foreach s $SLEWS {
        set row {}
        foreach l $LOADS { lappend row [dict get [dict get $D points] $nm,$e,$s,$l $f] }
        lappend t $row
    }
    return $t
}
proc tmap {t script} { lmap row $t { lmap x $row { apply [list x $script] $x } } }
proc tmax {ts} {
    set r [lindex $ts 0]
    foreach t [lrange $ts 1 end] { set r [lmap ra $r rb $t { lmap a $ra b $rb { expr {max($a, $b)} } }] }
    return $r
}
proc tavg {ts} {
    set r [lindex $ts 0]
    foreach t [lrange $ts 1 end] { set r [lmap ra $r rb $t { lmap a $ra b $rb { expr {$a + $b} } }] }
    set n [llength $ts]
    return [lmap ra $r { lmap a $ra { expr {$a / $n} } }]
}

set L {}
proc out {ind text} { global L; lappend L "[string repeat { } [expr {4 * $ind}]]$text" }
proc out_table {ind kind template t conv} {
    global SLEWS LOADS
    out $ind "$kind (\"$template\") \{"
    out [expr {$ind+1}] "index_1(\"[idx $SLEWS]\");"
    out [expr {$ind+1}] "index_2(\"[idx $LOADS]\");"
    set rows [lmap row $t { string cat \" [join [lmap x $row { $conv $x }] ", "] \" }]
    set sep ", \\\n[string repeat { } [expr {4 * ($ind + 1) + 7}]]"
    out [expr {$ind+1}] "values([join $rows $sep]);"
    out $ind "\}"
}

# the comment of a dynamic (precharge/evaluate) cell: its convention and what its model says
proc dynamic_comment {meta} {
    global SLEWS
    set clk [dict get $meta clock]
    set data [lsearch -all -inline -not -exact [dict get $meta inputs] $clk]
    set valid [expr {[dict exists $meta valid] ? [dict get $meta valid] : 1}]
    foreach l [list \
        "/* Dynamic (precharge/evaluate) cell, clock $clk. $clk = 0: precharge, every output 0;" \
        " * $clk = 1: evaluate, the outputs take the function's value." \
        " * Convention: the data inputs [join $data {, }] change only while $clk = 0" \
        " * and are stable while $clk = 1, in states where" \
        " *   $valid." \
        " * Timing: arcs from $clk only, positive_unate: $clk rising evaluates (an output whose function" \
        " * is 1 rises), $clk falling precharges (it falls). One timing group (and one internal_power" \
        " * group) per output, without a when: every table is, point by point, the maximum over all the" \
        " * measured data states that sensitize the output and keep the convention (STA takes the" \
        " * maximum over parallel arcs anyway); each group's comment names the worst state of each table" \
        " * at its middle point. The data inputs carry no arc (a data input falling in evaluate cannot" \
        " * recharge a discharged node: a data -> output arc would be false) and no timing check (no" \
        " * setup/hold is characterized): a design must keep them stable while $clk = 1." \
        " * Transients start from DC operating points: $clk rising from precharge (every dynamic node" \
        " * at VDD, unique); $clk falling from evaluate, each dynamic node set (.nodeset) to the level" \
        " * precharge and evaluate leave it: low where its output is 1, else high, held by its keeper." \
        " * Leakage: every data state of the convention, in both phases. Data pin capacitance: largest" \
        " * over the pin's edges between valid states in precharge and in evaluate where the edge" \
        " * changes no output, at [lindex $SLEWS 2] ns and the smallest load. */" \
        ] { out 2 $l }
}

# A dynamic cell's clock arc has one group: every table the pointwise maximum over its data states.
# The middle table point (3rd of 6 input transitions, 3rd of 5 loads), where the comment names the worst
proc mid_point {} {
    global SLEWS LOADS
    return [list [expr {([llength $SLEWS] - 1) / 2}] [expr {([llength $LOADS] - 1) / 2}]]
}
# the data state (when text) of the member whose table (of the list ts, one a member) is largest there
proc worst_state {members ts} {
    lassign [mid_point] i j
    set k 0
    for {set m 1} {$m < [llength $ts]} {incr m} { if {[lindex $ts $m $i $j] > [lindex $ts $k $i $j]} { set k $m } }
    set side [dict get [lindex $members $k] side]
    return [when_text [dict keys $side] $side]
}
# the group's comment: what its tables are, and worst (dict table -> state) at the middle point
proc max_comment {ind p o n worst} {
    global SLEWS LOADS
    lassign [mid_point] i j
    out $ind "/* $p -> $o: one group, no when; each table is the pointwise maximum over the $n measured"
    out $ind " * data states that sensitize $o and keep the convention. The worst state at the middle"
    out $ind " * point ([fmt [lindex $SLEWS $i] 7] ns, [fmt [lindex $LOADS $j] 7] pF), per table:"
    set ts [dict keys $worst]
    foreach t $ts { out $ind " *   [format %-16s $t] [dict get $worst $t][expr {$t eq [lindex $ts end] ? " */" : ""}]" }
}

# ---- header ----
set any [read_data [data_file [file join $datadir [lindex $cells 0]] $corner]]
set rs [dict get [dict get $any head] rs_ohm]
set vdd $C(vdd)
set nS [llength $SLEWS]; set nL [llength $LOADS]
set tmpl del_1_${nS}_$nL
set ptmpl power_outputs_1_${nS}_$nL
lappend L "/* $libname: delab130 standard cells (double height, sky130_fd_sc_hd rows), corner $corner:" \
" * model section $C(lib), VDD $C(vdd) V, $C(temp) C. Written by char/write_lib.tcl from ngspice runs" \
" * (char/char.tcl) on each cell's Magic R+C-extracted netlist (build/cells/<cell>/<cell>.rc.spice;" \
" * that extraction over-counts capacitance by roughly 1.7-1.9x: the delays here are pessimistic)." \
" * Conventions:" \
" *  - Driver: every input pin is driven by an ideal voltage ramp behind a ${rs} ohm source resistance." \
" *    The ramp is adjusted per arc, edge and table point until the 20-80 % transition AT THE CELL PIN" \
" *    equals the index (within [expr {round($SLEW_TOL * 100)}] %). Several of these cells feed a channel from an input pin" \
" *    (pass gates, transmission gates): that pin's driver also charges the output through the cell, so" \
" *    its delay depends on the driver; the ${rs} ohm source states which driver these tables assume." \
" *  - input_net_transition = 20-80 % transition at the pin; delay = pin 50 % -> output 50 % of VDD." \
" *    Each edge starts from the DC operating point of its starting input state (floating internal" \
" *    nodes at their leakage level); a cell's other outputs carry the same load as the timed one." \
" *  - Indices: input transition [idx [list [lindex $SLEWS 0] [lindex $SLEWS end]]] ns ([llength $SLEWS] points); load [idx [list [lindex $LOADS 0] [lindex $LOADS end]]] pF" \
" *    ([llength $LOADS] points) for drive 1, times N for a cell named _N (its tables carry their own index_2)." \
" *  - Output transition = 20-80 % of VDD. Reduced-swing outputs (a settled level short of 95 % of its" \
" *    rail, e.g. a high passed through an nmos) never reach 80 %: their transition is 2 x (20 -> 50 %)" \
" *    (or 2 x (50 -> 80 %) for a reduced low); such timing groups say so in a comment." \
" *  - timing_sense from the function. An arc that more than one side-input state sensitizes (every" \
" *    non-unate arc, e.g. an XOR input or a mux select) has one timing group per such state, with its" \
" *    when; the group's timing_sense is the arc's sense in that state. A dynamic cell's clock arcs" \
" *    have one group each, the pointwise maximum over the states (see the cell's comment)." \
" *  - internal_power = energy from VPWR plus the energy the input drivers deliver into all input pins" \
" *    over the edge (static power removed), minus 1/2 C_load VDD^2 (the switching part STA adds per" \
" *    output edge). A pass-gate input delivers charge to the load through the cell, so a falling" \
" *    output can return energy to the driver: negative values are expected there." \
" *  - Pin capacitance: charge into the pin over an edge / VDD at the smallest load and" \
" *    [lindex $SLEWS 2] ns input transition, largest over the side-input states (rise: pin rising). A pin that" \
" *    feeds a channel also carries the output load when the channel is on: see each pin's comment." \
" *  - Leakage: DC operating point per input state (VPWR plus input pins), cell_leakage_power = mean." \
" *  - Area: the cell boundary (build/cells/<cell>/report.txt) in um^2." \
" */"
out 0 "library (\"$libname\") \{"
foreach l [list \
    {technology ("cmos");} \
    {delay_model : "table_lookup";} \
    {bus_naming_style : "%s[%d]";} \
    "time_unit : \"$TIME_UNIT\";" \
    {voltage_unit : "1V";} \
    "leakage_power_unit : \"$LEAK_UNIT\";" \
    {current_unit : "1mA";} \
    {pulling_resistance_unit : "1kohm";} \
    "capacitive_load_unit([fmt $CAP_N 10], \"$CAP_U\");" \
    {revision : 1.0000000000;} \
    {default_cell_leakage_power : 0.0000000000;} \
    {default_fanout_load : 1.0000000000;} \
    {default_inout_pin_cap : 0.0000000000;} \
    {default_input_pin_cap : 0.0000000000;} \
    "default_max_transition : [fmt $MAX_TR 7];" \
    {default_output_pin_cap : 0.0000000000;} \
    {default_leakage_power_density : 0.0000000000;} \
    "default_operating_conditions : \"$C(name)\";" \
    "nom_process : [fmt $C(process) 7];" \
    "nom_temperature : [fmt $C(temp) 7];" \
    "nom_voltage : [fmt $C(vdd) 7];" \
    "input_threshold_pct_fall : [fmt [expr {$TH_MID * 100}] 7];" \
    "input_threshold_pct_rise : [fmt [expr {$TH_MID * 100}] 7];" \
    "output_threshold_pct_fall : [fmt [expr {$TH_MID * 100}] 7];" \
    "output_threshold_pct_rise : [fmt [expr {$TH_MID * 100}] 7];" \
    "slew_lower_threshold_pct_fall : [fmt [expr {$TH_LO * 100}] 7];" \
    "slew_lower_threshold_pct_rise : [fmt [expr {$TH_LO * 100}] 7];" \
    "slew_upper_threshold_pct_fall : [fmt [expr {$TH_HI * 100}] 7];" \
    "slew_upper_threshold_pct_rise : [fmt [expr {$TH_HI * 100}] 7];" \
    "slew_derate_from_library : [fmt $SLEW_DERATE 10];" \
    ] { out 1 $l }
out 1 "operating_conditions (\"$C(name)\") \{"
out 2 "process : [fmt $C(process) 7];"
out 2 "temperature : [fmt $C(temp) 7];"
out 2 "voltage : [fmt $C(vdd) 7];"
out 2 "tree_type : \"balanced_tree\";"
out 1 "\}"
foreach v {VGND VNB} { out 1 "voltage_map (\"$v\", 0.0000000);" }
foreach v {VPB VPWR} { out 1 "voltage_map (\"$v\", [fmt $vdd 7]);" }
out 1 "lu_table_template (\"$tmpl\") \{"
out 2 {variable_1 : "input_net_transition";}
out 2 {variable_2 : "total_output_net_capacitance";}
out 2 "index_1(\"[idx $SLEWS]\");"
out 2 "index_2(\"[idx $BASE_LOADS]\");"
out 1 "\}"
out 1 "power_lut_template (\"$ptmpl\") \{"
out 2 {variable_1 : "input_transition_time";}
out 2 {variable_2 : "total_output_net_capacitance";}
out 2 "index_1(\"[idx $SLEWS]\");"
out 2 "index_2(\"[idx $BASE_LOADS]\");"
out 1 "\}"

# ---- cells ----
foreach cell $cells {
    set f [data_file [file join $datadir $cell] $corner]
    if {![file exists $f]} { puts stderr "write_lib: no measurements $f"; exit 1 }
    set D [read_data $f]
    set head [dict get $D head]
    # cell_loads scales the global LOADS: start from drive 1 for every cell
    set LOADS $BASE_LOADS
    set LOADS [cell_loads $cell]
    if {[dict get $head slews] ne $SLEWS || [dict get $head loads] ne $LOADS || [dict get $head vdd] != $vdd
        || [dict get $head rs_ohm] != $rs} {
        puts stderr "write_lib: $f was measured with other indices, supply or driver: re-run the characterization"; exit 1
    }
    set meta [read_meta [file join $TOP cells $cell $cell.meta]]
    set inputs [dict get $meta inputs]
    # every table point's pin transition must have reached its index
    dict for {k r} [dict get $D points] {
        if {![dict get $r pin_slew_ok]} { puts stderr "write_lib: $cell $corner $k: pin transition [dict get $r pin_slew] s off its index"; exit 1 }
    }
    # the arcs measured must be the arcs of the function as it is now
    set want [lmap a [cell_arcs $meta] { list [dict get $a pin] [dict get $a out] [dict get $a side] [dict get $a sense] }]
    set have [lmap a [dict get $D arcs] { list [dict get $a pin] [dict get $a out] [dict get $a side] [dict get $a sense] }]
    if {$want ne $have} { puts stderr "write_lib: $f does not match the function of $cell (re-run char)"; exit 1 }
    # area from the boundary line of the cell's report
    set rep [file join $TOP build cells $cell report.txt]
    if {![regexp -line {^boundary\s+([0-9.]+) x ([0-9.]+) um} [readfile $rep] -> bw bh]} { puts stderr "write_lib: no boundary in $rep"; exit 1 }
    set area [expr {$bw * $bh}]

    set dynamic [is_dynamic $meta]
    out 1 "cell (\"$cell\") \{"
    out 2 "/* [dict get $meta title]; measured on [dict get $head netlist] */"
    if {$dynamic} { dynamic_comment $meta }
    set leaks {}
    foreach s [dict get $D static] {
        lassign $s - st vals - lw
        lappend leaks $lw
        out 2 "leakage_power () \{"
        out 3 "value : [nw $lw];"
        out 3 "when : \"[when_text $inputs $vals]\";"
        out 2 "\}"
    }
    out 2 "area : [fmt $area 7];"
    out 2 "cell_footprint : \"[regsub {_[0-9]+$} $cell {}]\";"
    out 2 "cell_leakage_power : [nw [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}]];"
    # a dynamic cell's function reads like a gate's (CLK & ...): no synthesis or sizing tool may pick it
    # for logic; it is instantiated by hand, with its clock
    if {$dynamic} { out 2 "dont_use : true;" }
    out 2 "pg_pin (\"VGND\") \{"
    out 3 {pg_type : "primary_ground";}
    out 3 {related_bias_pin : "VNB";}
    out 3 {voltage_name : "VGND";}
    out 2 "\}"
    out 2 "pg_pin (\"VNB\") \{"
    out 3 {pg_type : "pwell";}
    out 3 {physical_connection : "device_layer";}
    out 3 {voltage_name : "VNB";}
    out 2 "\}"
    out 2 "pg_pin (\"VPB\") \{"
    out 3 {pg_type : "nwell";}
    out 3 {physical_connection : "device_layer";}
    out 3 {voltage_name : "VPB";}
    out 2 "\}"
    out 2 "pg_pin (\"VPWR\") \{"
    out 3 {pg_type : "primary_power";}
    out 3 {related_bias_pin : "VPB";}
    out 3 {voltage_name : "VPWR";}
    out 2 "\}"

    # input pins: capacitance from the pin charge of its arc copies (a dynamic cell's data pins: of its
    # cap copies, measured at the smallest load only: they have no arc, so no channel to an output)
    set arcs [dict get $D arcs]
    set si [lindex $SLEWS 2]; set l0 [lindex $LOADS 0]; set lN [lindex $LOADS end]
    foreach p $inputs {
        set cr 0; set cf 0; set crN 0; set cfN 0
        set data [expr {$dynamic && $p ne [dict get $meta clock]}]
        if {$data} {
            set n 0
            foreach r [dict get $D pincaps] {
                if {[dict get $r pin] ne $p} continue
                if {![dict get $r pin_slew_ok]} { puts stderr "write_lib: $cell $corner: $p pin transition [dict get $r pin_slew] s off its index"; exit 1 }
                if {[dict get $r slew] != $si || [dict get $r load] != $l0} { puts stderr "write_lib: $f: $p capacitance not at [fmt $si 7] ns, [fmt $l0 7] pF"; exit 1 }
                if {[dict get $r edge] eq "r"} { set cr [expr {max($cr, [dict get $r charge] / $vdd)}] } else { set cf [expr {max($cf, -[dict get $r charge] / $vdd)}] }
                incr n
            }
            if {!$n} { puts stderr "write_lib: $f: no capacitance measurement of data pin $p (re-run char)"; exit 1 }
        }
        foreach a $arcs {
            if {[dict get $a pin] ne $p} continue
            set nm [dict get $a arc]
            set pts [dict get $D points]
            set cr [expr {max($cr, [dict get $pts $nm,r,$si,$l0 charge] / $vdd)}]
            set cf [expr {max($cf, -[dict get $pts $nm,f,$si,$l0 charge] / $vdd)}]
            set crN [expr {max($crN, [dict get $pts $nm,r,$si,$lN charge] / $vdd)}]
            set cfN [expr {max($cfN, -[dict get $pts $nm,f,$si,$lN charge] / $vdd)}]
        }
        out 2 "pin (\"$p\") \{"
        if {$data} {
            out 3 "/* data input of a dynamic cell: no timing arc, no timing check; stable while [dict get $meta clock] = 1 (see the cell's comment) */"
        }
        if {max($crN, $cfN) > 1.5 * max($cr, $cf)} {
            out 3 "/* feeds a channel: at the largest load ([fmt $lN 7] pF) this pin takes [pf $crN] pF rising, [pf $cfN] pF falling */"
        }
        out 3 "capacitance : [pf [expr {max($cr, $cf)}]];"
        out 3 "clock : \"[expr {$dynamic && $p eq [dict get $meta clock] ? "true" : "false"}]\";"
        out 3 {direction : "input";}
        out 3 "fall_capacitance : [pf $cf];"
        out 3 "max_transition : [fmt [lindex $SLEWS end] 7];"
        out 3 {related_ground_pin : "VGND";}
        out 3 {related_power_pin : "VPWR";}
        out 3 "rise_capacitance : [pf $cr];"
        out 2 "\}"
    }

    # output pins
    foreach {o e} [dict get $meta function] {
        out 2 "pin (\"$o\") \{"
        out 3 {direction : "output";}
        out 3 "function : \"[liberty_function $e]\";"
        # group the arc copies by related pin
        foreach p $inputs {
            set mine [lmap a $arcs { if {[dict get $a pin] ne $p || [dict get $a out] ne $o} continue; set a }]
            if {![llength $mine]} continue
            set overall [dict get [lindex $mine 0] overall]
            # groups: one per sensitizing side-input state, with its when when there is more than one
            # (always so for a non-unate arc); a single sensitizing state needs no condition. A dynamic
            # cell: one group of every state (positive_unate clock arcs), tables their pointwise maximum
            if {$dynamic} {
                if {$overall ne "positive_unate"} { puts stderr "write_lib: $cell: $p -> $o is $overall, not positive_unate"; exit 1 }
                set groups [list [list $mine "" $overall]]
            } elseif {[llength $mine] > 1} {
                set groups [lmap a $mine { list [list $a] [when_text [dict keys [dict get $a side]] [dict get $a side]] [dict get $a sense] }]
            } else {
                set groups [list [list $mine "" [dict get [lindex $mine 0] sense]]]
            }
            foreach g $groups {
                lassign $g members when sense
                # internal energy per output direction, from the edge of each member's pin that makes the
                # output go that way: measured energy minus 1/2 C_load VDD^2 (per load column), mean over
                # members (a dynamic cell's: maximum)
                set worst [dict create]
                foreach dir {rise fall} {
                    set ens {}
                    foreach a $members {
                        set nm [dict get $a arc]
                        set edge [expr {[dict get $a outdir_r] eq $dir ? "r" : "f"}]
                        set t [table $D $nm $edge energy]
                        lappend ens [lmap row $t { lmap x $row l $LOADS { expr {$x - 0.5 * $l * 1e-12 * $vdd * $vdd} } }]
                    }
                    if {$dynamic} {
                        set EN($dir) [tmax $ens]
                        dict set worst ${dir}_power [worst_state $members $ens]
                    } else {
                        set EN($dir) [tavg $ens]
                    }
                }
                out 3 "internal_power () \{"
                if {$dynamic} { max_comment 4 $p $o [llength $members] [dict merge {fall_power {} rise_power {}} $worst] }
                out_table 4 fall_power $ptmpl $EN(fall) pj
                out 4 "related_pin : \"$p\";"
                out_table 4 rise_power $ptmpl $EN(rise) pj
                if {$when ne ""} { out 4 "when : \"$when\";" }
                out 3 "\}"
            }
            set GROUPS($p) $groups
        }
        out 3 "max_capacitance : [fmt [lindex $LOADS end] 7];"
        out 3 {power_down_function : "(!VPWR + VGND)";}
        out 3 {related_ground_pin : "VGND";}
        out 3 {related_power_pin : "VPWR";}
        foreach p $inputs {
            if {![info exists GROUPS($p)]} continue
            foreach g $GROUPS($p) {
                lassign $g members when sense
                set overall [dict get [lindex $members 0] overall]
                set worst [dict create cell_fall {} cell_rise {} fall_transition {} rise_transition {}]
                foreach dir {rise fall} {
                    set dl {}; set tr {}; set red {}
                    foreach a $members {
                        set nm [dict get $a arc]
                        set edge [expr {[dict get $a outdir_r] eq $dir ? "r" : "f"}]
                        lappend dl [table $D $nm $edge delay]
                        lappend tr [table $D $nm $edge transition]
                        if {[dict get $a reduced_$edge] ne "0"} { lappend red [dict get $a reduced_$edge] }
                    }
                    set DL($dir) [tmax $dl]; set TR($dir) [tmax $tr]; set RED($dir) [lsort -unique $red]
                    if {$dynamic} {
                        dict set worst cell_$dir [worst_state $members $dl]
                        dict set worst ${dir}_transition [worst_state $members $tr]
                    }
                }
                out 3 "timing () \{"
                if {$overall eq "non_unate"} {
                    out 4 "/* $p -> $o is non_unate; this group: $when, where it is $sense */"
                } elseif {$when ne ""} {
                    out 4 "/* $p -> $o is $overall; one group per sensitizing side-input state */"
                } elseif {$dynamic} {
                    max_comment 4 $p $o [llength $members] $worst
                }
                foreach dir {rise fall} {
                    foreach r $RED($dir) {
                        out 4 "/* $dir: reduced-swing output ([expr {$r eq "high" ? "weak high" : "weak low"}]), ${dir}_transition = 2 x ([expr {$r eq "high" ? "20 -> 50" : "50 -> 80"}] %) */"
                    }
                }
                out_table 4 cell_fall $tmpl $DL(fall) ns
                out_table 4 cell_rise $tmpl $DL(rise) ns
                out_table 4 fall_transition $tmpl $TR(fall) ns
                out 4 "related_pin : \"$p\";"
                out_table 4 rise_transition $tmpl $TR(rise) ns
                out 4 "timing_sense : \"$sense\";"
                out 4 {timing_type : "combinational";}
                if {$when ne ""} { out 4 "when : \"$when\";" }
                out 3 "\}"
            }
        }
        unset -nocomplain GROUPS
        out 2 "\}"
    }
    out 1 "\}"
}
out 0 "\}"
file mkdir [file dirname [file normalize $outfile]]
writefile $outfile [join $L \n]\n
puts "write_lib: $outfile ([llength $cells] cells, corner $corner)"
