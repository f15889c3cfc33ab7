* delab130__lod4_1: 4-bit leading-one detector, 36 transistors (static CMOS).
*   Y3 = D3, Y2 = !D3 & D2, Y1 = !D3 & !D2 & D1, Y0 = !D3 & !D2 & !D1 & D0, V = D3 | D2 | D1 | D0
* Written by hand from the circuit, not from the layout. W/L in um.
*   Z3 = !D3; Y3 = !Z3; Z2 = !(D3 | D2); Y2n = !(D2 & Z3); Y2 = !Y2n
*   Y1n = !(D1 & Z2); Y1 = !Y1n; Y0a = !(D0 & Z2); Y0 = !(Y0a | D1)
*   Z10 = !(D1 | D0); V = !(Z2 & Z10)
.SUBCKT delab130__lod4_1 D3 D2 D1 D0 VGND VNB VPB VPWR Y3 Y2 Y1 Y0 V
* Z3 = !D3
XMN3 Z3 D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP3 Z3 D3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y3 = !Z3
XMNY3 Y3 Z3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPY3 Y3 Z3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Z2 = !(D3 | D2): nmos in parallel, pmos VPWR -D2- mz -D3- Z2
XMNZ3 Z2 D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNZ2 Z2 D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPZ2 mz D2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPZ3 Z2 D3 mz VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y2n = !(D2 & Z3): nmos Y2n -D2- n2 -Z3- VGND, pmos in parallel
XMNA2 Y2n D2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB2 n2 Z3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA2 Y2n D2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB2 Y2n Z3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y2 = !Y2n
XMNY2 Y2 Y2n VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPY2 Y2 Y2n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y1n = !(D1 & Z2): nmos Y1n -Z2- n1 -D1- VGND, pmos in parallel
XMNA1 Y1n Z2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB1 n1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA1 Y1n Z2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB1 Y1n D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y1 = !Y1n
XMNY1 Y1 Y1n VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPY1 Y1 Y1n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y0a = !(D0 & Z2): nmos Y0a -Z2- n0 -D0- VGND, pmos in parallel
XMNA0 Y0a Z2 n0 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB0 n0 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA0 Y0a Z2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB0 Y0a D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Y0 = !(Y0a | D1): nmos in parallel, pmos VPWR -D1- m0 -Y0a- Y0
XMNO1 Y0 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNOA Y0 Y0a VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 m0 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPOA Y0 Y0a m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* Z10 = !(D1 | D0): nmos in parallel, pmos VPWR -D0- m10 -D1- Z10
XMNZ1 Z10 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNZ0 Z10 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPZ0 m10 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPZ1 Z10 D1 m10 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* V = !(Z2 & Z10): nmos V -Z10- nv -Z2- VGND, pmos in parallel
XMNV1 V Z10 nv VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNV2 nv Z2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPV1 V Z10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPV2 V Z2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
