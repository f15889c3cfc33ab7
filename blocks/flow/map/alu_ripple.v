// alu_ripple.v: techmap rules for Yosys' coarse $alu (an adder a + b + ci; no subtraction).
//   - unsigned $alu with CI constant 0 and one operand zero above bit 0: an incrementer
//     x + y[0], a ripple of delab_incbit half-adder bits (carry-in y[0])
//   - any other $alu with BI = 0: a ripple of one-bit $fa full adders (carry-in CI)
// Bits above both operands' widths (unsigned) take the carry, without a cell.
// X (a ^ b) is kept as a plain XOR (removed when unused). Subtraction (BI = 1) is left to the
// default maps. The one-bit cells are mapped onto our cells by cells.v.
(* techmap_celltype = "$alu" *)
module _delab_alu (A, B, CI, BI, X, Y, CO);
    parameter A_SIGNED = 0;
    parameter B_SIGNED = 0;
    parameter A_WIDTH = 1;
    parameter B_WIDTH = 1;
    parameter Y_WIDTH = 1;
    parameter _TECHMAP_CONSTMSK_CI_ = 0;
    parameter _TECHMAP_CONSTVAL_CI_ = 0;
    parameter _TECHMAP_CONSTMSK_BI_ = 0;
    parameter _TECHMAP_CONSTVAL_BI_ = 0;
    parameter _TECHMAP_CONSTMSK_A_ = 0;
    parameter _TECHMAP_CONSTVAL_A_ = 0;
    parameter _TECHMAP_CONSTMSK_B_ = 0;
    parameter _TECHMAP_CONSTVAL_B_ = 0;

    input  [A_WIDTH-1:0] A;
    input  [B_WIDTH-1:0] B;
    input  CI, BI;
    output [Y_WIDTH-1:0] X, Y, CO;

    // only additions (BI constant 0)
    wire _TECHMAP_FAIL_ = !(_TECHMAP_CONSTMSK_BI_ == 1 && _TECHMAP_CONSTVAL_BI_ == 0);

    wire [Y_WIDTH-1:0] AA, BB;
    generate
        if (A_SIGNED && B_SIGNED) begin
            assign AA = $signed(A); assign BB = $signed(B);
        end else begin
            assign AA = A; assign BB = B;
        end
    endgenerate
    assign X = AA ^ BB;

    // incrementer: CI constant 0 and one operand zero above its bit 0 (a 1-bit operand, or
    // constant-zero upper bits): the other operand plus that bit
    localparam CI0 = _TECHMAP_CONSTMSK_CI_ == 1 && _TECHMAP_CONSTVAL_CI_ == 0;
    localparam B_HI_ZERO = B_WIDTH == 1 ||
        (!B_SIGNED && (_TECHMAP_CONSTMSK_B_ | 1) == {B_WIDTH{1'b1}} && (_TECHMAP_CONSTVAL_B_ >> 1) === 0);
    localparam A_HI_ZERO = A_WIDTH == 1 ||
        (!A_SIGNED && (_TECHMAP_CONSTMSK_A_ | 1) == {A_WIDTH{1'b1}} && (_TECHMAP_CONSTVAL_A_ >> 1) === 0);
    localparam UNS = !A_SIGNED && !B_SIGNED;
    localparam INC_B = CI0 && UNS && B_HI_ZERO;               // A + B[0]
    localparam INC_A = CI0 && UNS && A_HI_ZERO && !INC_B;     // B + A[0]
    localparam INC = INC_A || INC_B;
    localparam W_INC = INC_A ? B_WIDTH : A_WIDTH;             // width of the wide operand
    wire [Y_WIDTH-1:0] WIDE = INC_A ? BB : AA;
    wire BIT0 = INC_A ? A[0] : B[0];

    wire [Y_WIDTH:0] c;
    genvar i;
    generate
        if (INC) begin : inc
            assign c[0] = BIT0;
            for (i = 0; i < Y_WIDTH; i = i + 1) begin : b
                if (i >= W_INC) begin : carry
                    assign Y[i] = c[i];
                    assign c[i+1] = 1'b0;
                end else begin : ha
                \delab_incbit b (.A(WIDE[i]), .CI(c[i]), .S(Y[i]), .CO(c[i+1]));
                end
            end
        end else begin : add
            assign c[0] = CI;
            for (i = 0; i < Y_WIDTH; i = i + 1) begin : b
                if (i >= A_WIDTH && i >= B_WIDTH && !(A_SIGNED && B_SIGNED)) begin : carry
                    // both operands zero-extended here: the sum bit is the carry, no adder
                    assign Y[i] = c[i];
                    assign c[i+1] = 1'b0;
                end else begin : fa
                    \$fa #(.WIDTH(1)) b (.A(AA[i]), .B(BB[i]), .C(c[i]), .X(c[i+1]), .Y(Y[i]));
                end
            end
        end
    endgenerate
    assign CO = c[Y_WIDTH:1];
endmodule
