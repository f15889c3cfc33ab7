* delab130__xnor2m1_1: 2-input XNOR, method 1, 4 transistors.
* Written by hand from fig. 2.3 (a) and table II of "Three-input XOR from pass and transmission gates",
* not from the layout. W/L in um.
.SUBCKT delab130__xnor2m1_1 A B VGND VNB VPB VPWR Y
* series pull-up: Y = 1 (strong) only at AB = 00
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP2 Y B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* pass nmos: B=1 passes A, A=1 passes B (a weak high at AB = 11)
XMN1 Y B A VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2 Y A B VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
