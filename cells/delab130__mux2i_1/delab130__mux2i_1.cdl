* delab130__mux2i_1: inverting 2:1 mux, Y = !(S ? A1 : A0), 8 transistors: a select inverter, two
* transmission gates onto an internal node m, an output inverter. Written by hand from the circuit, not
* from the layout. W/L in um.
.SUBCKT delab130__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter: Sn = !S
XMNS Sn S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS Sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* TG0: A0 -> m when S = 0
XMN0 m Sn A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG1: A1 -> m when S = 1
XMN1 m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m Sn A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter: Y = !m
XMNO Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPO Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
