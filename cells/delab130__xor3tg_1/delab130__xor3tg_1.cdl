* delab130__xor3tg_1: 3-input XOR, transmission-gate version, 14 transistors.
* Written by hand from our reading of fig. 2.4 (b) of "Three-input XOR from pass and transmission gates"
* (the figure is missing from the text copy; see the header of delab130__xor3tg_1.tcl), not from the
* layout, with a full-swing first stage: X = XNOR(A,B), Y = X ? C : !C = A ^ B ^ C. W/L in um.
.SUBCKT delab130__xor3tg_1 A B C VGND VNB VPB VPWR Y
* A inverter: An
XMNI An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* stage 1: X = XNOR(A,B); pass nmos (strong 0s) and pass pmos (strong 1s)
XMN1 X B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT X An B VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMPB X B An VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* X inverter: Xn
XMP5 Xn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN5 Xn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C inverter: Cn
XMP6 Cn C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN6 Cn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG1 passes C to Y when X = 1
XMN3 Y X C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Y Xn C VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* TG2 passes Cn to Y when X = 0
XMN4 Y Xn Cn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Y X Cn VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS
