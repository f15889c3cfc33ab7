* delab130__xnor2m2_1: 2-input XNOR, method 2, 10 transistors (transmission gates, full swing).
* Written by hand from our reading of fig. 2.3 (b) of "Three-input XOR from pass and transmission gates",
* not from the layout. W/L in um.
.SUBCKT delab130__xnor2m2_1 A B VGND VNB VPB VPWR Y
* inverters: An = A', Bn = B'
XMP5 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* series pull-up: Y = 1 (strong) at AB = 00
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
XMP2 Y B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
* TG1: passes A to Y when B = 1 (nmos gate B, pmos gate Bn)
XMN1 Y B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Y Bn A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG2: passes B to Y when A = 1 (nmos gate A, pmos gate An)
XMN2 Y A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Y An B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
