// cells.v: techmap rules onto our cells (run after alu_ripple.v, before fine-grained synthesis).
//   $fa (1 bit)              -> delab130__fa_1      (C = carry-in, X = carry-out, Y = sum)
//   delab_incbit             -> delab130__incbit_1  (S = A ^ CI, CO = A & CI)
//   $mux (each bit)          -> delab130__tgmux2_1  (Y = S ? A1 : A0)
//   $reduce_and (4 bits)     -> delab130__gp4_1     (group propagate)
// Any other width is left to the default maps (_TECHMAP_FAIL_).
(* techmap_celltype = "$fa" *)
module _delab_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    input  [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;
    genvar i;
    generate for (i = 0; i < WIDTH; i = i + 1) begin : b
        delab130__fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
    end endgenerate
endmodule

(* techmap_celltype = "delab_incbit" *)
module _delab_inc (A, CI, S, CO);
    input A, CI;
    output S, CO;
    delab130__incbit_1 inc (.A(A), .CI(CI), .S(S), .CO(CO));
endmodule

(* techmap_celltype = "$mux" *)
module _delab_mux (A, B, S, Y);
    parameter WIDTH = 1;
    input  [WIDTH-1:0] A, B;
    input  S;
    output [WIDTH-1:0] Y;
    genvar i;
    generate for (i = 0; i < WIDTH; i = i + 1) begin : b
        delab130__tgmux2_1 mux (.S(S), .A0(A[i]), .A1(B[i]), .Y(Y[i]));
    end endgenerate
endmodule

(* techmap_celltype = "$reduce_and" *)
module _delab_and4 (A, Y);
    parameter A_SIGNED = 0;
    parameter A_WIDTH = 1;
    parameter Y_WIDTH = 1;
    input  [A_WIDTH-1:0] A;
    output [Y_WIDTH-1:0] Y;
    wire _TECHMAP_FAIL_ = A_WIDTH != 4 || Y_WIDTH != 1;
    generate if (A_WIDTH == 4 && Y_WIDTH == 1) begin : g
        delab130__gp4_1 gp (.P0(A[0]), .P1(A[1]), .P2(A[2]), .P3(A[3]), .P(Y));
    end endgenerate
endmodule
