// ----------------------------------------------------------------------------
// cells_kit.v   pin directions of the cells_kit.spice cells
// ----------------------------------------------------------------------------
//*****************************************************************
//   a kit-style banner, whose //* must not open a block comment
//*****************************************************************
`celldefine
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule
`endcelldefine

/* two inputs */
module sg13g2_nand2_1 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify
endmodule

module sg13g2_tiehi (L_HI);
	output L_HI;
	buf (L_HI, 1'b1);
endmodule

module sg13g2_tielo (L_LO);
	output L_LO;
	buf (L_LO, 1'b0);
endmodule
