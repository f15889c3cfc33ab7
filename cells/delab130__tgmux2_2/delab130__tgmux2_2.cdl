* delab130__tgmux2_2: carry-skip 2:1 transmission-gate mux, Y = S ? A1 : A0, drive 2, 11 transistors.
* Written by hand from the circuit (select inverter, two TGs, two-inverter output buffer), not from
* the layout. W/L in um.
.SUBCKT delab130__tgmux2_2 A0 A1 S VGND VNB VPB VPWR Y
* select inverter: Sn = !S
XMNS Sn S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS Sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* TG0: A0 -> m when S = 0
XMN0 m Sn A0 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP0 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* TG1: A1 -> m when S = 1
XMN1 m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP1 m Sn A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* output buffer: mb = !m, Y = !mb (the second inverter two fingers in parallel)
XMNB1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPB1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMNB2 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNB3 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPB2 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB3 Y mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
