* delab130__xor3pg_1: 3-input XOR, pass-gate version, 8 transistors (the four pass nmos drawn as two
* parallel fingers each, W 2 x 0.61: 12 devices here; netgen merges the parallel fingers).
* Written by hand from our reading of fig. 2.4 (a) of "Three-input XOR from pass and transmission gates"
* (the figure is missing from the text copy; see the header of delab130__xor3pg_1.tcl), not from the
* layout. Two levels of the method-1 XNOR2: X = XNOR(A,B), Y = XNOR(X,C) = A ^ B ^ C. W/L in um.
.SUBCKT delab130__xor3pg_1 A B C VGND VNB VPB VPWR Y
* stage 1: X = XNOR(A,B); series pull-up (strong 1 at AB=00), pass nmos (weak 1 at AB=11)
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 X B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN1a X B A VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN1b X B A VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2a X A B VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2b X A B VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
* stage 2: Y = XNOR(X,C); C=1 passes X, X=1 passes C (C propagates)
XMP3 n2 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 Y C n2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN3a Y C X VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN3b Y C X VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN4a Y X C VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN4b Y X C VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
