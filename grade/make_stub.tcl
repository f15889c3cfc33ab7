# make_stub.tcl HELPER.tcl OUT.tcl [OTHER.tcl ...]: the interface of a drawing helper, for the student kit.
# A helper (e.g. cells/delab130__ha_1/ha.tcl) holds a reference drawing that cell scripts source: the
# kit must not carry it. The stub keeps the helper's header comment and, for every procedure another
# file uses (its name appears in one of OTHER.tcl, the repository's other layout scripts), the comment
# above it and its signature, with a body that stops with "write this". Everything else (the drawing
# procedures' bodies, private procedures, constants, `source` of other helpers) is left out.
lassign $argv src out
set others [lrange $argv 2 end]
set fh [open $src]; set text [read $fh]; close $fh
# the text of the other files, where a procedure's use is looked for
set elsewhere ""
foreach f $others {
    if {[file normalize $f] eq [file normalize $src]} continue
    set fh [open $f]; append elsewhere [read $fh] \n; close $fh
}
# the file as complete commands, each with the comment lines just above it
set cmds {}; set comment {}; set cmd ""; set header {}; set seen_cmd 0
foreach l [split $text \n] {
    if {$cmd eq ""} {
        if {[regexp {^\s*#} $l] || [string trim $l] eq ""} {
            if {!$seen_cmd} { lappend header $l } else { lappend comment $l }
            continue
        }
    }
    append cmd $l \n
    if {[info complete $cmd]} {
        set seen_cmd 1
        lappend cmds [list $comment $cmd]
        set comment {}; set cmd ""
    }
}
set res {}
# the header, up to its first blank line after text (the file's own description)
while {[llength $header] && [string trim [lindex $header end]] eq ""} { set header [lrange $header 0 end-1] }
lappend res {*}$header "#" \
    "# STUDENT KIT: the interface only. The reference drawing is not in the kit: write the bodies" \
    "# (or draw everything in your <cell>.tcl and leave this file out)." ""
set nss {}
foreach c $cmds {
    lassign $c comment cmd
    if {![regexp {^\s*proc\s+(\S+)\s+} $cmd -> name]} continue
    # the signature: proc NAME ARGS BODY, parsed as a Tcl list
    if {[catch {lindex $cmd 2} args]} continue
    if {[string first $name $elsewhere] < 0} continue
    set ns [namespace qualifiers $name]
    if {$ns ne "" && $ns ni $nss} { lappend nss $ns; lappend res "namespace eval $ns {}" }
    while {[llength $comment] && [string trim [lindex $comment 0]] eq ""} { set comment [lrange $comment 1 end] }
    lappend res {*}$comment "proc $name [list $args] \{" \
        "    error \"$name: write this (the kit gives its interface, not the reference drawing)\"" "\}" ""
}
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
