// tests/cases/gates/sta_slew/one_cell.v: one cell of ours between two ports (the max_transition gate's
// case: its Liberty copy gives the output a constant transition, tests/gates/sta_slew)
module one_cell (a, b, y);
  input a, b;
  output y;
  delab130__xnor2s_1 u1 (.A(a), .B(b), .Y(y));
endmodule
