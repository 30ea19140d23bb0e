// Two xnor2_1 in a chain. The driven one sorts first by name, so the picked instance
// sees a slew made by the other, with different min and max.
module tundra_sdf_tiny (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire middle;
  sky130_fd_sc_hd__xnor2_1 late (.A(a), .B(b), .Y(middle));
  sky130_fd_sc_hd__xnor2_1 early (.A(middle), .B(c), .Y(y));
endmodule
