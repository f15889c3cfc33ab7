# accept_mag.tcl STUDENT_MAG ACCEPTED_MAG: take the .mag a student's build wrote into the grading.
# (run with tclsh, outside the sandbox). Everything after the build reads only the accepted copy.
# Refused: not a regular file (a link, a folder), not Magic's .mag of the kit's technology at the
# 0.005 um grid ("magic", "tech sky130A", "magscale 1 2"), a line of any other kind than layers,
# rectangles, labels, ports and properties, a subcell ("use": its layout would come from elsewhere), a
# property other than the cell's own (FIXED_BBOX, MASKHINTS_*: no GDS_FILE, which would make Magic
# copy another file's GDS), more rectangles than `cell shapes` of grade/grader_limits.txt.
# Prints one line, "<n> shapes" or "refused: <why>"; exit 0 when accepted (the copy written), 1 when not.
lassign $argv src dst
proc refuse {why} { puts "refused: $why"; exit 1 }
proc grader_limit {kind key} {
    set fh [open [file join [file dirname [file normalize [info script]]] grader_limits.txt]]
    set text [read $fh]; close $fh
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
        if {[lrange $w 0 1] eq [list $kind $key]} { return [lindex $w 2] }
    }
    error "grade/grader_limits.txt has no '$kind $key'"
}
set max [grader_limit cell shapes]
set name [file tail $src]
if {[catch {file type $src} type]} { refuse "no $name (the script did not save the cell)" }
if {$type ne "file"} { refuse "$name is a $type, not a file" }
set fh [open $src]; set text [read $fh]; close $fh
set lines [split $text \n]
if {[lrange $lines 0 2] ne {magic {tech sky130A} {magscale 1 2}} && [lindex $lines 0] eq "magic"} {
    refuse "$name is not a sky130A .mag at magscale 1 2: [lrange $lines 1 2]"
} elseif {[lindex $lines 0] ne "magic"} {
    refuse "$name is not a Magic .mag file"
}
set n 0; set layer ""; set k 3
foreach l [lrange $lines 3 end] {
    incr k
    if {[regexp {^<< (\S+) >>$} $l -> layer]} continue
    if {[regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $l]} {
        if {$layer ne "checkpaint"} { incr n }
        continue
    }
    if {[regexp {^use } $l]} { refuse "$name holds a subcell (line $k: [string range $l 0 60]): draw the cell flat" }
    if {[regexp {^string (\S+) } $l -> key]} {
        if {$key ne "FIXED_BBOX" && ![string match MASKHINTS_* $key]} {
            refuse "$name sets the property $key (a cell has only FIXED_BBOX and MASKHINTS_*)"
        }
        continue
    }
    if {[regexp {^(timestamp -?\d+|[fr]label .*|port \d+ .*|)$} $l]} continue
    refuse "line $k of $name is not a layer, rectangle, label, port or property: [string range $l 0 60]"
}
if {$n > $max} { refuse "$n shapes, more than the $max of grade/grader_limits.txt (cell shapes)" }
set fh [open $dst w]; puts -nonewline $fh $text; close $fh
puts "$n shapes"
