// tests/cases/gates/equiv/swap_maj_ac.v: eqcase.v mapped onto our cells; the majority's inputs A and C swapped (symmetric, still equal: must pass)
module eqcase (s, a0, a1, a, b, c, y, x, m);
  input s, a0, a1, a, b, c;
  output y, x, m;
  delab130__tgmux2_1 u_mux (.S(s), .A0(a0), .A1(a1), .Y(y));
  delab130__xnor2s_1 u_xnor (.A(a), .B(b), .Y(x));
  delab130__majm_1 u_maj (.A(c), .B(b), .C(a), .COUT(m));
endmodule
