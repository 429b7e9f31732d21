// ----------------------------------------------------------------------------
// cells_empty_pin.v   an input pin with an empty connection
// ----------------------------------------------------------------------------
module gate(a, y);
  input a;
  output y;
  sg13g2_nand2_1 _0_ (.A(a), .B(), .Y(y));
endmodule
