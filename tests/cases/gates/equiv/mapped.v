// tests/cases/gates/equiv/mapped.v: eqcase.v mapped onto our cells; every pin as the RTL means it (passes)
module eqcase (s, a0, a1, a, b, c, y, x, m);
  input s, a0, a1, a, b, c;
  output y, x, m;
  delab130__tgmux2_1 u_mux (.S(s), .A0(a0), .A1(a1), .Y(y));
  delab130__xnor2s_1 u_xnor (.A(a), .B(b), .Y(x));
  delab130__majm_1 u_maj (.A(a), .B(b), .C(c), .COUT(m));
endmodule
