// add8: an 8-bit adder with carry in and out, registered, the test design of the library's adder map in
// OpenROAD-flow-scripts (tests/orfs/run): its full adders must be the library's.
module add8 (input clk, input [7:0] a, input [7:0] b, input ci, output reg [7:0] s, output reg co);
  reg [7:0] ra, rb;
  reg rc;
  wire [8:0] sum = ra + rb + rc;
  always @(posedge clk) begin
    ra <= a; rb <= b; rc <= ci;
    {co, s} <= sum;
  end
endmodule
