# outbuf.tcl: a two-inverter output buffer in the lower row, fed from a poly contact in the upper
# gate band (outbuf_draw). Used for the drive >= 2 versions of cells whose output is a
# transmission-gate node in the upper row: delab130__xor3tg_2/_4 (xor3tg_buf.tcl).
#
#   in -> I1 -> mb -> I2 (nf fingers) -> Y        Y = in, non-inverting
#
# Why two inverters: the cells' internal node already has the cell's polarity (XOR3, XNOR2), and a
# transmission-gate node has no drive of its own; the buffer gives the output a driver of known
# strength from VPWR and VGND and isolates the TG node from the load. One inverter would need the
# opposite polarity inside, a different circuit.
#
# Layout (lower row, left to right; g1 = the input column):
#   strips    mb | G | Y | G (| Y | G)         gates  g1 | g2 g2' (g2'' g2''')
#   The input's poly contact is in the UPPER band on the column g1; the column runs down from it
#   through the upper pmos row and under the VPWR rail to I1's gate (poly carries only gate charge).
#   The host cell brings its node to that contact (li1 in the band, or met1 to a via beside it) and
#   keeps its own upper-row devices 0.075 off the column (poly.4 to diffusion, 0.21 to poly).
#   mb: I1's output strip (g1 - 0.22) does not cross the lower band (the host's li1 there is usually
#   too close on the left): its nmos and pmos contacts are joined in met1 (x = g1 - 0.22), which runs
#   on along the band to a via beside I2's contact (0.17 left of the contact, never on its licon).
#   I2's fingers share one poly bar in the band, contact on the first finger.
#   Y: every output strip has a via on its nmos and its pmos contact joined in met1 over the band
#   (the contact's li1 is in the way of li1); two strips (nf = 4) are joined on the nmos track.
#   The Y pin is the first output strip's pmos contact above its via, widened to the nearest li1
#   site track (x = 0.23 + 0.46 k); the caller places g1 so that the track is within 0.10 of the
#   strip (the widening must stay 0.17 from the next G strip).
# Sizing: both inverters nmos wn / pmos wp per finger (the full slots: I1's G strip is shared with
# I2, and one strip has one width); I2 has nf fingers in parallel.
#
# Numbers in um, lower-row y.

namespace eval outbuf {
    variable yn 0.62       ;# nmos via track
    variable yp 1.55       ;# pmos via track (pin above it)
    variable yb 1.18       ;# via beside a gate contact
}

# Draw the buffer: input column g1 (contact in the upper band at x = g1), nf fingers of I2 (even),
# widths wn / wp a finger. Returns a dict: pad (the input contact's li1 rectangle), y (the Y strips).
proc outbuf_draw {g1 nf wn wp} {
    if {$nf % 2} { error "outbuf: nf must be even, got $nf" }
    set yn $outbuf::yn; set yp $outbuf::yp; set yb $outbuf::yb
    set w [delab::width]
    # --- devices: I1 at g1, I2's fingers at g1 + 0.44 k
    set n1 [delab::fet nfet    lo $g1 $wn]
    set p1 [delab::fet pfethvt lo $g1 $wp]
    set cols [list $g1]
    set N {}; set P {}
    for {set k 1} {$k <= $nf} {incr k} {
        set x [expr {$g1 + 0.44 * $k}]
        lappend N [delab::fet nfet    lo $x $wn]
        lappend P [delab::fet pfethvt lo $x $wp]
        lappend cols $x
    }
    set g2 [lindex $cols 1]; set gl [lindex $cols end]
    set xend [expr {$gl + 0.365}]
    if {$xend > $w - 0.135} { error "outbuf: diffusion ends at $xend, past the cell ($w)" }
    foreach x $cols { delab::gate_poly lo $x }

    # --- input: contact in the upper band on g1, the column down to I1's pmos
    set pad [delab::gate_pad hi $g1]
    delab::rect poly [expr {$g1 - 0.075}] [dict get $p1 y1] [expr {$g1 + 0.075}] [delab::my hi $delab::BAND]

    # --- rails: I1's right strip (shared with I2) and I2's G strips
    set gs [list [delab::sd $n1 1] [delab::sd $p1 1]]
    set ys {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$k % 2} {
            lappend gs [delab::sd [lindex $N $k] 1] [delab::sd [lindex $P $k] 1]
        } else {
            lappend ys [lindex [delab::sd [lindex $N $k] 1] 0]
        }
    }
    foreach {sn sp} $gs { delab::to_rail $sn VGND; delab::to_rail $sp VPWR }

    # --- I2's gate: poly bar over its fingers in the band, contact on the first finger
    delab::poly_bar lo $g2 $gl
    delab::gate_pad lo $g2
    # --- mb: I1's output strip, nmos and pmos contacts in met1, along the band to a via 0.17 left
    # of I2's contact (on the contact's li1, beside the licon)
    set xm [expr {$g1 - 0.22}]
    set xv [expr {$g2 - 0.17}]
    delab::via $xm $yn
    delab::via $xm $yp
    delab::via $xv $yb v
    delab::m1 [list $xm $yn $xm $yp]
    delab::m1 [list $xm $yb $xv $yb]
    # --- Y: each output strip's nmos and pmos contacts in met1; two strips joined on the nmos track
    foreach x $ys {
        delab::via $x $yn v
        delab::via $x $yp v
        delab::m1 [list $x $yn $x $yp]
    }
    if {[llength $ys] > 1} { delab::m1 [list [lindex $ys 0] $yn [lindex $ys end] $yn] }
    # --- Y pin: the first output strip's pmos contact above its via, widened to the nearest track
    set x [lindex $ys 0]
    set t [expr {0.23 + 0.46 * round(($x - 0.23) / 0.46)}]
    if {abs($t - $x) > 0.10 + 1e-9} { error "outbuf: Y strip x=$x is [expr {abs($t-$x)}] from the track $t (max 0.10)" }
    delab::pin Y output [expr {min($x, $t) - 0.085}] 1.72 [expr {max($x, $t) + 0.085}] 2.445
    return [dict create pad $pad y $ys]
}
