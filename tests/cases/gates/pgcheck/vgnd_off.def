# vgnd_off: written by make_defs.tcl (see there)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vgnd_off ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 15640 16320 ) ;
ROW DROW_0 delab130_dh 5520 5440 N DO 10 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - u1 delab130__tgmux2_1 + PLACED ( 5520 5440 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VGND ( u1 VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 5520 4955 ) ( 10120 4955 )
        NEW met1 480 + SHAPE FOLLOWPIN ( 5520 10880 ) ( 10120 10880 ) ;
    - VPWR ( u1 VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 5520 8160 ) ( 10120 8160 ) ;
END SPECIALNETS
END DESIGN
