* ----------------------------------------------------------------------------
* cells_kit.spice   three kit-like cells for the cells.tcl tests
* ----------------------------------------------------------------------------
.subckt sg13g2_inv_1 Y A VDD VSS
mn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
mp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.SUBCKT sg13g2_nand2_1 Y A
+ B VDD VSS
mn1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
mn2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
mp1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
mp2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
.subckt sg13g2_tiehi L_HI VDD VSS
mp L_HI VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
.subckt sg13g2_tielo L_LO VDD VSS
mn L_LO VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
