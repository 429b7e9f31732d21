// ----------------------------------------------------------------------------
// cells_constant.v   a constant where a tie cell belongs
// ----------------------------------------------------------------------------
module gate(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 _0_ (.A(a), .Y(y));
  assign z = 1'h0;
endmodule
