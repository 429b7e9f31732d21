// ----------------------------------------------------------------------------
// cells_bus.v   bus bits, aliases, ties and escaped names
// ----------------------------------------------------------------------------
/* block comment in Yosys style */

(* top = 1 *)
module gate(en, data, out, hi, low);
  input en;
  wire en;
  input [2:0] data;
  wire [2:0] data;
  output [1:0] out;
  wire [1:0] out;
  output hi;
  wire hi;
  output low;
  wire low;
  wire _0_;
  wire \u_core.mid ;
  sg13g2_nand2_1 _1_ (
    .A(en),
    .B(data[2]),
    .Y(_0_)
  );
  sg13g2_inv_1 \u_core.inv  (
    .A(_0_),
    .Y(\u_core.mid )
  );
  sg13g2_nand2_1 _2_ (.A(data[0]), .B(data[1]), .Y(out[0]));
  sg13g2_tiehi _3_ (
    .L_HI(hi)
  );
  sg13g2_tielo _4_ (
    .L_LO(low)
  );
  assign out[1] = \u_core.mid ;
endmodule

module other(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (.A(a), .Y(y));
endmodule
