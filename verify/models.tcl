# models.tcl: the kit's ngspice models of one corner as a deck line. Sourced by the benches.
#
#   model_line CORNER   ->  ".include <repo>/build/models/sky130_<CORNER>.spice"
#
# The file is the section CORNER of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice written out
# as it stands: its .param lines and its .include lines with the kit's absolute paths (a nested .lib
# line is written out the same way). Same models, same parameters, same results: an nfet_01v8 at one
# operating point gives the same current to the last printed digit. ngspice 45 spends about 7 s on a
# `.lib FILE SECTION` line of this file (it reads every section's includes) and 0.2 s on the same
# includes given directly; a run of `make test` starts several hundred ngspice runs.
# Written once, when missing or older than the kit's file (a temporary name, then renamed: benches
# running at the same time may write it together). Nothing of the kit is copied: the file only names
# the kit's files.
set MODELS_TOP [file dirname [file dirname [file normalize [info script]]]]
proc model_section_lines {file section} {
    set dir [file dirname $file]
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}; set in 0; set found 0
    foreach l [split $text \n] {
        set t [string trim $l]
        if {!$in} {
            if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $t]} { set in 1; set found 1 }
            continue
        }
        if {[regexp -nocase {^\.endl} $t]} break
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $t -> f]} {
            if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
            lappend out ".include [file normalize $f]"
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $t -> f s]} {
            if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
            lappend out {*}[model_section_lines [file normalize $f] $s]
        } else {
            lappend out $l
        }
    }
    if {!$found} { error "no section $section in $file" }
    return $out
}
proc model_line {corner} {
    global env MODELS_TOP
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set f [file join $MODELS_TOP build models sky130_$corner.spice]
    if {![file exists $f] || [file mtime $f] < [file mtime $kit]} {
        file mkdir [file dirname $f]
        set tmp $f.[pid]
        set fh [open $tmp w]
        puts $fh "* section $corner of \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, written out (verify/models.tcl)"
        puts $fh [join [model_section_lines $kit $corner] \n]
        close $fh
        file rename -force $tmp $f
    }
    return ".include $f"
}
