# resim_spice.tcl: the SPICE half of the block re-simulation (tclsh), one corner, one deck.
#   tclsh resim_spice.tcl path   CORNER NETLIST DRIVER OUTDIR PERIOD_NS PATHFILE
#   tclsh resim_spice.tcl energy CORNER NETLIST DRIVER OUTDIR PERIOD_NS VECTORS
# NETLIST: the block's extracted netlist (one subcircuit: its ports, then VGND VPWR; Magic's R network
# with each net's capacitance once, verify/cap_once.tcl); DRIVER: the netlist of the SDC's driving cell
# (sdc driving_cell of verify/limits.txt), extracted from the kit's layout the same way.
# CORNER: a corner line of verify/limits.txt (model section, VDD, temperature).
# The bench is the SDC's: every input port driven by its own driving cell, fed by an ideal source
# (OpenSTA times the driving cell from a step at its input: the source's edge takes 1 ps); every output
# port loaded with sdc load (pF) to ground. The block's VPWR has a supply of its own; the drivers share
# another, and a 0 V source between each driver and its port measures what it delivers into the block.
#   path    the input vector of PATHFILE (resim_sta.tcl path: launch, hold lines) from a DC operating
#           point, then the launch input's edge: the delay from the source's 50 % to the last crossing
#           of 50 % VDD by the path's endpoint in the path's direction, within one PERIOD_NS (the SDC's
#           clock period: a path longer fails setup anyway). Prints "delay NS".
#   energy  VECTORS (resim_vectors.tcl: a ports line, then one word a vector) one every PERIOD_NS
#           from a DC operating point of the first: the energy over the whole set, what VPWR delivers
#           plus what the drivers deliver into the input ports (the Liberty's internal_power
#           convention, stated in its header: energy from VPWR plus the input drivers' into the pins).
#           Prints "energy J", "duration S".
# One ngspice run, one thread (.spiceinit: the kit's spinit and num_threads=1), in OUTDIR. KLU as the
# matrix solver: the same results as ngspice's default (Sparse) on this deck, in a quarter of the time.
# RESIM_CACHE (optional): a folder of runs already made, by the md5 of the deck and of every netlist
# it includes: the same deck (a Liberty copy's STA asked for the same path and vectors: tests/gates/
# block_resim) takes that run's output instead of simulating it again.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. verify limits.tcl]
source [file join $here .. .. verify models.tcl]
lassign $argv mode corner netlist driver outdir period
file mkdir $outdir
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spice_num {x} { format %.6g $x }

set cl [lsearch -inline -index 0 [limit_lines corner] $corner]
if {$cl eq ""} { error "no corner line $corner in [limits_file]" }
lassign $cl - model vdd temp
set load [limit sdc load]
set dcell [limit sdc driving_cell]

# a netlist's last subcircuit (the top: Magic writes a cell's subcells before it) and its ports
proc ports {file} {
    set t [regsub -all {\n\+} [readfile $file] { }]
    set subs [regexp -all -line -inline {^\.subckt\s+(\S+)\s+(.*)$} $t]
    if {![llength $subs]} { error "no .subckt in $file" }
    lassign [lrange $subs end-2 end] - name ps
    return [list $name [regexp -all -inline {\S+} $ps]]
}
lassign [ports $netlist] top tports
lassign [ports $driver] dname dports
if {$dname ne $dcell} { error "$driver holds $dname, the SDC's driving cell is $dcell" }
# the block's ports are named as the routed netlist's: the inputs are the ones the stimulus names, the
# others (but the supplies) outputs
set all [lmap p $tports { if {$p in {VPWR VGND}} continue; set p }]
if {$mode eq "path"} {
    lassign [lrange $argv 6 end] pathfile
    set pt [readfile $pathfile]
    regexp -line {^launch (\S+) (\S+)$} $pt -> launch ledge
    set hold [dict create]
    foreach {-> p v} [regexp -all -line -inline {^hold (\S+) ([01])$} $pt] { dict set hold $p $v }
    set ins [concat [list $launch] [dict keys $hold]]
    regexp -line {^path \S+ (\S+)$} $pt -> endp
    set eedge [lindex [regexp -all -line -inline {^point \S+ (\S) } $pt] end]
} else {
    lassign [lrange $argv 6 end] vfile
    set vl [split [string trim [readfile $vfile]] \n]
    set ins [lrange [lindex $vl 0] 1 end]
    set words [lrange $vl 1 end]
    set T [expr {$period * 1e-9}]
}
foreach p $ins { if {$p ni $all} { error "input $p is no port of $top" } }
set outs [lmap p $all { if {$p in $ins} continue; set p }]

# node names: in_<k> and out_<k> (a port's own name may hold brackets)
set idx [dict create]; set k 0
foreach p $ins { dict set idx $p in_$k; incr k }
set k 0
foreach p $outs { dict set idx $p out_$k; incr k }
set conn [lmap p $tports {
    switch -- $p { VPWR { set p vdut } VGND { set p 0 } default { dict get $idx $p } }
}]
set dconn {}
foreach p $dports {
    switch -- $p {
        A { lappend dconn "s_@" } Y { lappend dconn "d_@" }
        VPWR - VPB { lappend dconn vdrv } VGND - VNB { lappend dconn 0 }
        default { error "driving cell port $p" }
    }
}

set tr 1e-12
set incl [list ".include [file normalize $netlist]" ".include [file normalize $driver]"]
set deck [list "* block re-simulation: $top at $corner ($mode)" [model_line $model] {*}$incl \
    ".temp $temp" ".option scale=1 klu" "VDUT vdut 0 $vdd" "VDRV vdrv 0 $vdd" \
    "XDUT $conn $top"]
# a driver: source s_k -> driving cell -> d_k -> 0 V probe -> port in_k; the source carries the
# complement of the port's bit (the driving cell inverts)
proc driver {k pwl} {
    global dconn dname deck
    lappend deck "VS_$k s_$k 0 $pwl" "XD_$k [string map [list @ $k] $dconn] $dname" "VI_$k d_$k in_$k 0"
}
foreach p $outs { lappend deck "CL_[dict get $idx $p] [dict get $idx $p] 0 ${load}p" }
set pexpr "-$vdd*i(VDUT)"
for {set k 0} {$k < [llength $ins]} {incr k} { append pexpr " + v(in_$k)*i(VI_$k)" }

if {$mode eq "path"} {
    set t0 100e-12
    set b0 [expr {$ledge eq "^" ? 0 : 1}]
    set s0 [expr {$vdd * (1 - $b0)}]; set s1 [expr {$vdd * $b0}]
    driver 0 "DC $s0 PWL(0 $s0 [spice_num $t0] $s0 [spice_num [expr {$t0 + $tr}]] $s1)"
    set k 1
    dict for {p v} $hold { driver $k "DC [expr {$vdd * (1 - $v)}]"; incr k }
    set tstop [expr {$t0 + $period * 1e-9}]
    set o [dict get $idx $endp]
    set dir [expr {$eedge eq "^" ? "rise" : "fall"}]
    lappend deck ".control" "tran 10p [spice_num $tstop] 0 10p" \
        "meas tran tin when v(s_0)=[expr {$vdd / 2}] cross=1" \
        "meas tran tout when v($o)=[expr {$vdd / 2}] $dir=last" \
        "echo RESULT delay \$&tout \$&tin" "quit" ".endc" ".end"
} else {
    set n [llength $words]
    for {set k 0} {$k < [llength $ins]} {incr k} {
        set bits [lmap w $words { string index $w $k }]
        set v0 [expr {$vdd * (1 - [lindex $bits 0])}]
        set pts "0 $v0"
        for {set i 1} {$i < $n} {incr i} {
            set a [lindex $bits [expr {$i - 1}]]; set b [lindex $bits $i]
            if {$a eq $b} continue
            set t [expr {$i * $T}]
            append pts " [spice_num $t] [expr {$vdd * (1 - $a)}] [spice_num [expr {$t + $tr}]] [expr {$vdd * (1 - $b)}]"
        }
        driver $k "DC $v0 PWL($pts)"
    }
    set tstop [expr {$n * $T}]
    lappend deck ".control" "tran 10p [spice_num $tstop] 0 [spice_num [expr {$T / 20}]]" \
        "let pw = $pexpr" "meas tran e integ pw from=0 to=[spice_num $tstop]" \
        "echo RESULT energy \$&e [spice_num $tstop]" "quit" ".endc" ".end"
}
set fh [open [file join $outdir $mode.spice] w]; puts $fh [join $deck \n]; close $fh

# one thread an ngspice run (the runs go in parallel, one a core)
set fh [open [file join $outdir .spiceinit] w]
puts $fh "[readfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]\nset num_threads=1"
close $fh
cd $outdir
set key ""
if {[info exists env(RESIM_CACHE)] && $env(RESIM_CACHE) ne ""} {
    package require md5
    # the deck without the two netlists' paths, and their texts: the same circuit under another
    # folder is the same run
    set d [lmap l $deck { if {$l in $incl} continue; set l }]
    set key [string tolower [md5::md5 -hex -- "[join $d \n]\n[readfile $netlist]\n[readfile $driver]"]]
    file mkdir $env(RESIM_CACHE)
}
set cached [expr {$key ne "" ? [file join $env(RESIM_CACHE) $key.log] : ""}]
if {$cached ne "" && [file exists $cached]} {
    file copy -force $cached $mode.log
    puts "cached $key"
} else {
    set rc [catch {exec [file join $here .. .. verify limit] 1800 ngspice -b $mode.spice > $mode.log 2>@1} err]
    # (a temporary name, then renamed: runs in parallel may write the same key)
    if {$cached ne "" && [regexp -line {^RESULT } [readfile $mode.log]]} {
        file copy -force $mode.log $cached.[pid]; file rename -force $cached.[pid] $cached
    }
}
set log [readfile $mode.log]
if {$mode eq "path"} {
    if {![regexp -line {^RESULT delay (\S+) (\S+)$} $log -> tout tin] || ![string is double -strict $tout]} {
        puts "ERROR: no delay measured ($outdir/$mode.log)"; exit 1
    }
    puts [format "delay %.6f" [expr {($tout - $tin) * 1e9}]]
} else {
    if {![regexp -line {^RESULT energy (\S+) (\S+)$} $log -> e d] || ![string is double -strict $e]} {
        puts "ERROR: no energy measured ($outdir/$mode.log)"; exit 1
    }
    puts "energy $e"
    puts "duration $d"
}
