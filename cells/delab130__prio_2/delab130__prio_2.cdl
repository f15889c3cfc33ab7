* delab130__prio_2: priority arbiter bit, drive 2, G = R & !HI, HO = R | HI, 18 transistors (static CMOS).
* Written by hand from the circuit, not from the layout. W/L in um.
*   HOn = !(R | HI)  NOR2;   HO = !HOn  inverter, two fingers
*   HIn = !HI        inverter
*   Gn  = !(R & HIn) NAND2;  G  = !Gn   inverter, two fingers
.SUBCKT delab130__prio_2 R HI VGND VNB VPB VPWR G HO
* NOR2: pull-down R || HI; pull-up VPWR -R- m -HI- HOn
XMNR HOn R VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNH HOn HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPR m R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPH HOn HI m VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* HO = !HOn, two fingers in parallel
XMNO1 HO HOn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNO2 HO HOn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPO1 HO HOn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPO2 HO HOn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* HIn = !HI
XMNI HIn HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI HIn HI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
* NAND2: pull-down Gn -R- x -HIn- VGND; pull-up R || HIn
XMNGR Gn R x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNGH x HIn VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPGR Gn R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
XMPGH Gn HIn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
* G = !Gn, two fingers in parallel
XMNG1 G Gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMNG2 G Gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMPG1 G Gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPG2 G Gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
