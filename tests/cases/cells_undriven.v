// ----------------------------------------------------------------------------
// cells_undriven.v   an internal net that a cell reads and nothing drives
// ----------------------------------------------------------------------------
module gate(a, y);
  input a;
  output y;
  wire n;
  sg13g2_nand2_1 _0_ (.A(a), .B(n), .Y(y));
endmodule
