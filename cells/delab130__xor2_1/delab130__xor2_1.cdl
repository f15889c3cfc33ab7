* delab130__xor2_1: 2-input XOR, the method-2 circuit with its output sense inverted, 10 transistors
* (transmission gates, full swing). Written by hand from our reading of fig. 2.3 (b) of "Three-input XOR
* from pass and transmission gates" (each device's role turned over), not from the layout. W/L in um.
.SUBCKT delab130__xor2_1 A B VGND VNB VPB VPWR Y
* inverters: An = A', Bn = B'
XMP3 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMN5 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMN6 Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* series pull-down: Y = 0 (strong) at AB = 11
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG1: passes A to Y when B = 0 (pmos gate B, nmos gate Bn)
XMP1 Y B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 Y Bn A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG2: passes B to Y when A = 0 (pmos gate A, nmos gate An)
XMP2 Y A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 Y An B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
