# xnor2m2_2.tcl: the output buffer of delab130__xnor2m2_2 (xnor2m2_2_buffer), drawn in the lower row
# right of the method-2 core (../delab130__xnor2m2_1/xnor2m2.tcl, xnor2m2_draw 2, which keeps that
# part of the lower row free):
#   Yi (the core's Y node, upper row) -> I1 -> mb -> I2 (2 fingers) -> Y      Y = Yi
# One shared-diffusion chain per row at the standard-cell pitch, x of gates and strips:
#   nmos  VGND |mb| Y |mb| VGND |Yi| mb        I2a (2.36), I2b (2.78), I1 (3.20)
#   pmos  VPWR |mb| Y |mb| VPWR |Yi| mb        strips 2.15 2.57 2.99 3.41
# Yi comes down from the upper row on I1's gate column (x 3.20, under the VPWR rail): its contact
# sits in the upper row at y 3.92, its npc reaching the upper gate band's (npc.2), on the core's Y
# wire (met1 at y 3.85) carried right of the core's pmos. The two mb
# gates share a poly bar in the lower band with mb's contact between them (x 2.57); mb's li1 runs
# along the band from I1's drain. Y joins its nmos and pmos strips in met1 around the right of the
# mb contact (x 2.75); the Y pin is the pmos Y strip, widened to the track x 2.53.
# Sizing: I2 two fingers of 0.61 / 0.90 (the kit's xnor2_2 output is 2 x 0.65 / 1.00), I1 one of
# 0.61 / 0.90 (it drives I2's four gates); the pmos stop at 0.90 so that their gate ends stay 0.21
# under the core's An column step (poly.2) and that step under Bn's.
#
# Numbers in um.

proc xnor2m2_2_buffer {} {
    set wn 0.61; set wp 0.90
    set g1 2.36; set g2 2.78; set gi 3.20
    foreach {k y} {nfet wn pfethvt wp} {
        set w [set $y]
        set d($k,a) [delab::fet_sc $k lo $g1 $w]   ;# rail | mb | Y
        set d($k,b) [delab::fet_sc $k lo $g2 $w]   ;# Y | mb | rail
        set d($k,i) [delab::fet_sc $k lo $gi $w]   ;# rail | Yi | mb
    }
    # poly: the two mb gates on one bar with mb's contact between them; Yi's column up to its contact
    # in the upper row on the core's Y wire
    delab::gate_poly lo $g1
    delab::gate_poly lo $g2
    delab::poly_bar lo $g1 $g2
    delab::gate_pad lo 2.57
    delab::gate_column $gi 3.92
    delab::poly_pad $gi 3.92
    delab::via $gi 3.92
    delab::m1 [list 2.06 3.85 $gi 3.85 $gi 3.92]
    # rails: strips 2.15 and 2.99
    foreach k {nfet pfethvt} r {VGND VPWR} {
        delab::to_rail [delab::sd $d($k,a) 0] $r
        delab::to_rail [delab::sd $d($k,b) 1] $r
    }
    # mb: I1's drain strips (3.41) joined through the band, band li1 left to mb's contact
    delab::li 3.325 0.90 3.495 1.47
    delab::li 2.405 1.075 3.495 1.285
    # Y: nmos (2.57, via at 0.60) and pmos (via at 1.70, under the pin's tracks) strips in met1 right
    # of mb's contact (x 2.75)
    delab::via 2.57 0.60
    delab::via 2.57 1.70
    delab::m1 {2.57 0.60 2.75 0.60 2.75 1.70 2.57 1.70}
    delab::li 2.445 1.465 2.655 2.465
    delab::pin Y output 2.445 1.785 2.615 2.465
}
