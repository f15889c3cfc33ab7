* delab130__majm_4: mirror majority carry, drive 4, 18 transistors.
* Written by hand from the circuit, not from the layout. W/L in um.
*   COUTn = !(A.B + C.(A+B))  mirror stage: the pull-up has the pull-down's shape
*   COUT  = !COUTn            output inverter, four fingers
.SUBCKT delab130__majm_4 A B C COUT VGND VNB VPB VPWR
* pull-down: VGND -A- x1 -B- COUTn ;  VGND -(A | B)- x2 -C- COUTn
XMNA1 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB1 COUTn B x1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNA2 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB2 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNC COUTn C x2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* pull-up (mirror): VPWR -A- y1 -B- COUTn ;  VPWR -(A | B)- y2 -C- COUTn
XMPA1 y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB1 COUTn B y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPA2 y2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB2 y2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPC COUTn C y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* output inverter, four fingers in parallel
XMNO1 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO2 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO2 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNO3 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO4 COUT COUTn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO3 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO4 COUT COUTn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
