// tests/cases/gates/resim/one_input.v: the block re-simulation gate's design (tests/gates/block_resim):
// one cell of ours between two ports, its other input tied low, so that one input drives it (an edge of
// a makes one edge of y, whatever the delays: the activity of the vector set does not move when a
// Liberty copy changes the cell's delays)
module one_input (a, y);
  input a;
  output y;
  delab130__xnor2s_1 u1 (.A(a), .B(1'b0), .Y(y));
endmodule
