* delab130__xor3s_1: 3-input XOR, static two-level baseline, 24 transistors.
* Written by hand from fig. 2.2 (b), (c) of "Three-input XOR from pass and transmission gates", not from the
* layout: Y = XNOR2(X, C), X = XNOR2(A, B). W/L in um. Series order as drawn (each stage: its first
* input next to VGND in one branch, its second input next to VGND in the other).
.SUBCKT delab130__xor3s_1 A B C VGND VNB VPB VPWR Y
* ---- stage 1 (lower row): X = XNOR(A,B)
XMNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNBN X Bn n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNAN X An n2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPBN m1 Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPAN X An m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB X B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* ---- stage 2 (upper row): Y = XNOR(X,C)
XMNIX Xn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPIX Xn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNIC Cn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPIC Cn C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNX n3 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNCN Y Cn n3 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNXN Y Xn n4 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNC n4 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPX m2 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPCN m2 Cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPXN Y Xn m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPC Y C m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
