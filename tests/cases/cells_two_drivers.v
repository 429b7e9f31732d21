// ----------------------------------------------------------------------------
// cells_two_drivers.v   two cell outputs on one net
// ----------------------------------------------------------------------------
module gate(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sg13g2_inv_1 _0_ (.A(a), .Y(n));
  sg13g2_inv_1 _1_ (.A(b), .Y(n));
  sg13g2_inv_1 _2_ (.A(n), .Y(y));
endmodule
