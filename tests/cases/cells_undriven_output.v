// ----------------------------------------------------------------------------
// cells_undriven_output.v   an output that only reaches a cell input
// ----------------------------------------------------------------------------
module gate(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_nand2_1 _0_ (.A(a), .B(z), .Y(y));
endmodule
