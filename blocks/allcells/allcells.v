// allcells: one instance of every row cell of the library (written by gen_allcells.tcl from
// cells/*/*.meta; do not edit, regenerate). Reduced-swing outputs go through an inverter.
module allcells (
    input  [11:0] x,
    output y_fa_1_COUT,
    output y_fa_1_SUM,
    output y_fa_2_COUT,
    output y_fa_2_SUM,
    output y_fa_4_COUT,
    output y_fa_4_SUM,
    output y_gp4_1_P,
    output y_ha_1_SUM,
    output y_ha_1_COUT,
    output y_incbit_1_S,
    output y_incbit_1_CO,
    output y_lod4_1_Y3,
    output y_lod4_1_Y2,
    output y_lod4_1_Y1,
    output y_lod4_1_Y0,
    output y_lod4_1_V,
    output y_majm_1_COUT,
    output y_majm_2_COUT,
    output y_majm_4_COUT,
    output y_mcc4_1_C1,
    output y_mcc4_1_C2,
    output y_mcc4_1_C3,
    output y_mcc4_1_C4,
    output y_mux2i_1_Y,
    output y_prio_1_G,
    output y_prio_1_HO,
    output y_prio_2_G,
    output y_prio_2_HO,
    output y_tgmux2_1_Y,
    output y_tgmux2_2_Y,
    output y_xnor2m1_1_Y,
    output y_xnor2m2_1_Y,
    output y_xnor2m2_2_Y,
    output y_xnor2s_1_Y,
    output y_xor2_1_Y,
    output y_xor3pg_1_Y,
    output y_xor3s_1_Y,
    output y_xor3tg_1_Y,
    output y_xor3tg_2_Y,
    output y_xor3tg_4_Y
);
    delab130__fa_1 u_fa_1 (.A(x[0]), .B(x[1]), .CIN(x[2]), .COUT(y_fa_1_COUT), .SUM(y_fa_1_SUM));
    delab130__fa_2 u_fa_2 (.A(x[1]), .B(x[2]), .CIN(x[3]), .COUT(y_fa_2_COUT), .SUM(y_fa_2_SUM));
    delab130__fa_4 u_fa_4 (.A(x[2]), .B(x[3]), .CIN(x[4]), .COUT(y_fa_4_COUT), .SUM(y_fa_4_SUM));
    delab130__gp4_1 u_gp4_1 (.P0(x[3]), .P1(x[4]), .P2(x[5]), .P3(x[6]), .P(y_gp4_1_P));
    delab130__ha_1 u_ha_1 (.A(x[4]), .B(x[5]), .SUM(y_ha_1_SUM), .COUT(y_ha_1_COUT));
    delab130__incbit_1 u_incbit_1 (.A(x[5]), .CI(x[6]), .S(y_incbit_1_S), .CO(y_incbit_1_CO));
    delab130__lod4_1 u_lod4_1 (.D3(x[6]), .D2(x[7]), .D1(x[8]), .D0(x[9]), .Y3(y_lod4_1_Y3), .Y2(y_lod4_1_Y2), .Y1(y_lod4_1_Y1), .Y0(y_lod4_1_Y0), .V(y_lod4_1_V));
    delab130__majm_1 u_majm_1 (.A(x[7]), .B(x[8]), .C(x[9]), .COUT(y_majm_1_COUT));
    delab130__majm_2 u_majm_2 (.A(x[8]), .B(x[9]), .C(x[10]), .COUT(y_majm_2_COUT));
    delab130__majm_4 u_majm_4 (.A(x[9]), .B(x[10]), .C(x[11]), .COUT(y_majm_4_COUT));
    delab130__mcc4_1 u_mcc4_1 (.CLK(x[10]), .CIN(x[11]), .P0(x[0]), .P1(x[1]), .P2(x[2]), .P3(x[3]), .G0(x[4]), .G1(x[5]), .G2(x[6]), .G3(x[7]), .C1(y_mcc4_1_C1), .C2(y_mcc4_1_C2), .C3(y_mcc4_1_C3), .C4(y_mcc4_1_C4));
    delab130__mux2i_1 u_mux2i_1 (.S(x[11]), .A0(x[0]), .A1(x[1]), .Y(y_mux2i_1_Y));
    delab130__prio_1 u_prio_1 (.R(x[0]), .HI(x[1]), .G(y_prio_1_G), .HO(y_prio_1_HO));
    delab130__prio_2 u_prio_2 (.R(x[1]), .HI(x[2]), .G(y_prio_2_G), .HO(y_prio_2_HO));
    delab130__tgmux2_1 u_tgmux2_1 (.S(x[2]), .A0(x[3]), .A1(x[4]), .Y(y_tgmux2_1_Y));
    delab130__tgmux2_2 u_tgmux2_2 (.S(x[3]), .A0(x[4]), .A1(x[5]), .Y(y_tgmux2_2_Y));
    wire w_xnor2m1_1_Y;
    delab130__xnor2m1_1 u_xnor2m1_1 (.A(x[4]), .B(x[5]), .Y(w_xnor2m1_1_Y));
    assign y_xnor2m1_1_Y = ~w_xnor2m1_1_Y;   // restored by a kit inverter
    delab130__xnor2m2_1 u_xnor2m2_1 (.A(x[5]), .B(x[6]), .Y(y_xnor2m2_1_Y));
    delab130__xnor2m2_2 u_xnor2m2_2 (.A(x[6]), .B(x[7]), .Y(y_xnor2m2_2_Y));
    delab130__xnor2s_1 u_xnor2s_1 (.A(x[7]), .B(x[8]), .Y(y_xnor2s_1_Y));
    delab130__xor2_1 u_xor2_1 (.A(x[8]), .B(x[9]), .Y(y_xor2_1_Y));
    wire w_xor3pg_1_Y;
    delab130__xor3pg_1 u_xor3pg_1 (.A(x[9]), .B(x[10]), .C(x[11]), .Y(w_xor3pg_1_Y));
    assign y_xor3pg_1_Y = ~w_xor3pg_1_Y;   // restored by a kit inverter
    delab130__xor3s_1 u_xor3s_1 (.A(x[10]), .B(x[11]), .C(x[0]), .Y(y_xor3s_1_Y));
    delab130__xor3tg_1 u_xor3tg_1 (.A(x[11]), .B(x[0]), .C(x[1]), .Y(y_xor3tg_1_Y));
    delab130__xor3tg_2 u_xor3tg_2 (.A(x[0]), .B(x[1]), .C(x[2]), .Y(y_xor3tg_2_Y));
    delab130__xor3tg_4 u_xor3tg_4 (.A(x[1]), .B(x[2]), .C(x[3]), .Y(y_xor3tg_4_Y));
endmodule
