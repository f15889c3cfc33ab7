# merge_parts.tcl: join the part files of one cell and corner (char.tcl run with CHAR_PART, as
# char/run_parts does) into the measurement file one char.tcl process writes, record for record:
# header, arc and static records (part "static"), the load limits of probe batch 1, 2, ..., the points
# of arc batch 1, 2, ..., the pin capacitances of cap batch 1, 2, ..., then runtime_s and transients,
# each the sum over the parts.
#
#   tclsh char/merge_parts.tcl OUTFILE PARTFILE...
#
# Refuses (exit 1) a set that is not complete (every batch once, part static once) or mixes cells,
# corners, batch sizes or netlists (md5 of the netlist each part read), and an unfinished part file.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc fail {msg} { puts stderr "merge_parts: $msg"; exit 1 }

# one part file: {part-record-dict records runtime transients}
proc read_part {f} {
    set lines [split [string trim [readfile $f]] \n]
    set first [lindex $lines 0]
    set last [lindex $lines end]
    if {[lindex $first 0] ne "part"} { fail "$f: not a part file (no part record first)" }
    if {[lindex $last 0] ne "runtime_s"} { fail "$f: unfinished (no runtime_s record last)" }
    set P [lrange $first 1 end]
    # the records a part of this kind may hold
    set allowed [dict get {static {cell arc static} probe {probe} arc {point} cap {pincap}} [dict get $P kind]]
    set recs [lrange $lines 1 end-1]
    foreach r $recs {
        if {[lindex $r 0] ni $allowed} { fail "$f: a [lindex $r 0] record in a [dict get $P kind] part" }
    }
    return [list $P $recs [lindex $last 1] [lindex $last 3]]
}

lassign $argv outfile
set files [lrange $argv 1 end]
if {$outfile eq "" || ![llength $files]} { puts stderr "usage: tclsh merge_parts.tcl OUTFILE PARTFILE..."; exit 2 }

# the parts by kind and index, all of one cell, corner, batch size and netlist
set same {}
foreach f $files {
    lassign [read_part $f] P recs secs ntran
    set key [dict filter $P key cell corner batch netlist md5 batches]
    if {$same eq ""} { set same $key; set first $f }
    if {$key ne $same} { fail "$f and $first are parts of different runs:\n  $key\n  $same" }
    set id [list [dict get $P kind] [dict get $P index]]
    if {[info exists PART($id)]} { fail "$f: part \"$id\" given twice" }
    set PART($id) [list $recs $secs $ntran]
}
# every part once
set want [list {static 1}]
foreach {kind nb} [dict get $same batches] { for {set b 1} {$b <= $nb} {incr b} { lappend want [list $kind $b] } }
foreach id $want { if {![info exists PART($id)]} { fail "part \"[string map {{static 1} static} $id]\" missing" } }
if {[array size PART] != [llength $want]} { fail "parts outside the run's [llength $want]: [array names PART]" }

# records in the single process's order; run time and transients summed
set out {}
set secs 0.0
set ntran 0
foreach id $want {
    lassign $PART($id) recs s n
    set out [concat $out $recs]
    set secs [expr {$secs + $s}]
    incr ntran $n
}
lappend out [list runtime_s [expr {round($secs * 1000) / 1000.0}] transients $ntran]
writefile $outfile [join $out \n]\n
