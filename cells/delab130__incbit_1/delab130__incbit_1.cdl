* delab130__incbit_1: incrementer bit, S = A ^ CI, CO = A & CI, 14 transistors (static CMOS).
* Written by hand from the circuit (NAND2 + inverter for CO, OAI21 + inverter for S), not from
* the layout. W/L in um. Internal nets: nac = !(A & CI), X = XNOR(A,CI), n1, k, j.
.SUBCKT delab130__incbit_1 A CI VGND VNB VPB VPWR CO S
* NAND2: nac = !(A & CI); pull-down VGND -A- n1 -CI- nac (CI, the late input, next to nac)
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNC nac CI n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPA nac A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPC nac CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* CO = !nac
XMNCO CO nac VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPCO CO nac VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* OAI21: X = !((A | CI) & nac)
* pull-down X -nac- k -(A || CI)- VGND; pull-up (VPWR -CI- j -A- X) || (VPWR -nac- X)
XMNN X nac k VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNOA k A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNOC k CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPN X nac VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPOA X A j VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPOC j CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* S = !X
XMNS S X VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPS S X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
