// ----------------------------------------------------------------------------
// cells_through.v   an output assigned straight from an input
// ----------------------------------------------------------------------------
module gate(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  sg13g2_inv_1 _0_ (.A(b), .Y(z));
  assign y = a;
endmodule
