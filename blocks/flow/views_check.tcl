# views_check.tcl LEF OUTDIR LIBS CELL...: the library views a block run uses, against its cells.
# Prints one line a check, "name PASS|FAIL detail":
#   lef_cover   every cell has a MACRO in LEF
#   lef_current each of those MACROs (and the SITE) equals the text views/lef.tcl writes from the
#               layouts built in this run (OUTDIR/cells/<cell>/<cell>.mag): the LEF the router sees
#               is the layout that goes into the GDS
#   lib_cover_<corner>  every cell is in the Liberty file of that corner (LIBS: corner file ...;
#               a missing file: FAIL)
lassign $argv lef outdir libs
set cells [lrange $argv 3 end]
set top [file normalize [file join [file dirname [info script]] ../..]]

proc blocks {text} {
    # MACRO/SITE name -> its text (from the keyword line to its END line)
    set d [dict create]
    foreach {all kind name} [regexp -all -inline -line {^(MACRO|SITE) (\S+)$} $text] {
        set i [string first "$kind $name\n" $text]
        set e [string first "\nEND $name" $text $i]
        dict set d "$kind $name" [string range $text $i [expr {$e + 5 + [string length $name]}]]
    }
    return $d
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

set L [blocks [slurp $lef]]
set miss {}
foreach c $cells { if {![dict exists $L "MACRO $c"]} { lappend miss $c } }
if {[llength $miss]} { puts "lef_cover FAIL [file tail $lef] has no MACRO for: $miss" } \
else { puts "lef_cover PASS [llength $cells] cells in [file tail $lef]" }

set mags {}
foreach c $cells { lappend mags $outdir/cells/$c/$c.mag }
if {[catch {exec tclsh $top/views/lef.tcl $outdir/views_lef.lef {*}$mags} msg]} {
    puts "lef_current FAIL views/lef.tcl: [lindex [split $msg \n] 0]"
} else {
    set R [blocks [slurp $outdir/views_lef.lef]]
    set diff {}
    foreach k [dict keys $R] {
        if {![dict exists $L $k] || [dict get $L $k] ne [dict get $R $k]} { lappend diff [lindex $k 1] }
    }
    if {[llength $diff]} {
        puts "lef_current FAIL differs from this run's layouts (views/lef.tcl): $diff; regenerate: views/check_lef --write"
    } else {
        puts "lef_current PASS SITE and [llength $cells] MACROs equal views/lef.tcl on this run's layouts"
    }
}

foreach {corner lib} $libs {
    set n lib_cover_$corner
    if {![file exists $lib]} { puts "$n FAIL no [file tail $lib]"; continue }
    set t [slurp $lib]
    set miss {}
    foreach c $cells { if {![regexp "cell *\\(\"?$c\"?\\)" $t]} { lappend miss $c } }
    if {[llength $miss]} { puts "$n FAIL [file tail $lib] lacks: $miss" } else { puts "$n PASS [llength $cells] cells in [file tail $lib]" }
}
