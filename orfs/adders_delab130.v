// orfs/adders_delab130.v: Yosys techmap of a full adder ($fa, from ORFS's adder extraction) onto the
// library's adders (ADDER_MAP_FILE, orfs/delab130.mk): delab130__fa_1, or delab130__ha_1 where one
// input is a constant 0 (X: the carry, Y: the sum).
(* techmap_celltype = "$fa" *)
module _delab130_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *) input [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;
  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    if (_TECHMAP_CONSTVAL_C_[i] === 1'b0)
      delab130__ha_1 ha (.A(A[i]), .B(B[i]), .COUT(X[i]), .SUM(Y[i]));
    else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0)
      delab130__ha_1 ha (.A(A[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
    else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0)
      delab130__ha_1 ha (.A(B[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
    else
      delab130__fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
  end endgenerate
endmodule
