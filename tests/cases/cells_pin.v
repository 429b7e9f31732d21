// ----------------------------------------------------------------------------
// cells_pin.v   a pin that the kit cell does not have
// ----------------------------------------------------------------------------
module gate(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (.A(a), .Z(y));
endmodule
