// csa16: a 16-bit carry-skip adder with a register stage, the library's own design in
// OpenROAD-flow-scripts (orfs/designs/csa16/config.mk, tests/orfs/run). Four 4-bit ripple groups of
// full adders (sum a^b^c, carry the majority); each group's carry out skips the group when every bit
// propagates (p = a^b). Beside the sum, a word of three-input parities t = a ^ b ^ (a rotated) and a
// word chosen bit by bit between a and b: rich in full adders, XORs and muxes, the cells the library
// offers. Inputs and outputs are registered on clk.
module csa16 (input clk, input [15:0] a, input [15:0] b, input ci, input sel,
              output reg [15:0] s, output reg co, output reg [15:0] t, output reg [15:0] m);
  reg [15:0] ra, rb;
  reg rc, rs;
  wire [15:0] sum;
  wire [4:0] c;   // carry into each group, and out of the last
  assign c[0] = rc;
  genvar g, i;
  generate for (g = 0; g < 4; g = g + 1) begin : grp
    wire [4:0] r;          // the ripple carry inside the group
    wire [3:0] p;          // bit propagates
    assign r[0] = c[g];
    for (i = 0; i < 4; i = i + 1) begin : bt
      wire x = ra[4*g+i], y = rb[4*g+i];
      assign p[i] = x ^ y;
      assign sum[4*g+i] = p[i] ^ r[i];
      assign r[i+1] = (x & y) | (r[i] & (x | y));
    end
    // skip: when the whole group propagates, its carry out is its carry in
    assign c[g+1] = (&p) ? c[g] : r[4];
  end endgenerate
  always @(posedge clk) begin
    ra <= a; rb <= b; rc <= ci; rs <= sel;
    s <= sum; co <= c[4];
    t <= ra ^ rb ^ {ra[0], ra[15:1]};
    m <= rs ? ra : rb;
  end
endmodule
