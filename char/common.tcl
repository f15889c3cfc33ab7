# common.tcl: what the characterization bench (char.tcl), the Liberty writer (write_lib.tcl) and the
# re-simulation check (resim.tcl) share: corners, table indices, the driver convention, cell metadata.
# Sourced, not run.

set CHAR_DIR [file dirname [file normalize [info script]]]
set TOP [file dirname $CHAR_DIR]

# corner name -> kit model section, supply, temperature, Liberty name
array set CORNERS {
    tt {lib tt vdd 1.80 temp 25  name tt_025C_1v80 process 1.0}
    ss {lib ss vdd 1.60 temp 100 name ss_100C_1v60 process 1.0}
    ff {lib ff vdd 1.95 temp -40 name ff_n40C_1v95 process 1.0}
}
set CORNER_LIST {tt ss ff}

# NLDM indices. Input transition at the cell pin (ns, 20-80 %): 6 of the 7 points of the kit's
# sky130_fd_sc_hd tt_025C_1v80 index (0.01 .. 1.5 ns). Output load (pF): 7 points, geometric from
# LOAD_FIRST to the output's end load, as the kit's tables (its xor3_1 and fa_1: 0.0005 .. 0.151 pF).
# The end load of an output at a corner is its measured limit (char.tcl, part "probe"): KIT_CMAX x N
# for a cell of drive N (name ending _N, as the kit's larger drives reach larger loads) where the output
# keeps its transition within max_transition at every input transition, else the largest load where
# it does. So the index reaches max_capacitance and offers no load the cell cannot drive.
set SLEWS {0.0100000 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000}
set KIT_CMAX 0.1510720
set LOAD_FIRST 0.0005000
set NLOADS 7
# A cell whose max_capacitance is below this (pF) at any corner is marked dont_use (the catalogue's lab cells: an
# output that cannot drive 2 fF within max_transition is no gate a tool may pick)
set DONT_USE_CAP 0.002
proc cell_drive {cell} {
    set drive 1
    regexp {_([0-9]+)$} $cell -> drive
    return $drive
}
# the largest end load of a cell's outputs (pF): the kit's drive-1 end times the drive
proc cell_cap_limit {cell} {
    global KIT_CMAX
    return [format %.7f [expr {$KIT_CMAX * [cell_drive $cell]}]]
}
# the load index of an output whose end load is cend (pF): NLOADS points, geometric from LOAD_FIRST
# (or cend / 4, for an output that cannot drive 4 x LOAD_FIRST) to cend, 7 decimals as written
proc load_index {cend} {
    global LOAD_FIRST NLOADS
    set first [expr {min($LOAD_FIRST, $cend / 4.0)}]
    set r [expr {pow($cend / $first, 1.0 / ($NLOADS - 1))}]
    set idx {}
    for {set k 0} {$k < $NLOADS} {incr k} { lappend idx [format %.7f [expr {$k == $NLOADS - 1 ? $cend : $first * pow($r, $k)}]] }
    return $idx
}
# the drive-1 index (the template's): the kit's xor3_1 index to 7 decimals
set LOADS [load_index $KIT_CMAX]

# The transition limit the load index respects (ns): the Liberty's default_max_transition and the
# blocks' SDC max_transition (verify/limits.txt), the smaller
source [file join $TOP verify limits.tcl]
proc max_transition {} { expr {min([limit lib default_max_transition], [limit sdc max_transition])} }

# Energy to the end of the edge (char.tcl): a transient's window is long enough for an edge's energy
# when the power still drawn above the end state's static power (mean over the window's last tenth)
# times the window is within SETTLE_TOL of the copy's energy (or of SETTLE_FLOOR J, if larger): the
# energy would move by less than that even if the residual went on for as long again. The window
# doubles until it is, up to SETTLE_WMAX s (the hang guard); an edge not settled by then is counted to
# SETTLE_WMAX and flagged (Liberty comment, tests/unmet.txt).
set SETTLE_TOL 0.01
set SETTLE_FLOOR 1e-15
set SETTLE_WMAX 100e-9

# Driver convention (stated in every Liberty header): each input pin is driven by an ideal voltage ramp
# behind a series source resistance RS_OHM. The ramp's duration is adjusted (per arc, edge and table
# point) until the 20-80 % transition measured AT THE CELL PIN equals the table index within SLEW_TOL.
# A pass-gate input feeds a channel, so the driver also supplies the load through the cell: the pin's
# own waveform, not the source's, is the table's input transition.
set RS_OHM 300
set SLEW_TOL 0.01

# thresholds (fractions of VDD), as the kit's Liberty: delay 50 %/50 %, transition 20-80 %
set TH_LO 0.2
set TH_MID 0.5
set TH_HI 0.8

# The cells the Liberty covers: every cell of cells/; a dynamic cell (.meta kind dynamic) is covered by
# arcs from its clock only (cell_arcs).
proc liberty_cells {} {
    global TOP
    return [lsort [lmap d [glob -directory [file join $TOP cells] -type d delab130__*] { file tail $d }]]
}

proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# a measurement file: <corner>.txt (build/char) or <corner>.txt.gz (char/data, kept compressed: gzip -n)
proc data_file {dir corner} {
    set f [file join $dir $corner.txt]
    if {![file exists $f] && [file exists $f.gz]} { return $f.gz }
    return $f
}
proc read_data_text {f} {
    if {[file extension $f] ne ".gz"} { return [readfile $f] }
    set fh [open $f rb]; set z [read $fh]; close $fh
    return [encoding convertfrom utf-8 [zlib gunzip $z]]
}
proc writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# a cell's .meta: a Tcl dict with comment lines
proc read_meta {file} {
    set body ""
    foreach line [split [readfile $file] \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line\n
    }
    return [dict create {*}$body]
}

# value of output expression e under the assignment in dict vals (pin -> 0/1)
proc eval_fn {e vals} {
    dict for {p v} $vals { set V($p) $v }
    set ee [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$V(\1)}]
    return [expr "($ee) & 1"]
}

# input state s (integer) -> dict pin -> bit; bit i of s is the i-th input in the meta's order
proc state_dict {inputs s} {
    set d [dict create]
    set i 0
    foreach p $inputs { dict set d $p [expr {($s >> $i) & 1}]; incr i }
    return $d
}

# Liberty condition text for a dict pin -> bit, in the given pin order: "A&!B"
proc when_text {pins vals} {
    set t {}
    foreach p $pins { lappend t [expr {[dict get $vals $p] ? $p : "!$p"}] }
    return [join $t &]
}

# Dynamic (precharge/evaluate) cells: the .meta says `kind dynamic`, names the `clock`, and may restrict
# the data inputs to the states its convention allows (`valid`, e.g. Gi and Pi never both 1).
proc is_dynamic {meta} { expr {[dict exists $meta kind] && [dict get $meta kind] eq "dynamic"} }
proc state_valid {meta vals} {
    if {![dict exists $meta valid]} { return 1 }
    return [eval_fn [dict get $meta valid] $vals]
}

# Arcs of a cell derived from its function. For input `pin` -> output `out`, each side-input state
# (every other input fixed) either sensitizes the arc (output follows or inverts the pin) or not.
# Returns a list of dicts: pin out side (dict of side inputs) sense (positive_unate/negative_unate),
# plus the arc's overall sense over all side states: positive_unate, negative_unate or non_unate.
# A dynamic cell has arcs from its clock only, in the side states its `valid` allows: its data inputs
# change only while the clock is 0 (precharge, every output 0), and a data input falling during
# evaluate cannot recharge a discharged node, so a data -> output arc would be false.
proc cell_arcs {meta} {
    set inputs [dict get $meta inputs]
    set n [llength $inputs]
    set dynamic [is_dynamic $meta]
    set pins [expr {$dynamic ? [list [dict get $meta clock]] : $inputs}]
    set arcs {}
    foreach {out e} [dict get $meta function] {
        foreach pin $pins {
            set side [lsearch -all -inline -not -exact $inputs $pin]
            set senses {}
            set groups {}
            for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
                set sd [state_dict $side $s]
                if {$dynamic && ![state_valid $meta $sd]} continue
                set f0 [eval_fn $e [dict merge $sd [dict create $pin 0]]]
                set f1 [eval_fn $e [dict merge $sd [dict create $pin 1]]]
                if {$f0 == $f1} continue
                set sense [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]
                lappend senses $sense
                lappend groups [dict create pin $pin out $out side $sd sense $sense]
            }
            if {![llength $groups]} continue
            set u [lsort -unique $senses]
            set overall [expr {[llength $u] == 1 ? [lindex $u 0] : "non_unate"}]
            foreach g $groups { dict set g overall $overall; lappend arcs $g }
        }
    }
    return $arcs
}

# The dynamic node of each output of a dynamic cell: the gate of the nfet between the output and VGND
# (its static output inverter), found in the extracted netlist as verify/sim_dynamic.tcl finds it.
# Returns a dict output -> node name inside the subckt (as the device line writes it).
proc dynamic_nodes {netlist cell outputs} {
    set text [readfile $netlist]
    regsub -all {\n\+} $text { } text
    set in 0
    set res [dict create]
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $l]} break
        if {![regexp -nocase {^x} $l]} continue
        lassign $l - d g s - model
        if {![string match *nfet* $model]} continue
        set nd [lindex [split $d .] 0]; set ns [lindex [split $s .] 0]
        foreach o $outputs {
            if {![dict exists $res $o] && (($nd eq $o && $ns eq "VGND") || ($ns eq $o && $nd eq "VGND"))} { dict set res $o $g }
        }
    }
    foreach o $outputs { if {![dict exists $res $o]} { error "$cell: no nfet from $o to VGND in $netlist (no dynamic node)" } }
    return $res
}

# the subckt port list of a netlist (a long list continues on "+" lines)
proc netlist_ports {netlist cell} {
    set text [readfile $netlist]
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase "(?n)^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no .subckt $cell in $netlist"
    }
    return [string trim $ports]
}

# .spiceinit for a bench folder: the kit's spinit plus one thread per ngspice (see verify/sim.tcl:
# OpenMP threads thrash when benches outnumber cores)
proc write_spiceinit {dir} {
    global env
    set spinit [readfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
    writefile [file join $dir .spiceinit] "$spinit\nset num_threads=1\n"
}

