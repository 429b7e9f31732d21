rumapdfront ac: transimpedance and bandwidth
* ----------------------------------------------------------------------------
* ac.sp   small-signal transimpedance, code 0
* ----------------------------------------------------------------------------
.include benches/ac.cir
.end
