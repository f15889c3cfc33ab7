# check_sta.tcl: OpenSTA reads every Liberty file and times a small netlist that uses every cell.
#
#   tclsh char/check_sta.tcl [LIB ...]      (default: lib/delab130__*.lib)
#
# The netlist (written here from the cells' .meta) is a chain: each cell's first input comes from the
# previous cell's first output, its other inputs from primary inputs, every output goes to a primary
# output. For every Liberty file, OpenSTA must read it without an error or warning, link the netlist,
# and report a constrained path through every cell instance's output with a finite arrival time.
# Prints one line: PASS or FAIL. Work folder: build/char/sta/.

source [file join [file dirname [file normalize [info script]]] common.tcl]
set libs $argv
if {![llength $libs]} { set libs [lsort [glob -nocomplain [file join $TOP lib delab130__*.lib]]] }
set dir [file join $TOP build char sta]
file mkdir $dir
if {![llength $libs]} { puts "FAIL sta: no Liberty files"; exit 1 }

# the netlist uses the cells of the first Liberty file; every file must hold the same cells, and every
# cell of cells/ must be there
set cells [liberty_cells]   ;# the cells the Liberty covers (common.tcl)
set fails {}
set libcells {}
foreach lib $libs {
    set names [lsort [lmap {m c} [regexp -all -inline {cell\s*\(\s*"([^"]+)"} [readfile $lib]] { set c }]]
    if {$libcells eq ""} { set libcells $names }
    if {$names ne $libcells} { lappend fails "[file tail $lib]: other cells than [file tail [lindex $libs 0]]" }
    foreach c $cells { if {$c ni $names} { lappend fails "[file tail $lib]: no $c" } }
}
set cells $libcells

# netlist
set v {}; set ports {}; set decl {}; set insts {}
set prev ""
set k 0
foreach cell $cells {
    set meta [read_meta [file join $TOP cells $cell $cell.meta]]
    set conn {}
    set first 1
    foreach p [dict get $meta inputs] {
        if {$first && $prev ne ""} {
            set net $prev
        } else {
            set net in_${k}_$p
            lappend ports $net; lappend decl "  input $net;"
        }
        set first 0
        lappend conn ".$p\($net\)"
    }
    set outs [dict get $meta outputs]
    foreach o $outs {
        set net out_${k}_$o
        lappend ports $net; lappend decl "  output $net;"
        lappend conn ".$o\($net\)"
    }
    set prev out_${k}_[lindex $outs 0]
    lappend insts "  $cell u$k ([join $conn {, }]);"
    lappend INST u$k $cell [lindex $outs 0]
    incr k
}
set vtext "// every delab130 cell once, chained (written by char/check_sta.tcl)\nmodule delab130_all ([join $ports {, }]);\n[join $decl \n]\n[join $insts \n]\nendmodule\n"
writefile [file join $dir all_cells.v] $vtext

foreach lib $libs {
    set name [file rootname [file tail $lib]]
    set s {}
    lappend s "read_liberty [file normalize $lib]" \
        "read_verilog [file join $dir all_cells.v]" "link_design delab130_all" \
        "create_clock -name vclk -period 50" \
        "set_input_delay 0 -clock vclk \[all_inputs\]" "set_output_delay 0 -clock vclk \[all_outputs\]" \
        "set_input_transition 0.05 \[all_inputs\]" "set_load 0.005 \[all_outputs\]"
    foreach {inst cell out} $INST {
        lappend s "if {\[catch {get_property \[lindex \[find_timing_paths -through \[get_pins $inst/$out\] -path_delay max\] 0\] slack} r\]} { set r none }" "puts \"THROUGH $inst \$r\""
    }
    lappend s "report_checks -path_delay max -format full" "puts STA_DONE" "exit"
    writefile [file join $dir $name.sta] [join $s \n]\n
    set rc [catch {exec [file join $TOP verify limit] 300 sta -no_init -no_splash -exit [file join $dir $name.sta] > [file join $dir $name.log] 2>@1} err]
    set log [readfile [file join $dir $name.log]]
    if {![string match *STA_DONE* $log]} { lappend fails "$name: sta did not finish (build/char/sta/$name.log)"; continue }
    set bad [regexp -all -inline -line {^.*(?:Error|Warning|error|warning).*$} $log]
    if {[llength $bad]} { lappend fails "$name: [lindex $bad 0]"; continue }
    set n 0
    foreach {inst cell out} $INST {
        if {![regexp -line "^THROUGH $inst (\\S+)\$" $log -> slack] || ![string is double -strict $slack]} {
            lappend fails "$name: no timed path through $inst ($cell)"
        } else { incr n }
    }
    set SUM($name) $n
}
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    puts "FAIL sta: [llength $fails] problem(s) in [llength $libs] Liberty file(s)"
    exit 1
}
puts "PASS sta: [llength $libs] Liberty files read by OpenSTA without warnings; every one times all [llength $cells] cells (a path through each instance)"
