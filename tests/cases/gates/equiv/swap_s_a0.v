// tests/cases/gates/equiv/swap_s_a0.v: eqcase.v mapped onto our cells; the mux's select and data input 0 swapped (not equal: must fail)
module eqcase (s, a0, a1, a, b, c, y, x, m);
  input s, a0, a1, a, b, c;
  output y, x, m;
  delab130__tgmux2_1 u_mux (.S(a0), .A0(s), .A1(a1), .Y(y));
  delab130__xnor2s_1 u_xnor (.A(a), .B(b), .Y(x));
  delab130__majm_1 u_maj (.A(a), .B(b), .C(c), .COUT(m));
endmodule
