* delab130__mcc4_1: 4-bit Manchester carry chain, precharged (dynamic), drive 1, 28 transistors.
* Written by hand from the circuit, not from the layout. W/L in um.
*   CLK = 0: precharge. MPR0..MPR4 pull the inverted carries X0..X4 to VPWR; the foot MNF is off.
*   CLK = 1: evaluate. MNF joins the foot node F to VGND; X0 falls when CIN = 1, X(i+1) falls when
*            Gi = 1 or when Pi = 1 and Xi falls. Ci = !Xi (static output inverters), so in evaluate
*            C(i+1) = Gi | Pi & Ci with C0 = CIN, and in precharge every Ci = 0.
*   MPK1..MPK4: weak feedback keepers, gate = the node's own output Ci, hold a high Xi.
.SUBCKT delab130__mcc4_1 CLK CIN P0 P1 P2 P3 G0 G1 G2 G3 C1 C2 C3 C4 VGND VNB VPB VPWR
* foot
XMNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* carry in and generates: pull a node to the foot
XMNCI X0 CIN F VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNG0 X1 G0 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG1 X2 G1 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG2 X3 G2 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG3 X4 G3 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* propagate pass transistors
XMNP0 X1 P0 X0 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNP1 X2 P1 X1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNP2 X3 P2 X2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNP3 X4 P3 X3 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* precharge
XMPR0 X0 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR1 X1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR2 X2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR3 X3 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR4 X4 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* keepers (weak: long channel)
XMPK1 X1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XMPK2 X2 C2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XMPK3 X3 C3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XMPK4 X4 C4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
* output inverters
XMNO1 C1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO2 C2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO3 C3 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO4 C4 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO1 C1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPO2 C2 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPO3 C3 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPO4 C4 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
