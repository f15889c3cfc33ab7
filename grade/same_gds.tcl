# same_gds.tcl A.gds B.gds: do two GDS files hold the same layout? Byte for byte, except the dates
# Magic stamps into the library and structure headers (BGNLIB, BGNSTR: when each was written).
# (tclsh) Prints "same" or "differ: <why>"; exit 0 when the same, 1 when not, 2 when one is unreadable.
proc records {file} {
    if {[catch {set fh [open $file rb]} err]} { puts "differ: cannot read $file"; exit 2 }
    set data [read $fh]; close $fh
    set out {}; set i 0; set n [string length $data]
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucu len type
        if {$len < 4} break
        set rec [string range $data $i [expr {$i + $len - 1}]]
        # BGNLIB (0x01) and BGNSTR (0x05) hold two dates: only the record type is compared
        if {$type == 0x01 || $type == 0x05} { set rec [string range $rec 0 3] }
        append out $rec
        incr i $len
    }
    return $out
}
lassign $argv a b
set ra [records $a]; set rb [records $b]
if {$ra eq $rb} { puts "same"; exit 0 }
puts "differ: [file tail $a] ([string length $ra] bytes of records) and [file tail $b] ([string length $rb])"
exit 1
