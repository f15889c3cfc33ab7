# lef.tcl: write the library LEF from the cells' built layouts (.mag), never by hand (run with tclsh).
#
#   tclsh views/lef.tcl OUT.lef CELL.mag ...
#
# Per cell (MACRO): CLASS CORE, SITE delab130_dh, SYMMETRY X Y, ORIGIN 0 0, SIZE from FIXED_BBOX.
#   signal pins   li1, exactly the port-label rectangles on locali; DIRECTION from the port class,
#                 USE SIGNAL
#   VPWR, VGND    met1, the port-label rectangles on metal1 (VGND: both outer rails, one pin)
#   VPB, VNB      as the kit's hd LEF: VPB the cell's nwell, VNB its pwell (all of it, from the paint)
#   signal pins   also on met1: the met1 of the pin's own net (joined to its li1 through mcon) is a
#                 PORT shape of the pin, not an obstruction, or a router could not land on the pin
#                 where that met1 covers it (mag::nets)
#   antenna       on signal pins, as the kit's LEF: ANTENNAGATEAREA (the gates on the pin's net, W x L
#                 summed) and ANTENNADIFFAREA (the diffusion on its net), each where the net has it;
#                 an output must reach diffusion, an input a gate or diffusion (mag::antenna)
#   OBS           li1 paint minus the signal pins, met1 paint minus the power pins and the signal
#                 nets' met1, mcon (every li1-met1 contact: ct.2 spacing to the router's own vias),
#                 met2 paint
# Rectangles are the region, not Magic's tiles (views/mag.tcl: mag::region), sorted; coordinates
# exact to 5 nm: regenerating gives the same text.

source [file join [file dirname [info script]] mag.tcl]

set SITE delab130_dh
set SITE_W 92      ;# 0.46 um in .mag units
set SITE_H 1088    ;# 5.44 um

array set DIR {input INPUT output OUTPUT bidirectional INOUT inout INOUT}
array set USE {signal SIGNAL power POWER ground GROUND}

proc rects_text {layer rects} {
    set t "      LAYER $layer ;\n"
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        append t "        RECT [mag::um $x0] [mag::um $y0] [mag::um $x1] [mag::um $y1] ;\n"
    }
    return $t
}

# A signal pin's antenna statements, as the kit's LEF has them (and Magic's `lef write`): ANTENNAGATEAREA
# where its net reaches a transistor gate, ANTENNADIFFAREA where it reaches diffusion (um2, six
# decimals). An output must reach diffusion, an input a gate or (a transmission-gate data input, tgmux2
# A0/A1) diffusion: a gate area of 0 would state nothing (OpenROAD checks no gate there either).
proc antenna_text {file name class areas} {
    lassign $areas gate diff
    if {$gate == 0 && $diff == 0} { error "$file: pin $name reaches neither a transistor gate nor diffusion" }
    if {$class eq "output" && $diff == 0} { error "$file: output $name reaches no diffusion" }
    set t ""
    if {$gate > 0} { append t "    ANTENNAGATEAREA [mag::um2 $gate] ;\n" }
    if {$diff > 0} { append t "    ANTENNADIFFAREA [mag::um2 $diff] ;\n" }
    return $t
}

proc macro {file} {
    global SITE SITE_W SITE_H DIR USE
    set cell [file rootname [file tail $file]]
    set m [mag::read $file]
    mag::check_types $m $file
    if {![dict exists $m props FIXED_BBOX]} { error "$file: no FIXED_BBOX" }
    lassign [dict get $m props FIXED_BBOX] bx0 by0 bx1 by1
    set w [expr {$bx1 - $bx0}]; set h [expr {$by1 - $by0}]
    if {$bx0 != 0 || $by0 != 0} { error "$file: FIXED_BBOX does not start at 0 0" }
    if {$h != $SITE_H || $w <= 0 || $w % $SITE_W} { error "$file: FIXED_BBOX $w x $h is not whole $SITE sites" }

    # ports from the labels: name -> dict layer class use rects
    set pins [dict create]
    foreach lb [dict get $m labels] {
        if {[dict get $lb port] eq ""} continue
        set name [dict get $lb name]
        set ly [dict get $lb layer]
        lassign [dict get $lb rect] x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} { error "$file: port label $name has no area" }
        if {[dict exists $pins $name]} {
            foreach k {layer class use} {
                if {[dict get $pins $name $k] ne [dict get $lb $k]} { error "$file: port $name: labels differ in $k" }
            }
            dict with pins $name { lappend rects [dict get $lb rect] }
        } else {
            dict set pins $name [dict create layer $ly class [dict get $lb class] use [dict get $lb use] rects [list [dict get $lb rect]]]
        }
    }
    foreach p {VPWR VGND VPB VNB} { if {![dict exists $pins $p]} { error "$file: no port $p" } }
    set sigpins {}
    set pwrpins {}
    set sigm1 {}
    set nets [mag::nets $m]
    set t ""
    foreach name [lsort [dict keys $pins]] {
        set p [dict get $pins $name]
        set class [dict get $p class]; set use [dict get $p use]; set ly [dict get $p layer]
        if {![info exists DIR($class)] || ![info exists USE($use)]} { error "$file: port $name: class '$class' use '$use'" }
        switch -- $name {
            VPWR - VGND {
                if {$ly ne "metal1"} { error "$file: $name is on $ly, expected metal1" }
                set geo [rects_text met1 [mag::region [dict get $p rects]]]
                lappend pwrpins {*}[dict get $p rects]
                set extra "    SHAPE ABUTMENT ;\n"
            }
            VPB - VNB {
                set well [expr {$name eq "VPB" ? "nwell" : "pwell"}]
                if {$ly ne $well} { error "$file: $name is labelled on $ly, expected $well" }
                set geo [rects_text $well [mag::region [mag::layer_rects $m $well]]]
                set extra ""
            }
            default {
                if {$ly ne "locali"} { error "$file: signal pin $name is on $ly, expected locali (li1)" }
                if {$use ne "signal"} { error "$file: pin $name: use $use, expected signal" }
                set geo [rects_text li1 [lsort -command mag::cmp_rect [lsort -unique [dict get $p rects]]]]
                lappend sigpins {*}[dict get $p rects]
                set m1 {}
                foreach r [dict get $p rects] { lappend m1 {*}[mag::net_rects $nets li1 $r met1] }
                if {[llength $m1]} {
                    append geo [rects_text met1 [mag::region $m1]]
                    lappend sigm1 {*}$m1
                }
                set extra [antenna_text $file $name $class [mag::antenna $nets [dict get $p rects]]]
            }
        }
        append t "  PIN $name\n    DIRECTION $DIR($class) ;\n    USE $USE($use) ;\n$extra"
        append t "    PORT\n$geo    END\n  END $name\n"
    }
    set obs ""
    foreach {layer cut} [list li1 $sigpins met1 [concat $pwrpins $sigm1] viali {} met2 {}] {
        set r [mag::region [mag::layer_rects $m $layer] $cut]
        if {[llength $r]} { append obs [rects_text [expr {$layer eq "viali" ? "mcon" : $layer}] $r] }
    }
    if {$obs ne ""} { append t "  OBS\n$obs  END\n" }
    set head "MACRO $cell\n  CLASS CORE ;\n  FOREIGN $cell ;\n  ORIGIN 0.000 0.000 ;\n"
    append head "  SIZE [mag::um $w] BY [mag::um $h] ;\n  SYMMETRY X Y ;\n  SITE $SITE ;\n"
    return "$head${t}END $cell\n"
}

if {[llength $argv] < 2} { puts stderr "usage: tclsh lef.tcl OUT.lef CELL.mag ..."; exit 2 }
set out [lindex $argv 0]
set mags [lsort [lrange $argv 1 end]]
set text "# delab130 library LEF: written by views/lef.tcl from the cells' layouts (.mag). Do not edit.\n"
append text "VERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n\n"
append text "SITE $SITE\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [mag::um $SITE_W] BY [mag::um $SITE_H] ;\nEND $SITE\n\n"
foreach f $mags {
    if {[catch {macro $f} mt]} { puts stderr "lef.tcl: $mt"; exit 1 }
    append text "$mt\n"
}
append text "END LIBRARY\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $text; close $fh
puts "lef.tcl: [llength $mags] macros -> $out"
