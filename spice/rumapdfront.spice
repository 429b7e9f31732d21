* ----------------------------------------------------------------------------
* rumapdfront.spice   top level of the APD front end
* ----------------------------------------------------------------------------

* ---- core: the macro with both feedback ends brought out -------------------
* The stability bench breaks the loops at fbp and fbn; the macro ties them below.
.subckt rumapdfront_core apd summ outp outn fbp fbn pd lg trim0 trim1 trim2 trim3 trim4
+ vcm vdd vss
xbias  vdd vss bias_en range_low_b vbp vbc vbtp vbtn rdy cgm_bias
xctrl  bias_en hold hold_b lg pd range_low range_low_b rdy snk_en0 snk_en1 snk_en2 snk_en3
+      src_en_b0 src_en_b1 src_en_b2 src_en_b3 trim0 trim1 trim2 trim3 trim4 vss vdd ctrl
xpair  apd summ sumr outp outn fbp fbn vbp vbc hold hold_b range_low range_low_b
+      vcm vdd vss tia_pair
xdac   sumr vbtp vbtn src_en_b0 src_en_b1 src_en_b2 src_en_b3
+      snk_en0 snk_en1 snk_en2 snk_en3 range_low range_low_b vdd vss trim_dac

* estimated wiring between blocks, about 0.2 fF/um
xwvbp    vbp    vss cap_cmim w=3.6u l=3.6u
xwvbc    vbc    vss cap_cmim w=3.6u l=3.6u
xwvbtp   vbtp   vss cap_cmim w=2.6u l=2.6u
xwvbtn   vbtn   vss cap_cmim w=2.6u l=2.6u
xwhold   hold   vss cap_cmim w=3.6u l=3.6u
xwholdb  hold_b vss cap_cmim w=3.6u l=3.6u
xwsumr   sumr   vss cap_cmim w=2.6u l=2.6u
.ends rumapdfront_core

* ---- macro -----------------------------------------------------------------
.subckt rumapdfront apd outp outn pd lg trim0 trim1 trim2 trim3 trim4 vcm vdd vss
xcore apd summ outp outn outp outn pd lg trim0 trim1 trim2 trim3 trim4 vcm vdd vss
+     rumapdfront_core
.ends rumapdfront
