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

# NLDM indices, in the range of the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty: 6 of the 7 points of its
# input-transition index (0.01 .. 1.5 ns) and 5 points of the load index of its xor2_1 (0.0005 ..
# 0.0332 pF). Input transition at the cell pin (ns, 20-80 %); output load (pF) for drive 1; a cell of
# drive N (name ending _N) gets N times those loads, as the kit's larger drives get larger indices.
set SLEWS {0.0100000 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000}
set LOADS {0.0005000 0.0026791 0.0062014 0.0143547 0.0332277}
proc cell_loads {cell} {
    global LOADS
    set drive 1
    regexp {_([0-9]+)$} $cell -> drive
    return [lmap l $LOADS { format %.7f [expr {$l * $drive}] }]
}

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

