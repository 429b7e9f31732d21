// ----------------------------------------------------------------------------
// cells_floating.v   an output that no cell drives
// ----------------------------------------------------------------------------
module gate(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 _0_ (.A(a), .Y(y));
endmodule
