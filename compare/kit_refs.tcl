# kit_refs.tcl CATALOGUE: the jobs of compare/kit_refs, one line a kit reference (TAB-separated):
#   kit     KITCELL  META  OUTDIR  PINMAP        (compare/kit_sim; PINMAP "ourpin=kitpin ..." where they differ)
#   kitset  NAME     META  OUTDIR  SPEC...       (compare/kit_set; SPEC KITCELL:KITPIN=NET,...)
# META is the .meta of the first catalogue cell of cells/ that names the reference.
source [file join [file dirname [file normalize [info script]]] kitref.tcl]
set top $KITREF_TOP
set seen [dict create]
foreach l [split [readfile [lindex $argv 0]] \n] {
    if {![regexp {^cell\s+(\S+)\s+(\S+)} $l -> cell ref] || $ref eq "-"} continue
    set meta [file join $top cells $cell $cell.meta]
    if {![file exists $meta]} continue
    set name [ref_name $ref]
    if {[dict exists $seen $name]} continue
    dict set seen $name 1
    if {[catch {ref_match $ref [read_meta $meta]} m]} { puts stderr "kit_refs: $cell against $ref: $m"; exit 1 }
    set out [file join $top build kit $name]
    if {[llength $m] == 1} {
        set map {}
        dict for {a b} [lindex $m 0 1] { if {$a ne $b} { lappend map $a=$b } }
        puts [join [list kit $name $meta $out [join $map]] \t]
    } else {
        set specs {}
        foreach km $m {
            lassign $km k pm
            lappend specs "$k:[join [lmap {a b} $pm { list $b=$a }] ,]"
        }
        puts [join [list kitset $name $meta $out [join $specs]] \t]
    }
}
