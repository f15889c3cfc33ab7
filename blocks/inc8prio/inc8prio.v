// inc8prio: an 8-bit incrementer and an 8-bit priority arbiter / encoder.
//   {co, s} = a + inc                 incrementer (inc: increment enable)
//   grant   = one-hot of the highest request (req[7] has the highest priority), ripple arbiter:
//             bit i grants when it requests and no higher bit does (hi[i]); hi[i-1] = req[i] | hi[i]
//   valid   = any request (the arbiter chain's last "higher requests" output)
//   enc     = index of the highest request (two 4-bit leading-one detectors and a select)
module inc8prio (
    input  [7:0] a,
    input        inc,
    input  [7:0] req,
    output [7:0] s,
    output       co,
    output [7:0] grant,
    output       valid,
    output [2:0] enc
);
    assign {co, s} = a + inc;

    // ripple arbiter, MSB first
    wire [8:0] hi;          // hi[i+1]: a bit above i requests
    assign hi[8] = 1'b0;
    genvar i;
    generate for (i = 7; i >= 0; i = i - 1) begin : arb
        assign grant[i] = req[i] & !hi[i+1];
        assign hi[i]    = req[i] | hi[i+1];
    end endgenerate
    assign valid = hi[0];

    // encoder: leading one of each nibble (one-hot), the upper nibble wins when it has any
    wire [3:0] yh, yl;
    wire       vh, vl;
    lod4 lh (.d(req[7:4]), .y(yh), .v(vh));
    lod4 ll (.d(req[3:0]), .y(yl), .v(vl));
    wire [1:0] eh = {yh[3] | yh[2], yh[3] | yh[1]};
    wire [1:0] el = {yl[3] | yl[2], yl[3] | yl[1]};
    assign enc = {vh, vh ? eh : el};
endmodule

// 4-bit leading-one detector: y one-hot at the most significant 1 of d, v when any
module lod4 (
    input  [3:0] d,
    output [3:0] y,
    output       v
);
    assign y[3] = d[3];
    assign y[2] = !d[3] & d[2];
    assign y[1] = !d[3] & !d[2] & d[1];
    assign y[0] = !d[3] & !d[2] & !d[1] & d[0];
    assign v    = d[3] | d[2] | d[1] | d[0];
endmodule
