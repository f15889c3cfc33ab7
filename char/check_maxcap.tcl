# check_maxcap.tcl: no table point inside max_capacitance has an output transition above the
# transition limit, and every output's max_capacitance lies inside its load index (no load that STA
# would have to extrapolate to).
#
#   tclsh char/check_maxcap.tcl [LIB ...]      (default: lib/delab130__*.lib)
#
# The limit: the smaller of lib default_max_transition and sdc max_transition (verify/limits.txt,
# common.tcl max_transition), in the Liberty's time unit (ns: write_lib.tcl refuses another). For every
# cell, every output pin: its max_capacitance, and in each of its timing groups the rise_transition
# and fall_transition tables (their index_2 their own or their template's): every value at a load at
# or below max_capacitance must be at or below the limit. Values are compared as written.
# Prints one line a problem (cell, pin, table, when, the point and its value) and a last line PASS or
# FAIL; exit 1 on FAIL.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $CHAR_DIR libtext.tcl]
set libs $argv
if {![llength $libs]} { set libs [lsort [glob -nocomplain [file join $TOP lib delab130__*.lib]]] }
if {![llength $libs]} { puts "FAIL maxcap: no Liberty files"; exit 1 }
set LIMIT [max_transition]

# the problems of one output pin group (range pg) of cell: a list of lines; counts points checked
proc check_pin {text cell pin pg} {
    global LIMIT NPTS WORST
    set bad {}
    set mc [lib_attr $text $pg max_capacitance]
    if {![string is double -strict $mc]} { return [list "$cell $pin: no max_capacitance"] }
    foreach tg [lib_groups $text $pg timing] {
        set g [lrange $tg 0 1]
        set rel [lib_attr $text $g related_pin]
        set when [lib_attr $text $g when]
        foreach kind {rise_transition fall_transition} {
            if {![llength [lib_groups $text $g $kind]]} continue
            set t [lib_table $text $g $kind]
            set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
            if {$mc > [lindex $i2 end]} { lappend bad "$cell $pin: max_capacitance $mc pF beyond its index ([lindex $i2 end] pF)" }
            foreach row [dict get $t values] s $i1 {
                foreach v $row l $i2 {
                    if {$l > $mc} continue
                    incr NPTS
                    if {$v > $WORST} { set WORST $v }
                    if {$v > $LIMIT} {
                        lappend bad "$cell $pin $kind (from $rel[expr {$when ne "" ? ", when $when" : ""}]): $v ns at $s ns, $l pF (max_capacitance $mc pF)"
                    }
                }
            }
        }
    }
    return [lsort -unique $bad]
}

set fails {}
set NPTS 0
set WORST 0
set npins 0
foreach lib $libs {
    set text [readfile $lib]
    set cells [lmap {m c} [regexp -all -inline {cell\s*\(\s*"([^"]+)"} $text] { set c }]
    foreach cell $cells {
        set cr [lib_cell $text $cell]
        foreach pg [lib_groups $text $cr pin] {
            set r [lrange $pg 0 1]
            if {[lib_attr $text $r direction] ne "output"} continue
            incr npins
            foreach b [check_pin $text $cell [lindex $pg 2] $r] { lappend fails "[file tail $lib]: $b" }
        }
    }
}
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    puts "FAIL maxcap: [llength $fails] problem(s); transition limit $LIMIT ns inside max_capacitance ([llength $libs] Liberty file(s), $npins output pins)"
    exit 1
}
puts [format "PASS maxcap: %d Liberty file(s), %d output pins: %d transition points inside max_capacitance, worst %s ns (limit %s ns)" \
    [llength $libs] $npins $NPTS $WORST $LIMIT]
