// delab130 Verilog models: written by views/verilog.tcl from cells/<cell>/<cell>.meta (ports,
// function) and delab130__tt_025C_1v80.lib (delays). Do not edit.
// Path delays: cell_rise / cell_fall at the input transition index nearest 0.05 ns and the
// output load index nearest 0.005 pF (5 fF); the largest where an arc has several timing groups.
// Supply ports under `ifdef USE_POWER_PINS; outputs are X unless VPWR = 1 and VGND = 0.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module delab130__fa_1 (
    COUT,
    SUM,
    A,
    B,
    CIN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (CIN & (A | B))) : 1'bx;
    assign SUM = pwrgood ? (A ^ B ^ CIN) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0034 pF
    specify
        (A => COUT) = (0.180, 0.318);
        (B => COUT) = (0.180, 0.310);
        (CIN => COUT) = (0.172, 0.285);
        (A => SUM) = (0.475, 0.431);
        (B => SUM) = (0.464, 0.409);
        (CIN => SUM) = (0.444, 0.406);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__fa_2 (
    COUT,
    SUM,
    A,
    B,
    CIN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (CIN & (A | B))) : 1'bx;
    assign SUM = pwrgood ? (A ^ B ^ CIN) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0039 pF
    specify
        (A => COUT) = (0.177, 0.314);
        (B => COUT) = (0.176, 0.305);
        (CIN => COUT) = (0.168, 0.282);
        (A => SUM) = (0.479, 0.429);
        (B => SUM) = (0.466, 0.407);
        (CIN => SUM) = (0.448, 0.401);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__fa_4 (
    COUT,
    SUM,
    A,
    B,
    CIN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (CIN & (A | B))) : 1'bx;
    assign SUM = pwrgood ? (A ^ B ^ CIN) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0048/0.0049 pF
    specify
        (A => COUT) = (0.194, 0.364);
        (B => COUT) = (0.193, 0.355);
        (CIN => COUT) = (0.186, 0.333);
        (A => SUM) = (0.588, 0.501);
        (B => SUM) = (0.574, 0.479);
        (CIN => SUM) = (0.557, 0.472);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__gp4_1 (
    P,
    P0,
    P1,
    P2,
    P3
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output P;
    input  P0;
    input  P1;
    input  P2;
    input  P3;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign P = pwrgood ? (P0 & P1 & P2 & P3) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0056 pF
    specify
        (P0 => P) = (0.215, 0.180);
        (P1 => P) = (0.211, 0.164);
        (P2 => P) = (0.191, 0.174);
        (P3 => P) = (0.189, 0.158);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__ha_1 (
    SUM,
    COUT,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output SUM;
    output COUT;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign SUM = pwrgood ? (A ^ B) : 1'bx;
    assign COUT = pwrgood ? (A & B) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0031 pF
    specify
        (A => SUM) = (0.229, 0.197);
        (B => SUM) = (0.208, 0.217);
        (A => COUT) = (0.141, 0.142);
        (B => COUT) = (0.134, 0.131);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__incbit_1 (
    S,
    CO,
    A,
    CI
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output S;
    output CO;
    input  A;
    input  CI;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign S = pwrgood ? (A ^ CI) : 1'bx;
    assign CO = pwrgood ? (A & CI) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0031 pF
    specify
        (A => S) = (0.229, 0.197);
        (CI => S) = (0.208, 0.217);
        (A => CO) = (0.141, 0.142);
        (CI => CO) = (0.134, 0.131);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__lod4_1 (
    Y3,
    Y2,
    Y1,
    Y0,
    V,
    D3,
    D2,
    D1,
    D0
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y3;
    output Y2;
    output Y1;
    output Y0;
    output V;
    input  D3;
    input  D2;
    input  D1;
    input  D0;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y3 = pwrgood ? (D3) : 1'bx;
    assign Y2 = pwrgood ? (!D3 & D2) : 1'bx;
    assign Y1 = pwrgood ? (!D3 & !D2 & D1) : 1'bx;
    assign Y0 = pwrgood ? (!D3 & !D2 & !D1 & D0) : 1'bx;
    assign V = pwrgood ? (D3 | D2 | D1 | D0) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0031/0.0032/0.0056 pF
    specify
        (D3 => Y3) = (0.105, 0.124);
        (D3 => Y2) = (0.202, 0.156);
        (D2 => Y2) = (0.113, 0.108);
        (D3 => Y1) = (0.354, 0.165);
        (D2 => Y1) = (0.372, 0.170);
        (D1 => Y1) = (0.121, 0.118);
        (D3 => Y0) = (0.447, 0.184);
        (D2 => Y0) = (0.464, 0.189);
        (D1 => Y0) = (0.181, 0.060);
        (D0 => Y0) = (0.217, 0.137);
        (D3 => V) = (0.135, 0.281);
        (D2 => V) = (0.140, 0.299);
        (D1 => V) = (0.100, 0.171);
        (D0 => V) = (0.105, 0.189);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__majm_1 (
    COUT,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (C & (A | B))) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0034 pF
    specify
        (A => COUT) = (0.152, 0.267);
        (B => COUT) = (0.153, 0.259);
        (C => COUT) = (0.143, 0.233);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__majm_2 (
    COUT,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (C & (A | B))) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0039 pF
    specify
        (A => COUT) = (0.150, 0.268);
        (B => COUT) = (0.150, 0.258);
        (C => COUT) = (0.141, 0.235);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__majm_4 (
    COUT,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? ((A & B) | (C & (A | B))) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0049 pF
    specify
        (A => COUT) = (0.167, 0.321);
        (B => COUT) = (0.168, 0.312);
        (C => COUT) = (0.159, 0.290);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__mcc4_1 (
    C1,
    C2,
    C3,
    C4,
    CLK,
    CIN,
    P0,
    P1,
    P2,
    P3,
    G0,
    G1,
    G2,
    G3
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output C1;
    output C2;
    output C3;
    output C4;
    input  CLK;
    input  CIN;
    input  P0;
    input  P1;
    input  P2;
    input  P3;
    input  G0;
    input  G1;
    input  G2;
    input  G3;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign C1 = pwrgood ? (CLK & (G0 | (P0 & CIN))) : 1'bx;
    assign C2 = pwrgood ? (CLK & (G1 | (P1 & (G0 | (P0 & CIN))))) : 1'bx;
    assign C3 = pwrgood ? (CLK & (G2 | (P2 & (G1 | (P1 & (G0 | (P0 & CIN))))))) : 1'bx;
    assign C4 = pwrgood ? (CLK & (G3 | (P3 & (G2 | (P2 & (G1 | (P1 & (G0 | (P0 & CIN))))))))) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0046/0.0048/0.0049/0.0050 pF
    specify
        // dynamic cell: paths from its clock only (the Liberty's arcs); data inputs change while CLK = 0
        (CLK => C1) = (0.567, 0.285);
        (CLK => C2) = (0.769, 0.304);
        (CLK => C3) = (0.928, 0.289);
        (CLK => C4) = (0.996, 0.265);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__mux2i_1 (
    Y,
    S,
    A0,
    A1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  S;
    input  A0;
    input  A1;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (!(S ? A1 : A0)) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0029 pF
    specify
        (S => Y) = (0.160, 0.154);
        (A0 => Y) = (0.103, 0.093);
        (A1 => Y) = (0.102, 0.096);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__prio_1 (
    G,
    HO,
    R,
    HI
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output G;
    output HO;
    input  R;
    input  HI;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign G = pwrgood ? (R & !HI) : 1'bx;
    assign HO = pwrgood ? (R | HI) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0034 pF
    specify
        (R => G) = (0.129, 0.132);
        (HI => G) = (0.197, 0.168);
        (R => HO) = (0.116, 0.204);
        (HI => HO) = (0.107, 0.182);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__prio_2 (
    G,
    HO,
    R,
    HI
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output G;
    output HO;
    input  R;
    input  HI;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign G = pwrgood ? (R & !HI) : 1'bx;
    assign HO = pwrgood ? (R | HI) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0039 pF
    specify
        (R => G) = (0.127, 0.133);
        (HI => G) = (0.194, 0.168);
        (R => HO) = (0.114, 0.212);
        (HI => HO) = (0.105, 0.190);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__tgmux2_1 (
    Y,
    S,
    A0,
    A1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  S;
    input  A0;
    input  A1;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (S ? A1 : A0) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0031 pF
    specify
        (S => Y) = (0.165, 0.198);
        (A0 => Y) = (0.127, 0.124);
        (A1 => Y) = (0.131, 0.123);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__tgmux2_2 (
    Y,
    S,
    A0,
    A1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  S;
    input  A0;
    input  A1;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (S ? A1 : A0) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0039 pF
    specify
        (S => Y) = (0.163, 0.212);
        (A0 => Y) = (0.126, 0.138);
        (A1 => Y) = (0.130, 0.137);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xnor2m1_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (!(A ^ B)) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0020 pF
    specify
        (A => Y) = (0.126, 0.063);
        (B => Y) = (0.105, 0.054);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xnor2m2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (!(A ^ B)) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0046 pF
    specify
        (A => Y) = (0.156, 0.076);
        (B => Y) = (0.138, 0.069);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xnor2m2_2 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (!(A ^ B)) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0038 pF
    specify
        (A => Y) = (0.229, 0.174);
        (B => Y) = (0.212, 0.167);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xnor2s_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (!(A ^ B)) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0055 pF
    specify
        (A => Y) = (0.203, 0.186);
        (B => Y) = (0.212, 0.202);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0043 pF
    specify
        (A => Y) = (0.133, 0.086);
        (B => Y) = (0.123, 0.083);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor3pg_1 (
    Y,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B ^ C) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0020 pF
    specify
        (A => Y) = (0.369, 0.301);
        (B => Y) = (0.344, 0.277);
        (C => Y) = (0.154, 0.049);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor3s_1 (
    Y,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B ^ C) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0055 pF
    specify
        (A => Y) = (0.434, 0.351);
        (B => Y) = (0.433, 0.349);
        (C => Y) = (0.225, 0.150);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor3tg_1 (
    Y,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B ^ C) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0020 pF
    specify
        (A => Y) = (0.285, 0.258);
        (B => Y) = (0.232, 0.205);
        (C => Y) = (0.166, 0.080);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor3tg_2 (
    Y,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B ^ C) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0039 pF
    specify
        (A => Y) = (0.411, 0.379);
        (B => Y) = (0.406, 0.375);
        (C => Y) = (0.241, 0.185);
    endspecify
endmodule
`endcelldefine

`celldefine
module delab130__xor3tg_4 (
    Y,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (A ^ B ^ C) : 1'bx;

    // (rise, fall) in ns: Liberty cell_rise/cell_fall at input transition 0.053 ns,
    // load 0.0049 pF
    specify
        (A => Y) = (0.430, 0.419);
        (B => Y) = (0.424, 0.415);
        (C => Y) = (0.264, 0.223);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
