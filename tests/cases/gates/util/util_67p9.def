# util_67p9: 67.92 % (72 site-rows of cells / 106 of core); written by make_defs.tcl
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN util_67p9 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 35420 16320 ) ;
ROW ROW_0 unithd 5520 5440 N DO 53 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 5520 8160 FS DO 53 BY 1 STEP 460 0 ;
ROW DROW_0 delab130_dh 5520 5440 N DO 53 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - u0 delab130__fa_1 + PLACED ( 5520 5440 ) N ;
    - u1 delab130__tgmux2_1 + PLACED ( 11500 5440 ) N ;
    - u2 sky130_fd_sc_hd__xor2_1 + PLACED ( 14720 5440 ) N ;
    - u3 sky130_fd_sc_hd__xor2_1 + PLACED ( 17940 5440 ) N ;
    - u4 sky130_fd_sc_hd__inv_1 + PLACED ( 21160 5440 ) N ;
    - u5 sky130_fd_sc_hd__xor2_1 + PLACED ( 14720 8160 ) FS ;
    - u6 sky130_fd_sc_hd__and2_1 + PLACED ( 17940 8160 ) FS ;
    - u7 sky130_fd_sc_hd__inv_1 + PLACED ( 20240 8160 ) FS ;
END COMPONENTS
END DESIGN
