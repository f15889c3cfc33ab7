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
    // load 0.0062 pF
    specify
        (A => COUT) = (0.206, 0.341);
        (B => COUT) = (0.205, 0.333);
        (CIN => COUT) = (0.197, 0.308);
        (A => SUM) = (0.496, 0.456);
        (B => SUM) = (0.485, 0.434);
        (CIN => SUM) = (0.464, 0.432);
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
    // load 0.0054 pF
    specify
        (A => COUT) = (0.189, 0.326);
        (B => COUT) = (0.187, 0.316);
        (CIN => COUT) = (0.180, 0.293);
        (A => SUM) = (0.488, 0.441);
        (B => SUM) = (0.475, 0.419);
        (CIN => SUM) = (0.457, 0.413);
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
    // load 0.0020 pF
    specify
        (A => COUT) = (0.187, 0.357);
        (B => COUT) = (0.186, 0.348);
        (CIN => COUT) = (0.179, 0.326);
        (A => SUM) = (0.582, 0.492);
        (B => SUM) = (0.567, 0.470);
        (CIN => SUM) = (0.551, 0.465);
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
    // load 0.0062 pF
    specify
        (P0 => P) = (0.232, 0.187);
        (P1 => P) = (0.228, 0.170);
        (P2 => P) = (0.208, 0.180);
        (P3 => P) = (0.206, 0.165);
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
    // load 0.0062 pF
    specify
        (A => SUM) = (0.258, 0.218);
        (B => SUM) = (0.237, 0.238);
        (A => COUT) = (0.171, 0.159);
        (B => COUT) = (0.165, 0.148);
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
    // load 0.0062 pF
    specify
        (A => S) = (0.258, 0.218);
        (CI => S) = (0.237, 0.238);
        (A => CO) = (0.171, 0.159);
        (CI => CO) = (0.165, 0.148);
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
    // load 0.0062 pF
    specify
        (D3 => Y3) = (0.134, 0.141);
        (D3 => Y2) = (0.231, 0.171);
        (D2 => Y2) = (0.143, 0.123);
        (D3 => Y1) = (0.386, 0.182);
        (D2 => Y1) = (0.403, 0.186);
        (D1 => Y1) = (0.152, 0.135);
        (D3 => Y0) = (0.470, 0.190);
        (D2 => Y0) = (0.487, 0.195);
        (D1 => Y0) = (0.203, 0.066);
        (D0 => Y0) = (0.240, 0.143);
        (D3 => V) = (0.167, 0.312);
        (D2 => V) = (0.172, 0.329);
        (D1 => V) = (0.132, 0.198);
        (D0 => V) = (0.137, 0.217);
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
    // load 0.0062 pF
    specify
        (A => COUT) = (0.175, 0.286);
        (B => COUT) = (0.175, 0.277);
        (C => COUT) = (0.166, 0.251);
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
    // load 0.0054 pF
    specify
        (A => COUT) = (0.160, 0.277);
        (B => COUT) = (0.160, 0.268);
        (C => COUT) = (0.151, 0.244);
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
    // load 0.0020 pF
    specify
        (A => COUT) = (0.160, 0.314);
        (B => COUT) = (0.161, 0.305);
        (C => COUT) = (0.152, 0.282);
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
    // load 0.0062 pF
    specify
        // dynamic cell: paths from its clock only (the Liberty's arcs); data inputs change while CLK = 0
        (CLK => C1) = (0.650, 0.305);
        (CLK => C2) = (0.863, 0.322);
        (CLK => C3) = (1.014, 0.307);
        (CLK => C4) = (1.078, 0.282);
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
    // load 0.0062 pF
    specify
        (R => G) = (0.151, 0.145);
        (HI => G) = (0.219, 0.182);
        (R => HO) = (0.137, 0.221);
        (HI => HO) = (0.128, 0.199);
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
    // load 0.0054 pF
    specify
        (R => G) = (0.137, 0.139);
        (HI => G) = (0.204, 0.175);
        (R => HO) = (0.123, 0.221);
        (HI => HO) = (0.114, 0.198);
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
    // load 0.0062 pF
    specify
        (S => Y) = (0.195, 0.213);
        (A0 => Y) = (0.157, 0.139);
        (A1 => Y) = (0.161, 0.137);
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
    // load 0.0054 pF
    specify
        (S => Y) = (0.172, 0.218);
        (A0 => Y) = (0.135, 0.144);
        (A1 => Y) = (0.139, 0.143);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.193, 0.067);
        (B => Y) = (0.176, 0.063);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.232, 0.076);
        (B => Y) = (0.214, 0.072);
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
    // load 0.0054 pF
    specify
        (A => Y) = (0.282, 0.173);
        (B => Y) = (0.260, 0.168);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.255, 0.146);
        (B => Y) = (0.254, 0.159);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.588, 0.401);
        (B => Y) = (0.568, 0.380);
        (C => Y) = (0.311, 0.064);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.465, 0.365);
        (B => Y) = (0.464, 0.363);
        (C => Y) = (0.255, 0.161);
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
    // load 0.0062 pF
    specify
        (A => Y) = (0.345, 0.321);
        (B => Y) = (0.339, 0.316);
        (C => Y) = (0.169, 0.093);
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
    // load 0.0054 pF
    specify
        (A => Y) = (0.421, 0.386);
        (B => Y) = (0.415, 0.381);
        (C => Y) = (0.250, 0.191);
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
    // load 0.0020 pF
    specify
        (A => Y) = (0.424, 0.414);
        (B => Y) = (0.419, 0.410);
        (C => Y) = (0.258, 0.218);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
