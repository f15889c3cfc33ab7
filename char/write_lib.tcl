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

# table (rows = slews, columns = the load index's points) of field f of arc copy nm, edge e
proc table {D nm e f} {
    global SLEWS NLOADS
    set t {}
    foreach s $SLEWS {
        set row {}
        for {set j 0} {$j < $NLOADS} {incr j} { lappend row [dict get [dict get $D points] $nm,$e,$s,$j $f] }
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
# a table; its indices are its template's (one template per load index: the library's head)
proc out_table {ind kind template t conv} {
    out $ind "$kind (\"$template\") \{"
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
# The middle table point (3rd of 6 input transitions, 4th of 7 loads), where the comment names the worst
proc mid_point {} {
    global SLEWS NLOADS
    return [list [expr {([llength $SLEWS] - 1) / 2}] [expr {($NLOADS - 1) / 2}]]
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
    global SLEWS LIDX
    lassign [mid_point] i j
    out $ind "/* $p -> $o: one group, no when; each table is the pointwise maximum over the $n measured"
    out $ind " * data states that sensitize $o and keep the convention. The worst state at the middle"
    out $ind " * point ([fmt [lindex $SLEWS $i] 7] ns, [fmt [lindex [dict get $LIDX $o] $j] 7] pF), per table:"
    set ts [dict keys $worst]
    foreach t $ts { out $ind " *   [format %-16s $t] [dict get $worst $t][expr {$t eq [lindex $ts end] ? " */" : ""}]" }
}

# ---- every cell's measurements, indices and load limits (the templates come before the cells) ----
set vdd $C(vdd)
set MAXTR_S [expr {[max_transition] * 1e-9}]   ;# the transition max_capacitance keeps (s)
set SETTLE {}
foreach cell $cells {
    set f [data_file [file join $datadir $cell] $corner]
    if {![file exists $f]} { puts stderr "write_lib: no measurements $f"; exit 1 }
    set D [read_data $f]
    set head [dict get $D head]
    # measured with this corner's supply, the indices and limits of common.tcl, the same driver
    foreach {k want} [list slews $SLEWS load_first $LOAD_FIRST nloads $NLOADS cap_limit [cell_cap_limit $cell]] {
        if {![dict exists $head $k] || [dict get $head $k] ne $want} {
            puts stderr "write_lib: $f was measured with other indices ($k): re-run the characterization"; exit 1
        }
    }
    if {[dict get $head vdd] != $vdd || abs([dict get $head max_tr] / $MAXTR_S - 1) > 1e-6} {
        puts stderr "write_lib: $f was measured at another supply or transition limit: re-run the characterization"; exit 1
    }
    if {![info exists RS]} { set RS [dict get $head rs_ohm]; set SETTLE [dict get $head settle] }
    if {[dict get $head rs_ohm] != $RS || [dict get $head settle] ne $SETTLE} {
        puts stderr "write_lib: $f was measured with another driver or energy window than [lindex $cells 0]: re-run the characterization"; exit 1
    }
    set lidx [data_indices $D]
    # every point at its output's index load
    dict for {k r} [dict get $D points] {
        set o [dict get [lindex [dict get $D arcs] [string range [lindex [split $k ,] 0] 1 end]] out]
        if {[dict get $r load] ne [lindex [dict get $lidx $o] [dict get $r li]]} {
            puts stderr "write_lib: $f: point $k at load [dict get $r load] pF, its index says [lindex [dict get $lidx $o] [dict get $r li]]"; exit 1
        }
    }
    set DATA($cell) $D
    set IDX($cell) $lidx
    set MAXCAP($cell) [data_max_caps $D $lidx $MAXTR_S]
}
set rs $RS
# dont_use: a cell that cannot drive DONT_USE_CAP within the transition limit at some corner is no
# gate a tool may pick, at any corner (every corner's measurements are read for it)
foreach cell $cells {
    set DONTUSE($cell) {}
    foreach k $CORNER_LIST {
        if {$k eq $corner} {
            set mc $MAXCAP($cell)
        } else {
            set f [data_file [file join $datadir $cell] $k]
            if {![file exists $f]} { puts stderr "write_lib: no measurements $f (dont_use reads every corner)"; exit 1 }
            set Dk [read_data $f]
            set mc [data_max_caps $Dk [data_indices $Dk] [expr {[dict get [dict get $Dk head] max_tr]}]]
        }
        dict for {o v} $mc {
            if {[lindex $v 0] < $DONT_USE_CAP} { lappend DONTUSE($cell) "$o [fmt [lindex $v 0] 7] pF at $k" }
        }
    }
}

# templates: the drive-1 index of common.tcl (the kit's), a drive-N cell's N x that, and an output
# whose load limit ends its index early its own (named after the cell and pin)
set nS [llength $SLEWS]
set TNAMES [dict create "" $LOADS]   ;# the drive-1 template always (the header names it)
proc template_of {cell o idx} {
    global TNAMES KIT_CMAX nS NLOADS
    set d [cell_drive $cell]
    if {$idx eq [load_index [format %.7f [expr {$KIT_CMAX * $d}]]]} {
        set sfx [expr {$d == 1 ? "" : "_x$d"}]
    } else {
        set sfx _[regsub {^delab130__} $cell {}]_$o
    }
    dict set TNAMES $sfx $idx
    return $sfx
}
foreach cell $cells {
    dict for {o idx} $IDX($cell) { set TMPL($cell,$o) [template_of $cell $o $idx] }
}

# ---- header ----
set tmpl del_1_${nS}_$NLOADS
set ptmpl power_outputs_1_${nS}_$NLOADS
set settle_ns [expr {[dict get $SETTLE wmax] * 1e9}]
lappend L "/* $libname: delab130 standard cells (double height, sky130_fd_sc_hd rows), corner $corner:" \
" * model section $C(lib), VDD $C(vdd) V, $C(temp) C. Written by char/write_lib.tcl from ngspice runs" \
" * (char/char.tcl) on each cell's extracted netlist (build/cells/<cell>/<cell>.rc.spice): Magic's" \
" * extresist R network with each net's capacitance counted once, the C-only extraction's" \
" * (verify/cap_once.tcl; verify/cap_check.tcl: every net's total within 2 % of it)." \
" * Conventions:" \
" *  - Driver: every input pin is driven by an ideal voltage ramp behind a ${rs} ohm source resistance." \
" *    The ramp is adjusted per arc, edge and table point until the 20-80 % transition AT THE CELL PIN" \
" *    equals the index (within [expr {round($SLEW_TOL * 100)}] %). Several of these cells feed a channel from an input pin" \
" *    (pass gates, transmission gates): that pin's driver also charges the output through the cell, so" \
" *    its delay depends on the driver; the ${rs} ohm source states which driver these tables assume." \
" *  - input_net_transition = 20-80 % transition at the pin; delay = pin 50 % -> output 50 % of VDD." \
" *    Each edge starts from the DC operating point of its starting input state (floating internal" \
" *    nodes at their leakage level). Every output has its own load index; at a table's load column j" \
" *    every output of the cell carries the j-th load of its own index." \
" *  - Indices: input transition [idx [list [lindex $SLEWS 0] [lindex $SLEWS end]]] ns ($nS points). Load: $NLOADS points, geometric" \
" *    from [fmt $LOAD_FIRST 7] pF to the output's end load, as the kit's tables: [fmt $KIT_CMAX 7] pF for drive 1, N x that" \
" *    for a cell named _N (templates ${tmpl}, ${tmpl}_xN) where the output keeps its transition within" \
" *    [fmt [max_transition] 7] ns (default_max_transition, sdc max_transition) at every input transition; else it ends at the" \
" *    largest load where it does (found by a search at the largest input transition, checked at" \
" *    every other; the output's own template, ${tmpl}_<cell>_<pin>). max_capacitance = the" \
" *    largest load at which every table of the output stays within that transition (linear between" \
" *    the points); a cell below [fmt $DONT_USE_CAP 7] pF at any corner is dont_use (its comment says where)." \
" *  - Output transition = 20-80 % of VDD. Reduced-swing outputs (a settled level short of 95 % of its" \
" *    rail, e.g. a high passed through an nmos) never reach 80 %: their transition is 2 x (20 -> 50 %)" \
" *    (or 2 x (50 -> 80 %) for a reduced low); such timing groups say so in a comment." \
" *  - timing_sense from the function. An arc that more than one side-input state sensitizes (every" \
" *    non-unate arc, e.g. an XOR input or a mux select) has one timing group per such state, with its" \
" *    when; the group's timing_sense is the arc's sense in that state. A dynamic cell's clock arcs" \
" *    have one group each, the pointwise maximum over the states (see the cell's comment)." \
" *  - internal_power = energy from VPWR plus the energy the input drivers deliver into all input pins" \
" *    to the end of the edge, minus the static power (the starting state's to the ramp's middle, the" \
" *    end state's after it), minus 1/2 C_load VDD^2 (the switching part STA adds per output edge). The" \
" *    end of the edge: the power still drawn above the end state's static power (mean over the last" \
" *    tenth of the window), times the window, within [expr {round([dict get $SETTLE tol] * 100)}] % of the edge's energy (or [fmt [expr {[dict get $SETTLE floor] * 1e12}] 3] pJ); the" \
" *    window doubles until it is, up to [fmt $settle_ns 0] ns after the ramp. A group whose energy has not settled by" \
" *    then says so in a comment (how many points, the power still drawn): its energy is counted to" \
" *    [fmt $settle_ns 0] ns (tests/unmet.txt lists it). A pass-gate input delivers charge to the load through the" \
" *    cell, so a falling output can return energy to the driver: negative values are expected there." \
" *  - Pin capacitance: charge into the pin over an edge / VDD at the smallest load and" \
" *    [lindex $SLEWS 2] ns input transition, largest over the side-input states (rise: pin rising). A pin that" \
" *    feeds a channel also carries the output load when the channel is on: see each pin's comment." \
" *  - Leakage: DC operating point per input state (VPWR plus input pins), cell_leakage_power = mean." \
" *  - Area: the cell boundary (build/cells/<cell>/report.txt) in um^2." \
" */"

# max_capacitance as written: the index's end as its index writes it, else the load found, 7 decimals
# rounded down (never past the crossing it was interpolated at)
proc cap_floor {mc end} {
    if {$mc == $end} { return [fmt $end 7] }
    return [fmt [expr {floor($mc * 1e7) / 1e7}] 7]
}
# the comment of a power group whose energy had not settled at some points (data_unsettled), per
# output direction
proc unsettled_comment {ind D members} {
    global NLOADS SLEWS UNSETTLED
    set names [lmap a $members { dict get $a arc }]
    foreach u $UNSETTLED {
        if {[dict get $u arc] ni $names} continue
        set dir [dict get $u outdir]
        if {![info exists W($dir)] || [dict get $u worst] > [lindex $W($dir) 1]} { set W($dir) [list [dict get $u points] [dict get $u worst] [dict get $u leak] [dict get $u window]] }
        dict incr N $dir [dict get $u points]
    }
    foreach dir {fall rise} {
        if {![info exists W($dir)]} continue
        lassign $W($dir) - worst leak win
        out $ind "/* ${dir}_power: the energy had not settled at [dict get $N $dir] of [expr {[llength $members] * [llength $SLEWS] * $NLOADS}] points: at the window's end"
        out $ind " * ([fmt [expr {$win * 1e9}] 1] ns) still up to [fmt [expr {$worst * 1e9}] 2] nW above the end state's static power ([fmt [expr {$leak * 1e9}] 3] nW); counted to there */"
    }
}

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
# one delay and one power template per load index (the tables carry no index of their own)
dict for {sfx ix} $TNAMES {
    out 1 "lu_table_template (\"$tmpl$sfx\") \{"
    out 2 {variable_1 : "input_net_transition";}
    out 2 {variable_2 : "total_output_net_capacitance";}
    out 2 "index_1(\"[idx $SLEWS]\");"
    out 2 "index_2(\"[idx $ix]\");"
    out 1 "\}"
    out 1 "power_lut_template (\"$ptmpl$sfx\") \{"
    out 2 {variable_1 : "input_transition_time";}
    out 2 {variable_2 : "total_output_net_capacitance";}
    out 2 "index_1(\"[idx $SLEWS]\");"
    out 2 "index_2(\"[idx $ix]\");"
    out 1 "\}"
}

# ---- cells ----
foreach cell $cells {
    set f [data_file [file join $datadir $cell] $corner]
    set D $DATA($cell)
    set head [dict get $D head]
    set LIDX $IDX($cell)
    set UNSETTLED [data_unsettled $D]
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
    if {[llength $DONTUSE($cell)]} {
        out 2 "/* dont_use: an output drives less than [fmt $DONT_USE_CAP 7] pF within the transition limit: [join $DONTUSE($cell) {, }] */"
    }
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
    if {$dynamic || [llength $DONTUSE($cell)]} { out 2 "dont_use : true;" }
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
    set si [lindex $SLEWS 2]; set jN [expr {$NLOADS - 1}]
    foreach p $inputs {
        set cr 0; set cf 0; set crN 0; set cfN 0
        set data [expr {$dynamic && $p ne [dict get $meta clock]}]
        if {$data} {
            set n 0
            foreach r [dict get $D pincaps] {
                if {[dict get $r pin] ne $p} continue
                if {![dict get $r pin_slew_ok]} { puts stderr "write_lib: $cell $corner: $p pin transition [dict get $r pin_slew] s off its index"; exit 1 }
                if {[dict get $r slew] != $si || [dict get $r load] != $LOAD_FIRST} { puts stderr "write_lib: $f: $p capacitance not at [fmt $si 7] ns, [fmt $LOAD_FIRST 7] pF"; exit 1 }
                if {[dict get $r edge] eq "r"} { set cr [expr {max($cr, [dict get $r charge] / $vdd)}] } else { set cf [expr {max($cf, -[dict get $r charge] / $vdd)}] }
                incr n
            }
            if {!$n} { puts stderr "write_lib: $f: no capacitance measurement of data pin $p (re-run char)"; exit 1 }
        }
        foreach a $arcs {
            if {[dict get $a pin] ne $p} continue
            set nm [dict get $a arc]
            set pts [dict get $D points]
            set cr [expr {max($cr, [dict get $pts $nm,r,$si,0 charge] / $vdd)}]
            set cf [expr {max($cf, -[dict get $pts $nm,f,$si,0 charge] / $vdd)}]
            set crN [expr {max($crN, [dict get $pts $nm,r,$si,$jN charge] / $vdd)}]
            set cfN [expr {max($cfN, -[dict get $pts $nm,f,$si,$jN charge] / $vdd)}]
        }
        out 2 "pin (\"$p\") \{"
        if {$data} {
            out 3 "/* data input of a dynamic cell: no timing arc, no timing check; stable while [dict get $meta clock] = 1 (see the cell's comment) */"
        }
        if {max($crN, $cfN) > 1.5 * max($cr, $cf)} {
            out 3 "/* feeds a channel: at the largest loads (every output at the end of its index: [join [lmap {o ix} $LIDX { string cat $o " " [fmt [lindex $ix end] 7] }] {, }] pF) this pin takes [pf $crN] pF rising, [pf $cfN] pF falling */"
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
                        lappend ens [lmap row $t { lmap x $row l [dict get $LIDX $o] { expr {$x - 0.5 * $l * 1e-12 * $vdd * $vdd} } }]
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
                unsettled_comment 4 $D $members
                out_table 4 fall_power $ptmpl$TMPL($cell,$o) $EN(fall) pj
                out 4 "related_pin : \"$p\";"
                out_table 4 rise_power $ptmpl$TMPL($cell,$o) $EN(rise) pj
                if {$when ne ""} { out 4 "when : \"$when\";" }
                out 3 "\}"
            }
            set GROUPS($p) $groups
        }
        lassign [dict get $MAXCAP($cell) $o] mc where
        set end [lindex [dict get $LIDX $o] end]
        if {$where ne "" && $mc == 0} {
            out 3 "/* no load within the transition limit: the output transition is above [fmt [max_transition] 7] ns already at the smallest load, $where;"
            out 3 " * the index ends at [fmt $end 7] pF, the smallest load a tool may give a gate (the cell is dont_use) */"
        } elseif {$where ne ""} {
            out 3 "/* max_capacitance below the index's end ([fmt $end 7] pF): the output transition reaches [fmt [max_transition] 7] ns there, $where */"
        } elseif {$end < [cell_cap_limit $cell]} {
            out 3 "/* the load index ends at max_capacitance: at the kit's end load ([cell_cap_limit $cell] pF) the output transition exceeds [fmt [max_transition] 7] ns */"
        }
        out 3 "max_capacitance : [cap_floor $mc $end];"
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
                out_table 4 cell_fall $tmpl$TMPL($cell,$o) $DL(fall) ns
                out_table 4 cell_rise $tmpl$TMPL($cell,$o) $DL(rise) ns
                out_table 4 fall_transition $tmpl$TMPL($cell,$o) $TR(fall) ns
                out 4 "related_pin : \"$p\";"
                out_table 4 rise_transition $tmpl$TMPL($cell,$o) $TR(rise) ns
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
