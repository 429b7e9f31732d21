* ----------------------------------------------------------------------------
* routed_ctrl.cdl   two inverters in the form write_cdl gives
* ----------------------------------------------------------------------------

*.BUSDELIMITER [

.SUBCKT ctrl en out[0] out[1]
+ VSS VDD
*.PININFO en:I out[0]:O out[1]:O VSS:B VDD:B
X_1_ out[0] en VDD VSS sg13g2_inv_1
X_2_ out[1] out[0] VDD VSS sg13g2_inv_1
.ENDS ctrl
