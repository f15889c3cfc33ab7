* delab130__xnor2m2_2: 2-input XNOR, method 2, drive 2, 16 transistors (transmission gates + output buffer).
* Written by hand from our reading of fig. 2.3 (b) of "Three-input XOR from pass and transmission gates",
* not from the layout. W/L in um. The 10 core transistors are drive 1's (their output is Yi
* here); the two-inverter output buffer is new in drive 2: Y = Yi.
.SUBCKT delab130__xnor2m2_2 A B VGND VNB VPB VPWR Y
* inverters: An = A', Bn = B'
XMP5 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* series pull-up: Yi = 1 (strong) at AB = 00
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
XMP2 Yi B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
* TG1: passes A to Yi when B = 1 (nmos gate B, pmos gate Bn)
XMN1 Yi B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Yi Bn A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG2: passes B to Yi when A = 1 (nmos gate A, pmos gate An)
XMN2 Yi A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Yi An B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output buffer: mb = !Yi (I1), Y = !mb (I2, 2 fingers in parallel)
XMNI1 mb Yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPI1 mb Yi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMNO1 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO2 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMPO2 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
.ENDS
