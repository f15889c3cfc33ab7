// tests/cases/gates/equiv/swap_a0_a1.v: eqcase.v mapped onto our cells; the mux's two data inputs swapped (not equal: must fail)
module eqcase (s, a0, a1, a, b, c, y, x, m);
  input s, a0, a1, a, b, c;
  output y, x, m;
  delab130__tgmux2_1 u_mux (.S(s), .A0(a1), .A1(a0), .Y(y));
  delab130__xnor2s_1 u_xnor (.A(a), .B(b), .Y(x));
  delab130__majm_1 u_maj (.A(a), .B(b), .C(c), .COUT(m));
endmodule
