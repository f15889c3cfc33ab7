* delab130__ha_1: half adder, SUM = A ^ B, COUT = A & B, 14 transistors (static CMOS).
* Written by hand from the circuit (NAND2 + inverter for COUT, OAI21 + inverter for SUM), not from
* the layout. W/L in um.
.SUBCKT delab130__ha_1 A B VGND VNB VPB VPWR COUT SUM
* NAND2: nab = !(A & B); pull-down VGND -A- n1 -B- nab
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB nab B n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* COUT = !nab
XMNC COUT nab VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPC COUT nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* OAI21: X = !((A | B) & nab) = XNOR(A,B)
* pull-down X -nab- k -(A || B)- VGND; pull-up (VPWR -B- j -A- X) || (VPWR -nab- X)
XMNN X nab k VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNOA k A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNOB k B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPN X nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPOA X A j VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPOB j B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* SUM = !X
XMNS SUM X VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPS SUM X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
