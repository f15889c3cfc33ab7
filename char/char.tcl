# char.tcl: NLDM characterization of one extracted cell at one corner (a fresh ngspice a batch of
# copies), or one part of it (CHAR_PART, below; char/run_parts runs the parts in parallel).
#
#   tclsh char/char.tcl CELL CORNER OUTFILE [N M]
#     CELL     a cell of cells/ (its .meta gives inputs, outputs, function)
#     CORNER   tt | ss | ff (common.tcl)
#     OUTFILE  measurement file (Tcl list lines, read by write_lib.tcl); N M: "cell N of M" in progress
#
# Netlist: build/cells/CELL/CELL.rc.spice (extresist's R network, each net's capacitance once, from the
# C-only extraction: verify/cap_once.tcl). Work folder: OUTFILE's folder.
#
# Bench. Independent copies of the cell, each with its own VPWR source, in two circuits loaded into one
# ngspice (pipe mode, driven from this script):
#   - "arc" copies: one for every input pin, side-input state that sensitizes an output (from the
#     function, common.tcl cell_arcs) and edge: its pin rises (or falls) once, from the DC operating point
#     of the starting state; the other inputs are held; it times every output that switches (every
#     output carries the load of the table point's column in its own index);
#   - "static" copies: one for every input state: leakage and the settled output level (one operating
#     point for all).
# Every input of every copy is driven by an ideal source behind RS_OHM (common.tcl). For each (input
# transition, load) table point this script sets the loads and every arc copy's source ramps (alter),
# runs one transient and reads .meas results; ramps are re-adjusted and the point re-run until every
# pin's 20-80 % transition is the index within SLEW_TOL, and the window widened until every copy's
# energy has settled (common.tcl SETTLE_*).
# Loads: each output has its own index (common.tcl load_index), 7 points up to its end load: the
# largest load up to the kit's (0.151 pF x drive) at which every arc's output transition stays within
# max_transition at every input transition, found first ("probe": a search at the largest input
# transition, then the other input transitions at the load found). At table column j every output
# of a copy carries the j-th load of its own index.
# Measured for every arc copy and table point:
#   delay       pin 50 % -> output 50 % of VDD
#   transition  output 20 -> 80 % of VDD; when a settled output level at either end (from the static
#               copies) is short of 95 % of its rail (a reduced swing), 2 x (20 -> 50 %) for a weak high,
#               2 x (50 -> 80 %) for a weak low
#   energy      from the copy's VPWR plus everything its input sources deliver into its pins, from the
#               ramp's start to the end of the run, minus the static power of the starting state until
#               the ramp's middle and of the end state after it; shared equally by the outputs that
#               switch. The run ends when the power still drawn (above the end state's static power)
#               times the window is within 1 % of the copy's energy (or 1 fJ), else at the hang
#               guard's window (100 ns after the ramps), where the record says settled 0 and gives
#               the power still drawn (residual_w)
#   charge      into the switching pin over the window (the pin capacitance is derived from it)
#   pin slew    20-80 % at the pin (what was actually reached)
# Dynamic cells (.meta kind dynamic: clock, valid; common.tcl cell_arcs): arcs from the clock only, in
# the data states `valid` allows; static copies only for valid data states (both clock phases). A
# data state in evaluate can hold a node high that the same inputs could also hold low (the keeper
# loop is bistable): every copy has a .nodeset of each dynamic node at its evaluate level (low where
# its carry is 1, else VDD), so an operating point in evaluate is the one precharge leaves; in
# precharge (clock 0) the operating point is unique (every node pulled to VDD), whatever the guess.
# The start levels of the transients' outputs are checked against the static copies. The data pins
# have no arcs: their capacitance comes from "cap" copies (a third circuit), one per data pin and side
# state whose both ends are valid, in precharge and in evaluate where the edge changes no output, run
# once at the writer's capacitance point (3rd input transition, smallest load).
# Output: OUTFILE, one Tcl list a line: header fields, then "arc", "static", "probe" (each batch's load
# limit per output and the points it ran), "point" (and "pincap") records.
#
# Parts (char/run_parts runs them in parallel, char/merge_parts.tcl joins them into the file above):
#   CHAR_PART=list          print the parts, one a line: static, probe 1 .. probe N, arc 1 .. arc N,
#                           cap 1 .. cap M
#   CHAR_PART="arc 3"       run the static copies and only that batch (likewise "probe 3", "cap 12",
#                           "static"); OUTFILE is then a part file: a "part" record, that batch's
#                           records (part static: header, arc and static records) and runtime_s
#   CHAR_BATCH=N            at most N arc (cap) copies a circuit, default BATCH; each batch starts
#                           fresh, so its numbers do not depend on the batches run before it
#   CHAR_NETLIST=FILE       read FILE instead of build/cells/CELL/CELL.rc.spice (run_parts: its copy)
#   CHAR_STATIC=FILE        a probe, arc or cap part: the static copies' results from part static's
#                           FILE (same cell, corner, netlist md5) instead of running them again
#   CHAR_PROBE="FILE ..."   an arc part: the load limits from every probe part's FILE

set t_start [clock milliseconds]
source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign $argv cell corner outfile nth count
if {$outfile eq ""} { puts stderr "usage: \[CHAR_PART=list|static|\"arc I\"|\"cap I\"\] char.tcl CELL CORNER OUTFILE \[N M\]"; exit 2 }
set outfile [file normalize $outfile]
if {$nth eq ""} { set nth 1; set count 1 }
set part [expr {[info exists env(CHAR_PART)] ? [string trim $env(CHAR_PART)] : ""}]
array set C $CORNERS($corner)
set vdd $C(vdd)
set meta [read_meta [file join $TOP cells $cell $cell.meta]]
set netlist [file join $TOP build cells $cell $cell.rc.spice]
if {[info exists env(CHAR_NETLIST)]} { set netlist [file normalize $env(CHAR_NETLIST)] }
if {![file exists $netlist]} { puts stderr "char: $netlist missing (run make in the top folder)"; exit 1 }
set netname [file tail $netlist]
set workdir [file dirname [file normalize $outfile]]
set tag $corner
if {$part ne "list"} {
    file mkdir $workdir
    # every deck includes this corner's copy of the netlist, taken now: a run of hours must not see a
    # netlist rebuilt meanwhile (the measurement file names the netlist it was taken on)
    file copy -force $netlist [file join $workdir ${tag}_$netname]
    set netlist [file join $workdir ${tag}_$netname]
}
set inputs [dict get $meta inputs]
set outputs [dict get $meta outputs]
set n [llength $inputs]
# the largest end load of the outputs' indices (pF) and the transition limit they respect (s)
set CLIMIT [cell_cap_limit $cell]
set MAX_TR [expr {[max_transition] * 1e-9}]
set ports [netlist_ports $netlist $cell]
set arcs [cell_arcs $meta]
set dynamic [is_dynamic $meta]
if {$dynamic} {
    set clk [dict get $meta clock]
    set XNODE [dynamic_nodes $netlist $cell $outputs]
}
# a batch as a part name: "arc 3" (what CHAR_PART takes to run it alone)
proc part_name {kind b} { return [expr {$kind eq "static" ? "static" : "$kind $b"}] }
# a computed number in a record: 7 significant digits, as ngspice prints its measurements (full
# doubles only made the measurement files larger)
proc g7 {v} { format %.6e $v }
proc progress {msg} {
    global nth count cell corner
    puts "char: cell $nth of $count ($cell), corner $corner: $msg"
    flush stdout
}

# ---- deck ----
# copies: list of dicts: name, kind (arc/static), pin (switching input, arc copies), vals (input bits,
# the pin at 0), arcs (indices into arcs: every output arc that this pin and side-input state
# sensitize; a multi-output cell times them all on one copy).
# Each table point is two transients: every arc copy's pin rises (edge r), then, in a second run,
# falls (edge f); each run starts from the DC operating point of its starting state, so no edge
# depends on the charge the other left on floating internal nodes.
set copies {}
set byKey [dict create]
set k 0
foreach a $arcs {
    set key [list [dict get $a pin] [dict get $a side]]
    if {[dict exists $byKey $key]} {
        set j [dict get $byKey $key]
        lset copies $j [dict replace [lindex $copies $j] arcs [concat [dict get [lindex $copies $j] arcs] $k]]
    } else {
        dict set byKey $key [llength $copies]
        lappend copies [dict create name c[llength $copies] kind arc pin [dict get $a pin] \
            arcs [list $k] vals [dict merge [dict get $a side] [dict create [dict get $a pin] 0]]]
    }
    incr k
}
for {set s 0} {$s < (1 << $n)} {incr s} {
    set vals [state_dict $inputs $s]
    # a dynamic cell is only ever in the states its convention allows (both clock phases)
    if {$dynamic && ![state_valid $meta $vals]} continue
    lappend copies [dict create name s$s kind static state $s vals $vals]
}
# data-pin capacitance of a dynamic cell: an edge of the pin between two valid states, in precharge
# (where the convention lets data change) and in evaluate where the edge changes no output (the
# gate charge there can be larger: the channel may be on); the writer takes the largest
if {$dynamic} {
    set ncap 0
    foreach p $inputs {
        if {$p eq $clk} continue
        set side [lsearch -all -inline -not -exact $inputs $p]
        for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
            set sd [state_dict $side $s]
            set a [dict merge $sd [dict create $p 0]]; set b [dict merge $sd [dict create $p 1]]
            if {![state_valid $meta $a] || ![state_valid $meta $b]} continue
            if {[dict get $sd $clk]} {
                set same 1
                foreach {o e} [dict get $meta function] { if {[eval_fn $e $a] != [eval_fn $e $b]} { set same 0 } }
                if {!$same} continue
            }
            lappend copies [dict create name k$ncap kind cap pin $p vals $a]
            incr ncap
        }
    }
}

# Decks: the static copies (operating points only), the arc copies (transients) and a dynamic cell's
# cap copies, each kind in circuits of its own so that the transients carry no idle copies. A kind with
# more than BATCH copies is split into circuits of at most BATCH copies, run one after the other, each
# in a fresh ngspice: an instance of the kit's devices holds its own model card (mismatch parameters),
# about 18 MB per copy of a 27-transistor cell, so hundreds of copies in one circuit would take many GB.
# The static copies are always in circuits of BATCH (operating points: the size bounds the memory only);
# CHAR_BATCH sets the arc and cap circuits (smaller ones: more parts to run in parallel). A dynamic
# cell's transients default to circuits of 10: every copy takes every time step of its circuit, and
# mcc4's copies (27 devices, a keeper loop each) ran 9-11 s a copy in circuits of 10 against 29 s in
# circuits of 40 (values within 0.03 % delay, 0.4 % transition). The header records the size used.
set BATCH 40
set TBATCH [expr {$dynamic ? 10 : $BATCH}]
if {[info exists env(CHAR_BATCH)]} {
    set TBATCH $env(CHAR_BATCH)
    if {![string is integer -strict $TBATCH] || $TBATCH < 1} { puts stderr "char: CHAR_BATCH=$TBATCH is not a positive integer"; exit 2 }
}
set head [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $C(lib)" \
    ".include [file normalize $netlist]" ".temp $C(temp)" ".option scale=1 klu [expr {[info exists env(CHAR_TMAX)] ? "" : "trtol=0.1 reltol=1e-4"}]"]
array set WHAT {static "static copies" arc "arc copies" cap "data-pin capacitance copies"}
foreach cp $copies {
    set nm [dict get $cp name]
    set kind [dict get $cp kind]
    set d {}
    lappend d "VP_$nm vp_$nm 0 $vdd"
    set conn {}
    foreach port $ports {
        set hit ""
        foreach p $inputs { if {[string equal -nocase $p $port]} { set hit p_${nm}_$p } }
        foreach p $outputs { if {[string equal -nocase $p $port]} { set hit o_${nm}_$p } }
        switch -nocase -- $port { VPWR - VPB { set hit vp_$nm } VGND - VNB { set hit 0 } }
        if {$hit eq ""} { error "netlist port $port of $cell is not an input, output or supply" }
        lappend conn $hit
    }
    foreach p $inputs {
        set v [expr {[dict get $cp vals $p] ? $vdd : 0}]
        if {$kind in {arc cap} && $p eq [dict get $cp pin]} {
            lappend d "VS_${nm}_$p s_${nm}_$p 0 PWL(0 $v 1 $v)"
        } else {
            lappend d "VS_${nm}_$p s_${nm}_$p 0 DC $v"
        }
        lappend d "RS_${nm}_$p s_${nm}_$p r_${nm}_$p $RS_OHM" "VI_${nm}_$p r_${nm}_$p p_${nm}_$p 0"
    }
    lappend d "X_$nm $conn $cell"
    foreach o $outputs { lappend d "CL_${nm}_$o o_${nm}_$o 0 1f" }
    if {$dynamic} {
        # each dynamic node's evaluate level in this copy (an arc copy's end state: its clock at 1)
        set fv [dict get $cp vals]
        if {$kind eq "arc"} { dict set fv [dict get $cp pin] 1 }
        set ns {}
        foreach o $outputs {
            lappend ns "v(x_$nm.[dict get $XNODE $o])=[expr {[eval_fn [dict get $meta function $o] $fv] ? 0 : $vdd}]"
        }
        lappend d ".nodeset [join $ns]"
    }
    set SAVE($nm) {}
    if {$kind in {arc cap}} {
        foreach o $outputs { lappend SAVE($nm) v(o_${nm}_$o) }
        lappend SAVE($nm) VP_$nm#branch
        foreach p $inputs { lappend SAVE($nm) v(p_${nm}_$p) VI_${nm}_$p#branch }
    }
    set LINES($nm) $d
    lappend NAMES($kind) $nm
}
# BATCHES(kind): list of {deck file, copy names}
foreach kind {static arc cap} {
    set BATCHES($kind) {}
    if {![info exists NAMES($kind)]} continue
    set bs [expr {$kind eq "static" ? $BATCH : $TBATCH}]
    set nb [expr {([llength $NAMES($kind)] + $bs - 1) / $bs}]
    for {set b 0} {$b < $nb} {incr b} {
        set names [lrange $NAMES($kind) [expr {$b * $bs}] [expr {($b + 1) * $bs - 1}]]
        set f ${tag}_$kind[expr {$nb > 1 ? "_[expr {$b + 1}]" : ""}].spice
        lappend BATCHES($kind) [list $f $names]
    }
}
# a probe part runs the circuit of the arc part of the same number
set BATCHES(probe) $BATCHES(arc)
if {$part eq "list"} {
    puts static
    foreach kind {probe arc cap} { for {set b 1} {$b <= [llength $BATCHES($kind)]} {incr b} { puts [part_name $kind $b] } }
    exit 0
}
# the part to run: every batch, or the static copies and one batch
if {$part ne ""} {
    lassign $part pkind pidx
    set ok [expr {$part eq "static"}]
    if {$pkind in {probe arc cap} && [llength $part] == 2 && [string is integer -strict $pidx]} {
        set ok [expr {$pidx >= 1 && $pidx <= [llength $BATCHES($pkind)]}]
    }
    if {!$ok} { puts stderr "char: CHAR_PART=\"$part\" is not a part of $cell (CHAR_PART=list lists them)"; exit 2 }
}
# A probe, arc or cap part takes the static copies' results from the static part's file when CHAR_STATIC
# names it (run_parts does: the same operating points, not run again in every part; 3 min for mcc4).
set static_from ""
if {[info exists env(CHAR_STATIC)] && $part ni {"" static}} { set static_from [file normalize $env(CHAR_STATIC)] }
# run batch b (1-based) of kind? the static copies always (levels, leakage, start-state checks),
# unless taken from CHAR_STATIC
proc wanted {kind b} {
    global part static_from
    if {$kind eq "static"} { return [expr {$static_from eq ""}] }
    expr {$part eq "" || [part_name $kind $b] eq $part}
}
# the load limits an arc part's tables end at: the probe records of every probe part's FILE
# (CHAR_PROBE, run_parts), each taken on this cell, corner and netlist, every probe part once
proc probe_records {files} {
    global cell corner netlist BATCHES
    set md5 [lindex [exec md5sum $netlist] 0]
    set recs {}
    set seen {}
    foreach file $files {
        set lines [split [string trim [readfile $file]] \n]
        set P [lrange [lindex $lines 0] 1 end]
        if {[lindex $lines 0 0] ne "part" || [dict get $P kind] ne "probe" || [dict get $P cell] ne $cell ||
            [dict get $P corner] ne $corner || [dict get $P md5] ne $md5} {
            error "CHAR_PROBE: $file is not a probe part of $cell at $corner on this netlist"
        }
        lappend seen [dict get $P index]
        foreach l $lines { if {[lindex $l 0] eq "probe"} { lappend recs $l } }
    }
    set want {}
    for {set b 1} {$b <= [llength $BATCHES(probe)]} {incr b} { lappend want $b }
    if {[lsort -integer $seen] ne $want} { error "CHAR_PROBE: probe parts [lsort -integer $seen], the cell has [llength $want]" }
    return $recs
}
# the static part's records as the values its ngspice printed (lk_<copy>, v(o_<copy>_<out>)), if it was
# taken on this cell, corner and netlist
proc static_values {file} {
    global cell corner netlist copies
    set lines [split [string trim [readfile $file]] \n]
    set P [lrange [lindex $lines 0] 1 end]
    set md5 [lindex [exec md5sum $netlist] 0]
    if {[lindex $lines 0 0] ne "part" || [dict get $P kind] ne "static" || [dict get $P cell] ne $cell ||
        [dict get $P corner] ne $corner || [dict get $P md5] ne $md5} {
        error "CHAR_STATIC=$file is not the static part of $cell at $corner on this netlist"
    }
    set opv [dict create]
    foreach l $lines {
        if {[lindex $l 0] ne "static"} continue
        lassign $l - st vals - lv - ov
        dict set opv lk_s$st $lv
        foreach {o v} $ov { dict set opv [string tolower v(o_s${st}_$o)] $v }
    }
    foreach cp $copies {
        if {[dict get $cp kind] eq "static" && ![dict exists $opv lk_[dict get $cp name]]} {
            error "CHAR_STATIC=$file has no record of static copy [dict get $cp name]"
        }
    }
    return $opv
}
foreach kind {static arc cap} {
    set nb [llength $BATCHES($kind)]
    set b 0
    foreach bt $BATCHES($kind) {
        incr b
        if {![wanted $kind $b] && !($kind eq "arc" && [wanted probe $b])} continue
        lassign $bt f names
        set deck [concat [list "* delab130 characterization: $cell at $corner, $WHAT($kind)[expr {$nb > 1 ? " ($b of $nb)" : ""}]"] $head]
        foreach nm $names { set deck [concat $deck $LINES($nm)] }
        lappend deck ".end"
        writefile [file join $workdir $f] [join $deck \n]\n
    }
}
write_spiceinit $workdir

# ---- ngspice in pipe mode ----
cd $workdir
set logfh [open $tag.log w]
set ng ""
set marker 0
# a fresh ngspice (pipe mode) with one deck loaded, under verify/limit: NG_CPU s of CPU (a batch of
# 10 copies of mcc4 over the 30 table points uses well under an hour at ss), a hang guard 10x that
set NG_CPU 7200
proc ng_open {deck} {
    global ng NG_CPU curdeck TOP
    set curdeck $deck
    if {$ng ne ""} { puts $ng quit; flush $ng; catch {close $ng} }
    set ng [open "|[file join $TOP verify limit] $NG_CPU ngspice -p 2>@1" r+]
    fconfigure $ng -buffering line
    ng [list "source $deck"]
}
# send commands, return ngspice's output lines up to our marker. In chunks of NG_CHUNK commands, each
# read back to its own marker: a long list (hundreds of copies) would otherwise fill both pipes, ngspice
# blocked writing its output while this script is still writing commands (a deadlock).
set NG_CHUNK 100
proc ng {cmds} {
    global ng marker logfh NG_CHUNK
    set t0 [clock milliseconds]
    set out {}
    for {set i 0} {$i == 0 || $i < [llength $cmds]} {incr i $NG_CHUNK} {
        incr marker
        foreach c [lrange $cmds $i [expr {$i + $NG_CHUNK - 1}]] { puts $ng $c; puts $logfh "> $c" }
        puts $ng "echo @@END $marker"
        flush $ng
        while {1} {
            if {[gets $ng line] < 0} { error "ngspice ended unexpectedly (see [file join [pwd] $::tag.log])" }
            puts $logfh $line
            if {[regexp "@@END $marker\$" $line] && ![string match *echo* $line]} break
            lappend out $line
        }
    }
    puts $logfh "# [expr {[clock milliseconds] - $t0}] ms"
    return $out
}
proc meas_values {lines} {
    set r [dict create]
    foreach l $lines {
        if {[regexp {^(?:ngspice \d+ -> )?([\w()]+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set r [string tolower $k] $v }
    }
    return $r
}

# static copies: settled output level and static power of every input state (one operating point)
set opv [dict create]
if {$static_from ne ""} { set opv [static_values $static_from] }
foreach bt [expr {$static_from eq "" ? $BATCHES(static) : {}}] {
    lassign $bt f names
    ng_open $f
    set lines [ng [concat op [lmap nm $names {
        set pe "$vdd*(-i(VP_$nm))"
        foreach p $inputs { append pe " + v(p_${nm}_$p)*i(VI_${nm}_$p)" }
        set x "let lk_$nm = $pe"
    }] [lmap nm $names {
        set l "print lk_$nm"
        foreach o $outputs { append l " v(o_${nm}_$o)" }
        set l
    }]]]
    set opv [dict merge $opv [meas_values $lines]]
}
set static {}
foreach cp $copies {
    if {[dict get $cp kind] ne "static"} continue
    set nm [dict get $cp name]
    set lv [dict get $opv lk_$nm]
    set st [dict get $cp state]
    set leak($st) $lv
    set ov {}
    foreach o $outputs { lappend ov $o [dict get $opv v(o_${nm}_[string tolower $o])] }
    set outv($st) $ov
    lappend static [list static $st [dict get $cp vals] leakage_w $lv outputs $ov]
}
# the output levels must follow the function (the bench is wired right)
foreach cp $copies {
    if {[dict get $cp kind] ne "static"} continue
    set st [dict get $cp state]
    foreach {o e} [dict get $meta function] {
        set want [eval_fn $e [dict get $cp vals]]
        set got [dict get $outv($st) $o]
        if {($got > $vdd / 2) != $want} { error "static state [dict get $cp vals]: $o = $got V, expected $want" }
    }
}

# per arc copy: its start and end states; per arc and edge: output direction and reduced swing
proc state_of {vals} {
    global inputs
    set s 0; set i 0
    foreach p $inputs { if {[dict get $vals $p]} { set s [expr {$s | (1 << $i)}] }; incr i }
    return $s
}
foreach cp $copies {
    if {[dict get $cp kind] ne "arc"} continue
    set cn [dict get $cp name]
    set pin [dict get $cp pin]
    set s0 [state_of [dict get $cp vals]]
    set s1 [state_of [dict merge [dict get $cp vals] [dict create $pin 1]]]
    # start and end state of each edge
    set SFROM($cn,r) $s0; set SFROM($cn,f) $s1
    set SEND($cn,r) $s1; set SEND($cn,f) $s0
    foreach k [dict get $cp arcs] {
        set nm a$k
        set o [dict get [lindex $arcs $k] out]
        # the output's settled levels at both ends come from the static copies. A level short of 95 % of
        # its rail is a reduced swing (a threshold drop): the transition is then timed on the half of the
        # swing that reaches the rail (20 -> 50 % for a reduced high, 50 -> 80 % for a reduced low), doubled
        foreach edge {r f} from [list $s0 $s1] final [list $s1 $s0] {
            set va [dict get $outv($from) $o]; set vb [dict get $outv($final) $o]
            set OUTDIR($nm,$edge) [expr {$vb > $va ? "rise" : "fall"}]
            set hi [expr {max($va, $vb) / $vdd}]; set lo [expr {min($va, $vb) / $vdd}]
            if {$hi >= 0.95 && $lo <= 0.05} {
                set REDUCED($nm,$edge) 0
            } elseif {$lo <= 0.05} {
                set REDUCED($nm,$edge) high
            } elseif {$hi >= 0.95} {
                set REDUCED($nm,$edge) low
            } else {
                error "arc $nm edge $edge: output levels $va and $vb V reach neither rail"
            }
        }
    }
}

# ---- table points ----
# the copies of one transient circuit (a batch of arc copies, or of a dynamic cell's cap copies)
proc use_copies {names} {
    global copies copynames ARC arcedges saves SAVE NEED ACH TROW TLAST EWIN PREVPT
    set copynames $names
    # a batch starts fresh (no window or ramp guesses from another batch or from the probe of the same
    # batch): run alone, as a part, it gives the same numbers as in a run of every part
    foreach a {NEED ACH TROW TLAST EWIN PREVPT} { array unset $a }
    set ARC [dict create]
    set arcedges {}
    set saves {}
    foreach cp $copies {
        set cn [dict get $cp name]
        if {$cn ni $names} continue
        dict set ARC $cn $cp
        if {[dict get $cp kind] eq "arc"} { foreach k [dict get $cp arcs] { lappend arcedges [list a$k $cn] } }
    }
    foreach cn $names { set saves [concat $saves $SAVE($cn)] }
}
set v20 [expr {$TH_LO * $vdd}]; set v50 [expr {$TH_MID * $vdd}]; set v80 [expr {$TH_HI * $vdd}]
set t1 50e-12
# settling window after the ramps: at least the slowest copy's delay + 3 x its output transition
# (the output has then settled to about 1 % of its swing), and, for the tables, long enough for every
# copy's energy (common.tcl SETTLE_*). Guessed from the neighbouring points (NEED, EWIN), widened and
# re-run when a point needs more.
set WMIN 0.2e-9
set TMIN 1e-12
# the longest window a table or cap point may need for its outputs to cross (a missing crossing beyond
# it is an error), and a probe point (an output that has not switched by then is too slow for its load)
set TWMAX 64e-9
set PROBE_WMAX 200e-9
# hang guard: transients per edge and point (ramp steps, window widenings)
set EDGE_RUNS 40
set ntran 0

# the energy of copy cn over an edge e that ends at t2: what its VPWR and input sources delivered,
# minus the static power of the starting state until the ramp's middle and of the end state after it
proc copy_energy {mv cn e t2} {
    global leak SFROM SEND T t1
    set tm [expr {$t1 + $T($cn) / 2.0}]
    expr {[dict get $mv ${cn}_e] - $leak($SFROM($cn,$e)) * ($tm - $t1) - $leak($SEND($cn,$e)) * ($t2 - $tm)}
}

# One edge (e: r = every copy's pin rises, f = falls) of the current copies at one point: input
# transition target (s), load point li (set by set_loads: a table column 0 .. NLOADS-1, or a probe
# point). Transients re-run until every pin's transition is on target and every output has settled
# inside the window; mode "table" also until every copy's energy has settled (common.tcl SETTLE_*: a
# copy still unsettled when the window reaches SETTLE_WMAX is flagged in UNSET); mode "probe" takes an
# output that has not switched within PROBE_WMAX as too slow (no measurement) instead of an error;
# mode "cap" is "table" without the energy. Leaves the ramps in T, the pin transitions reached in
# ACH, mode table the power still drawn above the end state's static power in RESID; returns
# {measurements t2 runs}.
proc run_edge {e target li mode} {
    global copynames ARC arcedges saves inputs arcs vdd v20 v50 v80 t1 WMIN TMIN SLEW_TOL env
    global TROW TLAST NEED EWIN PREVPT LSIZE T ACH OUTDIR REDUCED ntran dynamic outputs outv curdeck curpart workdir
    global TWMAX PROBE_WMAX EDGE_RUNS SETTLE_TOL SETTLE_FLOOR SETTLE_WMAX leak SEND RESID UNSET
    set load $LSIZE($li)
    set dir [expr {$e eq "r" ? "rise" : "fall"}]
    # starting ramp (0-100 % duration) per copy: the calibrated ramp of the same load point at the
    # previous input transition, scaled; else the previous point's; else target / 0.6
    foreach cn $copynames {
        if {[info exists TROW($cn,$e,$li)]} {
            lassign $TROW($cn,$e,$li) tp sp
            set T($cn) [expr {$tp * $target / $sp}]
        } elseif {[info exists TLAST($cn,$e)]} {
            set T($cn) $TLAST($cn,$e)
        } else {
            set T($cn) [expr {$target / 0.6}]
        }
    }
    set done 0
    set runs 0
    set W $WMIN
    if {[info exists NEED($li,$e)]} { set W [expr {max($W, 1.3 * $NEED($li,$e))}] }
    if {[info exists PREVPT($li)] && [info exists NEED($PREVPT($li),$e)]} {
        set W [expr {max($W, 1.3 * $NEED($PREVPT($li),$e) * $load / $LSIZE($PREVPT($li)))}]
    }
    if {$mode eq "table" && [info exists EWIN($li,$e)]} { set W [expr {max($W, $EWIN($li,$e))}] }
    set wmax [expr {$mode eq "probe" ? $PROBE_WMAX : $TWMAX}]
    array unset RESID
    array unset UNSET
    for {set iter 1} {$iter <= $EDGE_RUNS} {incr iter} {
        # every copy's ramp starts at t1; the run stops at t2
        set Tm 0
        foreach cn $copynames { set Tm [expr {max($Tm, $T($cn))}] }
        set t2 [expr {$t1 + $Tm + $W}]
        set cmds {}
        foreach cn $copynames {
            set cp [dict get $ARC $cn]
            set p [dict get $cp pin]
            lassign [expr {$e eq "r" ? [list 0 $vdd] : [list $vdd 0]}] va vb
            lappend cmds "alter @VS_${cn}_$p\[pwl\] = \[ 0 $va $t1 $va [expr {$t1 + $T($cn)}] $vb \]"
        }
        # time steps: a tight truncation-error control (trtol=0.1 reltol=1e-4 in the deck) instead of
        # a small fixed step (measured against 2 ps steps: char/README.md)
        set tmax 100e-12
        # (validation only: CHAR_TMAX=seconds forces a fixed maximum step, e.g. 2e-12)
        if {[info exists env(CHAR_TMAX)]} { set tmax $env(CHAR_TMAX) }
        lappend cmds "save [string tolower [join $saves]]" "tran 1e-12 $t2 0 $tmax"
        foreach cn $copynames {
            set cp [dict get $ARC $cn]
            set p [dict get $cp pin]
            set pv v(p_${cn}_$p)
            lassign [expr {$e eq "r" ? [list $v20 $v80] : [list $v80 $v20]}] a b
            set pe "$vdd*(-i(VP_$cn))"
            foreach q $inputs { append pe " + v(p_${cn}_$q)*i(VI_${cn}_$q)" }
            lappend cmds "meas tran ${cn}_ps trig $pv val=$a $dir=1 targ $pv val=$b $dir=1" \
                "let pw_${cn} = $pe" \
                "meas tran ${cn}_e integ pw_${cn} from=$t1 to=$t2" \
                "meas tran ${cn}_q integ i(VI_${cn}_$p) from=$t1 to=$t2"
            # the power still drawn at the window's end: its mean over the last tenth
            if {$mode eq "table"} { lappend cmds "meas tran ${cn}_pe avg pw_${cn} from=[expr {$t2 - 0.1 * ($t2 - $t1)}] to=$t2" }
            foreach k [expr {[dict exists $cp arcs] ? [dict get $cp arcs] : {}}] {
                set nm a$k
                set ov v(o_${cn}_[dict get [lindex $arcs $k] out])
                set od $OUTDIR($nm,$e)
                lappend cmds "meas tran ${nm}_d$e trig $pv val=$v50 $dir=1 targ $ov val=$v50 td=$t1 $od=1"
                # crossing levels: full swing 20/80 %; reduced high: 20/50 %; reduced low: 50/80 %
                switch $REDUCED($nm,$e) { 0 { set lv [list $v20 $v80] } high { set lv [list $v20 $v50] } low { set lv [list $v50 $v80] } }
                if {$od eq "rise"} { lassign $lv a b } else { lassign [lreverse $lv] a b }
                lappend cmds "meas tran ${nm}_t$e trig $ov val=$a td=$t1 $od=1 targ $ov val=$b td=$t1 $od=1"
            }
            # a dynamic cell: every output's level at the start (the transient's operating point), to be
            # checked against the static copy of the same state (the nodeset took the intended side)
            if {$dynamic} { foreach o $outputs { lappend cmds "meas tran ${cn}_v0_$o find v(o_${cn}_$o) at=0" } }
        }
        lappend cmds "destroy all"
        set lines [ng $cmds]
        incr ntran; incr runs
        # an aborted transient has no trustworthy results: stop, naming the part to re-run and its deck
        set abort [lsearch -inline -regexp -nocase $lines {timestep too small|simulation\(s\) aborted}]
        if {$abort ne ""} {
            error "part \"$curpart\": ngspice transient aborted at point slew [expr {$target * 1e9}] ns load $load pF, edge $e: [string trim $abort] (deck [file join $workdir $curdeck])"
        }
        set mv [meas_values $lines]
        # every measurement present? if not, the window was too short for the slowest output
        set missing {}
        foreach cn $copynames {
            foreach q [concat {ps e q} [expr {$mode eq "table" ? "pe" : ""}]] { if {![dict exists $mv ${cn}_$q]} { lappend missing ${cn}_$q } }
        }
        set slow {}
        foreach ae $arcedges {
            lassign $ae nm
            foreach q [list d$e t$e] { if {![dict exists $mv ${nm}_$q]} { lappend missing ${nm}_$q; lappend slow $nm } }
        }
        if {[llength $missing]} {
            if {$W < $wmax} { set W [expr {min(2 * $W, $wmax)}]; continue }
            # a probe point: an output that has not switched within PROBE_WMAX is too slow for its load
            if {$mode ne "probe" || [llength $slow] != [llength $missing]} {
                error "point slew [expr {$target * 1e9}] load $load: no result for [join $missing] (window [expr {$W*1e9}] ns)"
            }
        }
        # window long enough for every copy to settle?
        set need 0
        foreach ae $arcedges {
            lassign $ae nm cn
            if {$nm in $slow} continue
            set need [expr {max($need, [dict get $mv ${nm}_d$e] + 3 * [dict get $mv ${nm}_t$e] * ($REDUCED($nm,$e) ne "0" ? 2 : 1) + $T($cn) - $Tm)}]
        }
        if {$need > $W} { set W [expr {1.3 * $need}]; continue }
        set NEED($li,$e) $need
        # pin transitions on target? adjust the ramps: first step from the model
        # pin^2 = (0.6 T)^2 + floor^2 (an RC behind the source), then secant steps on (T, pin)
        set ok 1
        foreach cn $copynames {
            set m [dict get $mv ${cn}_ps]
            set ACH($cn) $m
            if {abs($m / $target - 1) <= $SLEW_TOL} continue
            set Tc $T($cn)
            if {[info exists PREV($cn)] && abs($m - [lindex $PREV($cn) 1]) > 1e-15} {
                lassign $PREV($cn) Tp mp
                set new [expr {$Tc + ($target - $m) * ($Tc - $Tp) / ($m - $mp)}]
            } else {
                set ramp [expr {0.6 * $Tc}]
                set floor2 [expr {$m*$m - $ramp*$ramp}]
                if {$floor2 > 0 && $target * $target > $floor2} {
                    set new [expr {sqrt($target*$target - $floor2) / 0.6}]
                } else {
                    set new [expr {$Tc * $target / $m}]
                }
            }
            set new [expr {min(2.0 * $Tc, max(0.5 * $Tc, $new, $TMIN))}]
            if {$Tc <= $TMIN && $m > $target} continue
            set PREV($cn) [list $Tc $m]
            set T($cn) $new
            set ok 0
        }
        if {!$ok} continue
        # the energy to the end of the edge: every copy's residual power (above its end state's static
        # power) times the window within SETTLE_TOL of its energy, else a window twice as long, up to
        # SETTLE_WMAX; a copy still above it then is flagged (its energy counted to that window)
        if {$mode eq "table"} {
            set unsettled {}
            foreach cn $copynames {
                set r [expr {abs([dict get $mv ${cn}_pe] - $leak($SEND($cn,$e)))}]
                set RESID($cn) $r
                if {$r * ($t2 - $t1) > $SETTLE_TOL * max(abs([copy_energy $mv $cn $e $t2]), $SETTLE_FLOOR)} { lappend unsettled $cn }
            }
            if {[llength $unsettled] && $W < $SETTLE_WMAX} { set W [expr {min(2 * $W, $SETTLE_WMAX)}]; continue }
            foreach cn $unsettled { set UNSET($cn) 1 }
            set EWIN($li,$e) $W
        }
        set done 1
        break
    }
    foreach cn $copynames { set TROW($cn,$e,$li) [list $T($cn) $target]; set TLAST($cn,$e) $T($cn) }
    if {!$done} {
        set off [lmap k [array names ACH] { if {abs($ACH($k) / $target - 1) <= $SLEW_TOL} continue; set k }]
        error "point slew [expr {$target * 1e9}] ns load $load pF: not settled after [expr {$iter - 1}] runs (pin transition off target: [join $off]; window [expr {$W * 1e9}] ns)"
    }
    # a dynamic cell: each copy's outputs started where the static copy of its starting state settles
    if {$dynamic} {
        foreach cn $copynames {
            set sv [dict get $ARC $cn vals]
            if {$e eq "f"} { dict set sv [dict get $ARC $cn pin] 1 }
            set st [state_of $sv]
            foreach o $outputs {
                set v [dict get $mv ${cn}_v0_[string tolower $o]]
                set want [dict get $outv($st) $o]
                if {($v > $vdd / 2) != ($want > $vdd / 2)} { error "copy $cn ($e): $o starts at $v V, its state settles at $want V" }
            }
        }
    }
    return [list $mv $t2 $runs]
}

# load point li: every output o of the current copies carries the load (pF) lds gives it; LSIZE(li)
# the largest (the window guesses scale with it)
proc set_loads {li lds} {
    global copynames outputs LSIZE
    set alters {}
    foreach cn $copynames { foreach o $outputs { lappend alters "alter CL_${cn}_$o [expr {[dict get $lds $o] * 1e-12}]" } }
    ng $alters
    set LSIZE($li) [tcl::mathfunc::max {*}[dict values $lds]]
}

# ---- load limits (part probe) ----
# Per output, the largest load (pF) up to CLIMIT at which the output transition of every arc of the
# batch that times it, both edges, stays within MAX_TR at every input transition. Searched first at the
# largest input transition: a load is taken when its worst transition is within PROBE_LO .. PROBE_HI
# of MAX_TR, or at CLIMIT when it stays below PROBE_HI there (the margin below MAX_TR keeps the
# table's own run of that column, with its own time steps, inside it). Next load: the secant on
# (load, transition) between the nearest loads above and below PROBE_MID x MAX_TR; from a single
# load above it, the proportional estimate (a quarter when the output did not switch at all). Then
# the loads taken are run at every other input transition, from the largest down; an output above
# PROBE_HI x MAX_TR there is searched again at that input transition from that load down.
# Loads below common.tcl DONT_USE_CAP are not tried: an output still above the limit there (a
# pass-gate output at 1.5 ns input transition: about the input's at any load) makes the cell dont_use
# (write_lib.tcl), and its index ends at DONT_USE_CAP, the smallest load a tool may give a gate.
# Hang guard: PROBE_RUNS loads a search.
set PROBE_LO 0.97
set PROBE_MID 0.98
set PROBE_HI 0.99
set PROBE_RUNS 12
set NPROBE 0

# the output an arc (a<k>) times
proc arc_out {nm} { global arcs; dict get [lindex $arcs [string range $nm 1 end]] out }
# one probe point: input transition slew (ns), loads lds (dict output -> pF), both edges; returns dict
# output -> {worst transition (s; 1.0 when an arc's output did not switch within PROBE_WMAX), arc+edge}
proc probe_point {slew lds} {
    global NPROBE PREVPT arcedges REDUCED
    incr NPROBE
    set li p$NPROBE
    if {$NPROBE > 1} { set PREVPT($li) p[expr {$NPROBE - 1}] }
    set_loads $li $lds
    set worst [dict create]
    foreach e {r f} {
        lassign [run_edge $e [expr {$slew * 1e-9}] $li probe] mv
        foreach ae $arcedges {
            lassign $ae nm
            set o [arc_out $nm]
            set t 1.0
            if {[dict exists $mv ${nm}_t$e]} { set t [expr {[dict get $mv ${nm}_t$e] * ($REDUCED($nm,$e) ne "0" ? 2 : 1)}] }
            if {![dict exists $worst $o] || $t > [lindex [dict get $worst $o] 0]} { dict set worst $o [list $t $nm$e] }
        }
    }
    return $worst
}
# the next load to try between lo and hi ({load transition} or {}), toward PROBE_MID x MAX_TR
proc next_load {lo hi} {
    global PROBE_MID DONT_USE_CAP MAX_TR CLIMIT
    set tt [expr {$PROBE_MID * $MAX_TR}]
    if {$lo ne "" && $hi ne ""} {
        lassign $lo cl tl; lassign $hi ch th
        set c [expr {$th >= 1.0 ? sqrt($cl * $ch) : $cl + ($tt - $tl) * ($ch - $cl) / ($th - $tl)}]
        # inside the bracket, at least 5 % of its width from either end
        set c [expr {min($ch - 0.05 * ($ch - $cl), max($cl + 0.05 * ($ch - $cl), $c))}]
    } elseif {$hi ne ""} {
        lassign $hi ch th
        set c [expr {$th >= 1.0 ? $ch / 4.0 : $ch * $tt / $th}]
    } else {
        lassign $lo cl tl
        set c [expr {min($CLIMIT, $cl * $tt / $tl)}]
    }
    return [format %.7f [expr {max($DONT_USE_CAP, $c)}]]
}
# search the outputs of dict todo (output -> {load transition} known above the limit, or {}) at input
# transition slew; CEND holds every output's load, STEPS every point run (output -> {slew load T arc})
proc probe_search {slew todo} {
    global CEND STEPS CONV PROBE_LO PROBE_HI PROBE_RUNS DONT_USE_CAP MAX_TR CLIMIT outputs
    set active {}
    dict for {o hi} $todo {
        set LO($o) {}; set HI($o) $hi
        set CEND($o) [expr {$hi eq "" ? [format %.7f $CLIMIT] : [next_load {} $hi]}]
        lappend active $o
    }
    for {set k 1} {[llength $active] && $k <= $PROBE_RUNS} {incr k} {
        set w [probe_point $slew [dict create {*}[concat {*}[lmap o $outputs { list $o $CEND($o) }]]]]
        set still {}
        foreach o $active {
            lassign [dict get $w $o] t arc
            dict lappend STEPS $o [list $slew $CEND($o) [g7 $t] $arc]
            set c $CEND($o)
            if {$t <= $PROBE_HI * $MAX_TR && ($t >= $PROBE_LO * $MAX_TR || $c >= $CLIMIT)} continue
            if {$t > $PROBE_HI * $MAX_TR} { set HI($o) [list $c $t] } else { set LO($o) [list $c $t] }
            # at DONT_USE_CAP and still too slow: the output drives no usable load within MAX_TR
            if {$c <= $DONT_USE_CAP && $t > $PROBE_HI * $MAX_TR} { dict set CONV $o below; continue }
            set CEND($o) [next_load $LO($o) $HI($o)]
            lappend still $o
        }
        set active $still
    }
    # not converged within PROBE_RUNS loads: the largest load measured within PROBE_HI, else DONT_USE_CAP
    foreach o $active {
        dict set CONV $o runs
        set CEND($o) [expr {$LO($o) ne "" ? [lindex $LO($o) 0] : [format %.7f $DONT_USE_CAP]}]
    }
}
# the probe of the current batch (number ib): one probe record per output its arcs time
proc probe_batch {ib} {
    global CEND STEPS CONV SLEWS MAX_TR PROBE_HI CLIMIT arcedges outputs
    set STEPS [dict create]; set CONV [dict create]
    set outs {}
    foreach ae $arcedges { set o [arc_out [lindex $ae 0]]; if {$o ni $outs} { lappend outs $o } }
    # outputs this batch does not time carry the largest load
    foreach o $outputs { set CEND($o) $CLIMIT }
    set todo [dict create]
    foreach o $outs { dict set todo $o {} }
    set slew [lindex $SLEWS end]
    probe_search $slew $todo
    foreach s [lrange [lreverse $SLEWS] 1 end] {
        set w [probe_point $s [dict create {*}[concat {*}[lmap o $outputs { list $o $CEND($o) }]]]]
        set todo [dict create]
        foreach o $outs {
            lassign [dict get $w $o] t arc
            dict lappend STEPS $o [list $s $CEND($o) [g7 $t] $arc]
            if {$t > $PROBE_HI * $MAX_TR && ![dict exists $CONV $o]} { dict set todo $o [list $CEND($o) $t] }
        }
        if {[dict size $todo]} { probe_search $s $todo }
    }
    set recs {}
    foreach o $outs {
        lappend recs [list probe $ib out $o cend $CEND($o) limit $CLIMIT max_tr [g7 $MAX_TR] \
            converged [expr {[dict exists $CONV $o] ? [dict get $CONV $o] : "yes"}] steps [dict get $STEPS $o]]
    }
    return $recs
}

set probes {}
set ib 0
foreach bt $BATCHES(probe) {
    incr ib
    if {![wanted probe $ib]} continue
    set curpart [part_name probe $ib]
    lassign $bt f names
    ng_open $f
    use_copies $names
    set NPROBE 0
    set recs [probe_batch $ib]
    set probes [concat $probes $recs]
    progress "load limits, batch $ib of [llength $BATCHES(probe)]: [join [lmap r $recs { string cat [dict get [lrange $r 2 end] out] " " [dict get [lrange $r 2 end] cend] " pF" }] {, }] ($NPROBE points)"
}

# every output's load index: to the smallest end load of its probe records (over the batches)
proc output_indices {recs} {
    global outputs CLIMIT LIDX
    foreach o $outputs { set ce($o) $CLIMIT }
    foreach r $recs {
        set d [lrange $r 2 end]
        set o [dict get $d out]
        set ce($o) [expr {min($ce($o), [dict get $d cend])}]
    }
    foreach o $outputs { set LIDX($o) [load_index [format %.7f $ce($o)]] }
}
if {$part eq "" || [lindex $part 0] eq "arc"} {
    if {$part eq ""} {
        output_indices $probes
    } else {
        if {![info exists env(CHAR_PROBE)]} { error "part \"$part\": CHAR_PROBE must name the probe parts' files" }
        output_indices [probe_records $env(CHAR_PROBE)]
    }
}

set points {}
set npts [expr {[llength $SLEWS] * $NLOADS}]
set nbatch [llength $BATCHES(arc)]
set ib 0
foreach bt $BATCHES(arc) {
    incr ib
    if {![wanted arc $ib]} continue
    set curpart [part_name arc $ib]
    lassign $bt f names
    ng_open $f
    use_copies $names
    set ipt 0
    foreach slew $SLEWS {
        set target [expr {$slew * 1e-9}]
        for {set li 0} {$li < $NLOADS} {incr li} {
            incr ipt
            if {$li > 0} { set PREVPT($li) [expr {$li - 1}] }
            set_loads $li [dict create {*}[concat {*}[lmap o $outputs { list $o [lindex $LIDX($o) $li] }]]]
            set runs 0
            foreach e {r f} {
                lassign [run_edge $e $target $li table] mv t2 n
                incr runs $n
                # one record per arc and edge; pin transition, charge and energy are the copy's. The copy's
                # energy is shared equally by the arcs that switch on its edge (a multi-output cell switches
                # several outputs on one edge; STA adds the internal power of each).
                foreach ae $arcedges {
                    lassign $ae nm cn
                    set nsw [llength [dict get $ARC $cn arcs]]
                    set m $ACH($cn)
                    set e_cell [copy_energy $mv $cn $e $t2]
                    lappend points [list point $nm edge $e slew $slew load [lindex $LIDX([arc_out $nm]) $li] li $li copy $cn \
                        pin_slew $m pin_slew_ok [expr {abs($m / $target - 1) <= $SLEW_TOL}] ramp [g7 $T($cn)] \
                        delay [dict get $mv ${nm}_d$e] transition [g7 [expr {[dict get $mv ${nm}_t$e] * ($REDUCED($nm,$e) ne "0" ? 2 : 1)}]] \
                        energy [g7 [expr {$e_cell / $nsw}]] energy_copy [g7 $e_cell] shared_by $nsw \
                        charge [dict get $mv ${cn}_q] window [g7 [expr {$t2 - $t1}]] \
                        settled [expr {![info exists UNSET($cn)]}] residual_w [g7 $RESID($cn)] leak_end_w $leak($SEND($cn,$e))]
                }
            }
            progress "[expr {$nbatch > 1 ? "arc batch $ib of $nbatch: " : ""}]point $ipt of $npts (slew $slew ns, load column [expr {$li + 1}]): pin transitions on target, $runs run(s)"
        }
    }
}

# a dynamic cell's data pins: one point (the writer's capacitance point), both edges, on the cap copies
set pincaps {}
set ib 0
foreach bt $BATCHES(cap) {
    incr ib
    if {![wanted cap $ib]} continue
    set curpart [part_name cap $ib]
    lassign $bt f names
    ng_open $f
    use_copies $names
    set slew [lindex $SLEWS 2]; set target [expr {$slew * 1e-9}]; set load $LOAD_FIRST
    set_loads 0 [dict create {*}[concat {*}[lmap o $outputs { list $o $load }]]]
    set runs 0
    foreach e {r f} {
        lassign [run_edge $e $target 0 cap] mv t2 n
        incr runs $n
        foreach cn $copynames {
            set cp [dict get $ARC $cn]
            set m $ACH($cn)
            lappend pincaps [list pincap [dict get $cp pin] edge $e side [dict remove [dict get $cp vals] [dict get $cp pin]] \
                slew $slew load $load copy $cn pin_slew $m pin_slew_ok [expr {abs($m / $target - 1) <= $SLEW_TOL}] \
                charge [dict get $mv ${cn}_q] window [g7 [expr {$t2 - $t1}]]]
        }
    }
    progress "data-pin capacitance batch $ib of [llength $BATCHES(cap)]: [llength $copynames] copies (slew $slew ns, load $load pF), $runs run(s)"
}
puts $ng quit
flush $ng
catch {close $ng}
close $logfh

# ---- write ----
# the records every part but a batch's carries: header, arcs (with the levels from the static copies), static
set heading [list [list cell $cell corner $corner vdd $vdd temp $C(temp) lib $C(lib) rs_ohm $RS_OHM \
    slews $SLEWS load_first $LOAD_FIRST nloads $NLOADS cap_limit $CLIMIT max_tr [g7 $MAX_TR] \
    settle [list tol $SETTLE_TOL floor $SETTLE_FLOOR wmax $SETTLE_WMAX] \
    inputs $inputs outputs $outputs netlist $netname batch $TBATCH]]
set k 0
foreach a $arcs {
    set nm a$k
    lappend heading [list arc $nm pin [dict get $a pin] out [dict get $a out] side [dict get $a side] \
        sense [dict get $a sense] overall [dict get $a overall] \
        outdir_r $OUTDIR($nm,r) outdir_f $OUTDIR($nm,f) reduced_r $REDUCED($nm,r) reduced_f $REDUCED($nm,f)]
    incr k
}
set heading [concat $heading $static]
# the whole file; a part file: its "part" record (what merge_parts.tcl checks), then only its records
if {$part eq ""} {
    set out $heading
} else {
    lassign [concat $part 1] pkind pidx
    set md5 [lindex [exec md5sum $netlist] 0]
    set out [list [list part kind $pkind index $pidx of [expr {$pkind eq "static" ? 1 : [llength $BATCHES($pkind)]}] \
        batch $TBATCH cell $cell corner $corner netlist $netname md5 $md5 \
        batches [list probe [llength $BATCHES(probe)] arc [llength $BATCHES(arc)] cap [llength $BATCHES(cap)]]]]
    if {$pkind eq "static"} { set out [concat $out $heading] }
}
foreach p $probes { lappend out $p }
foreach p $points { lappend out $p }
foreach p $pincaps { lappend out $p }
set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
lappend out [list runtime_s $secs transients $ntran]
writefile $outfile [join $out \n]\n
progress "[expr {$part eq "" ? "" : "part $part "}]done in [format %.1f $secs] s ($ntran transients)"
