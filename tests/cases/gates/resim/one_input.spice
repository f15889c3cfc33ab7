* tests/cases/gates/resim/one_input.spice: the block re-simulation gate's design (tests/gates/block_resim)
* as ngspice runs it: one_input.v with the wires of one_input.spef (the parasitics STA reads: each net
* 0.5 fF at the port, 20 ohm, 0.5 fF at the cell's pin) and B tied to VGND. The cell is its extracted
* netlist (build/cells/, the one its Liberty is characterized from), which the gate writes above this.
.subckt one_input a y VGND VPWR
Ca   a    VGND 0.5f
Ra   a    u1_A 20
Cu1a u1_A VGND 0.5f
Cu1y u1_Y VGND 0.5f
Ry   u1_Y y    20
Cy   y    VGND 0.5f
* delab130__xnor2s_1 A B Y VGND VPWR VPB VNB
Xu1 u1_A VGND u1_Y VGND VPWR VPWR VGND delab130__xnor2s_1
.ends one_input
