// tests/cases/gates/equiv/eqcase.v: the equivalence gate's RTL (tests/gates/equiv): a 2:1 mux, an XNOR
// and a majority, each one of our cells in the mapped netlists beside it.
module eqcase (s, a0, a1, a, b, c, y, x, m);
  input s, a0, a1, a, b, c;
  output y, x, m;
  assign y = s ? a1 : a0;
  assign x = ~(a ^ b);
  assign m = (a & b) | (b & c) | (a & c);
endmodule
