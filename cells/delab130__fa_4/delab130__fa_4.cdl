* delab130__fa_4: mirror full adder, drive 4, 40 transistors.
* Written by hand from the circuit, not from the layout. W/L in um.
*   COUTn = !(A.B + CIN.(A+B))              carry mirror stage
*   SUMn  = !(A.B.CIN + COUTn.(A+B+CIN))    sum mirror stage
*   COUT = !COUTn, SUM = !SUMn              output inverters, four fingers each
.SUBCKT delab130__fa_4 A B CIN COUT SUM VGND VNB VPB VPWR
* ---- carry stage. pull-down: VGND -A- x1 -B- COUTn ;  VGND -(A | B)- x2 -CIN- COUTn
XMNA1 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB1 COUTn B x1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNA2 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB2 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNC COUTn CIN x2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* pull-up (mirror): VPWR -A- y1 -B- COUTn ;  VPWR -(A | B)- y2 -CIN- COUTn
XMPA1 y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB1 COUTn B y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPA2 y2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB2 y2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPC COUTn CIN y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* ---- sum stage. pull-down: VGND -A- s1 -B- s2 -CIN- SUMn ;  VGND -(A | B | CIN)- s3 -COUTn- SUMn
XMNSA1 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSB1 s2 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSC1 SUMn CIN s2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSA3 s3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSB3 s3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSC3 s3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNSN SUMn COUTn s3 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* pull-up (mirror): VPWR -A- t1 -B- t2 -CIN- SUMn ;  VPWR -(A | B | CIN)- t3 -COUTn- SUMn
XMPSA1 t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSB1 t2 B t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSC1 SUMn CIN t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSA3 t3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSB3 t3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSC3 t3 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPSN SUMn COUTn t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* ---- output inverters, four fingers each
XMNO1 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO2 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO2 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNO3 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO4 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO3 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO4 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNS1 SUM SUMn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNS2 SUM SUMn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPS1 SUM SUMn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPS2 SUM SUMn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNS3 SUM SUMn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNS4 SUM SUMn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPS3 SUM SUMn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPS4 SUM SUMn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
