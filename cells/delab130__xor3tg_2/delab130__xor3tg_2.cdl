* delab130__xor3tg_2: 3-input XOR, transmission-gate version with an output buffer, drive 2, 18 transistors.
* Written by hand from our reading of fig. 2.4 (b) of "Three-input XOR from pass and transmission gates"
* (the figure is missing from the text copy; see the header of ../delab130__xor3tg_2/xor3tg_buf.tcl), not from the
* layout. X = XNOR(A,B) (method-1 XNOR2), Yi = X ? C : !C = A ^ B ^ C, buffered: Y = Yi. W/L in um.
* The 12 core transistors are the first drawing's (method-1 first stage); the two-inverter buffer drives Y.
.SUBCKT delab130__xor3tg_2 A B C VGND VNB VPB VPWR Y
* stage 1: X = XNOR(A,B); series pull-up (strong 1 at AB=00), pass nmos (weak 1 at AB=11)
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP2 X B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMN1 X B A VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2 X A B VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* X inverter (restores X): Xn
XMP5 Xn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN5 Xn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C inverter: Cn
XMP6 Cn C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMN6 Cn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* TG1 passes C to Yi when X = 1
XMN3 Yi X C VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP4 Yi Xn C VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* TG2 passes Cn to Yi when X = 0
XMN4 Yi Xn Cn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP3 Yi X Cn VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* output buffer: mb = !Yi (I1), Y = !mb (I2, 2 fingers in parallel)
XMNI1 mb Yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPI1 mb Yi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNO1 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO2 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO2 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
