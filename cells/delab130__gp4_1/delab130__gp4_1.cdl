* delab130__gp4_1: 4-input group propagate P = P0 & P1 & P2 & P3, 12 transistors.
* Written by hand from the circuit (two NAND2 and a NOR2), not from the layout. W/L in um.
* Series order as drawn: P0 / P2 next to VGND.
.SUBCKT delab130__gp4_1 P0 P1 P2 P3 VGND VNB VPB VPWR P
* NAND2a: n01 = !(P0 & P1)
XMNA0 xa P0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNA1 n01 P1 xa VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA0 n01 P0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPA1 n01 P1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* NAND2b: n23 = !(P2 & P3)
XMNB2 xb P2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB3 n23 P3 xb VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPB2 n23 P2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPB3 n23 P3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* NOR2: P = !(n01 | n23); pull-up VPWR -n01- m -n23- P
XMN01 P n01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 P n23 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP01 m n01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP23 P n23 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
