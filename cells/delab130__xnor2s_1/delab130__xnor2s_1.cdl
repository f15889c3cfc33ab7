* delab130__xnor2s_1: 2-input XNOR, static CMOS, 12 transistors.
* Written by hand from fig. 2.2 (b) of "Three-input XOR from pass and transmission gates", not from the layout.
* W/L in um. Series order as drawn: A next to VGND, B next to VGND; m = pull-up middle node.
.SUBCKT delab130__xnor2s_1 A B VGND VNB VPB VPWR Y
* inverters
XMNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* pull-down: (A series Bn) parallel (An series B)
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNBN Y Bn n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAN Y An n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up: (A parallel Bn) series (An parallel B)
XMPA m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPBN m Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPAN Y An m VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB Y B m VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
