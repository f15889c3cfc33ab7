// csa8: 8-bit carry-skip adder, two 4-bit ripple groups.
// Each group adds with +; its carry-out is skipped past the group when every bit propagates
// (P = &(a ^ b)): then the group's carry-out equals its carry-in. Synthesis (blocks/flow/synth.tcl)
// maps the ripple bits onto delab130__fa_1, the skip mux onto delab130__tgmux2_1 and the 4-input
// group propagate onto delab130__gp4_1.
module csa8_group (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    wire       cr;          // ripple carry-out
    wire [3:0] p = a ^ b;   // bit propagates
    assign {cr, s} = a + b + ci;
    wire       gp = &p;     // group propagate
    assign co = gp ? ci : cr;
endmodule

module csa8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);
    wire c4;
    csa8_group g0 (.a(a[3:0]), .b(b[3:0]), .ci(ci), .s(s[3:0]), .co(c4));
    csa8_group g1 (.a(a[7:4]), .b(b[7:4]), .ci(c4), .s(s[7:4]), .co(co));
endmodule
