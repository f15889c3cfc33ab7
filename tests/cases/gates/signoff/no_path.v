// tests/cases/gates/signoff/no_path.v: one_cell with its output port tied to a constant and the cell's
// output left open: no path from an input to the output, so neither setup nor hold has a path to time
// (the sign-off gate's "no path timed" case, tests/gates/signoff)
module no_path (a, b, y);
  input a, b;
  output y;
  wire n;
  delab130__xnor2s_1 u1 (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__conb_1 u2 (.HI(y));
endmodule
