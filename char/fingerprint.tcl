# fingerprint.tcl: a fingerprint of an extracted netlist that does not depend on the order in which
# Magic writes its elements (ext2spice numbers R and C in a different order from run to run).
#
#   tclsh char/fingerprint.tcl NETLIST      prints "<md5> <elements>"
#
# Canonical form: comments, blank lines and element names dropped; a two-terminal R or C has its
# nodes sorted (the element is symmetric); every other line kept as written; lines sorted. The
# characterization data (char/data/<cell>/) records the fingerprint of the netlist it was measured
# on, and `make test` compares it with the fingerprint of the netlist built from source now.
proc canon {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set k [string toupper [string index [lindex $w 0] 0]]
        if {$k in {R C}} {
            lassign [lrange $w 1 2] a b
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            lappend out [join [concat $k $a $b [lrange $w 3 end]] " "]
        } elseif {$k eq "X" || $k eq "M"} {
            lappend out [join [concat $k [lrange $w 1 end]] " "]
        } else {
            lappend out [join $w " "]
        }
    }
    return [lsort $out]
}
if {[info script] eq $argv0} {
    set lines [canon [lindex $argv 0]]
    set tmp [file join [file dirname [lindex $argv 0]] .fingerprint.tmp]
    set fh [open $tmp w]; puts $fh [join $lines \n]; close $fh
    set md5 [lindex [exec md5sum $tmp] 0]
    file delete $tmp
    puts "$md5 [llength $lines]"
}
