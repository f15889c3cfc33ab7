# devices.tcl: transistors from the kit's own generator (magic::gencell), placed in a half-row.
#
# A device is made with no gate contact and no metal (topc/botc 0, via* 0): the template puts every
# gate contact in the npc band between nmos and pmos, and the cell script does the wiring.
# nmos sit against the band from below (lower half), pmos from above; the upper half is mirrored.

namespace eval delab {
    variable gen
    array set gen {
        nfet    sky130_fd_pr__nfet_01v8
        pfet    sky130_fd_pr__pfet_01v8
        pfethvt sky130_fd_pr__pfet_01v8_hvt
    }
    variable sctype
    array set sctype { nfet scnfet pfet scpfet pfethvt scpfethvt }
}

# Place a transistor.
#   kind  nfet | pfet | pfethvt
#   half  lo (lower row) | hi (upper row, mirrored)
#   x     x of the first gate centre (um)
#   w, l  width and length of one finger (um); nf fingers side by side, sharing diffusion
# Returns a dict: kind half x w l nf, gates {x ...}, sd {{x y0 y1} ...} (li1 strips, left to right),
# y0/y1 (diffusion extent).
proc delab::fet {kind half x w {l 0.15} {nf 1}} {
    variable gen; variable devs
    variable N_TOP; variable P_BOT; variable N_MAXW; variable P_MAXW
    if {![info exists gen($kind)]} { error "unknown device kind '$kind' (nfet, pfet, pfethvt)" }
    if {$half ni {lo hi}} { error "half must be lo or hi, got '$half'" }
    if {$kind eq "nfet"} {
        if {$w > $N_MAXW + 1e-9} { error "nfet w=$w exceeds the nmos slot ($N_MAXW um)" }
        set yc [expr {$N_TOP - $w/2.0}]
    } else {
        if {$w > $P_MAXW + 1e-9} { error "$kind w=$w exceeds the pmos slot ($P_MAXW um)" }
        set yc [expr {$P_BOT + $w/2.0}]
    }
    set yc [my $half $yc]
    set name [magic::gencell_makecell sky130::$gen($kind) \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 full_metal 0 \
        viasrc 0 viadrn 0 viagate 0]
    # contact pitch of the generator: gate, 0.055 licon-to-gate space (licon.11) each side, 0.17 licon
    set pitch [expr {$l + 0.29}]
    # the generator centres the device on its origin
    set x0 [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set ox [expr {$x + ($nf - 1) * $pitch / 2.0}]
    getcell $name child 0 0 parent [u $ox] [u $yc]
    set gates {}
    set sd {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + $i*$pitch}] }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [list [expr {$x - $pitch/2.0 + $i*$pitch}] \
                        [expr {$yc - $w/2.0 - 0.02}] [expr {$yc + $w/2.0 + 0.02}]]
    }
    set d [dict create kind $kind half $half x $x w $w l $l nf $nf gates $gates sd $sd \
               y0 [expr {$yc - $w/2.0}] y1 [expr {$yc + $w/2.0}]]
    lappend devs $d
    return $d
}

# li1 strip of source/drain terminal i (0 = leftmost) of device d: {x y0 y1}
proc delab::sd {d i} { return [lindex [dict get $d sd] $i] }

# Gate poly of column x in a half: joins every device of this half with a gate at x and runs on
# into the npc band (to y 1.085 .. 1.235 around the contact centre line).
proc delab::gate_poly {half x} {
    variable devs; variable BAND
    set yb [my $half $BAND]
    set lo [expr {$yb - 0.075}]; set hi [expr {$yb + 0.075}]; set l ""
    foreach d $devs {
        if {[dict get $d half] ne $half} continue
        foreach g [dict get $d gates] {
            if {abs($g - $x) > 1e-6} continue
            set l [dict get $d l]
            # the diffusion edge that faces the band
            set y [expr {([dict get $d kind] eq "nfet") == ($half eq "lo") ? [dict get $d y1] : [dict get $d y0]}]
            if {$y < $lo} { set lo $y }
            if {$y > $hi} { set hi $y }
        }
    }
    if {$l eq ""} { error "no device has a gate at x=$x in half $half" }
    rect poly [expr {$x - $l/2}] $lo [expr {$x + $l/2}] $hi
}

# Poly contact centred at x in the npc band of a half. Returns its li1 pad {x0 y0 x1 y1}.
proc delab::gate_pad {half x} {
    variable BAND
    set yb [my $half $BAND]
    # licon 0.17 (licon.1); poly encloses it by 0.05 and by 0.08 on two sides (licon.8, licon.8a)
    rect poly [expr {$x - 0.135}] [expr {$yb - 0.165}] [expr {$x + 0.135}] [expr {$yb + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$yb + 0.085}]
    # li1 0.08 past the licon on two sides (li.5); 0.21 tall so the routing track y = 1.19 fits on it
    set pad [list [expr {$x - 0.165}] [my $half 1.075] [expr {$x + 0.165}] [my $half 1.285]]
    rect locali {*}$pad
    return $pad
}

# Poly bar in the npc band from x0 to x1 (0.15 wide, under the contact centre line).
proc delab::poly_bar {half x0 x1} {
    variable BAND
    set yb [my $half $BAND]
    rect poly $x0 [expr {$yb - 0.075}] $x1 [expr {$yb + 0.075}]
}

# Gate column plus its contact at x + dx (|dx| <= 0.06 keeps the pad over the gate poly).
proc delab::gate {half x {dx 0.0}} {
    gate_poly $half $x
    return [gate_pad $half [expr {$x + $dx}]]
}
