// ----------------------------------------------------------------------------
// cells_unknown.v   an instance of a cell that the kit lacks
// ----------------------------------------------------------------------------
module gate(a, y);
  input a;
  output y;
  sg13g2_inv_3 _0_ (.A(a), .Y(y));
endmodule
