rumapdfront ac_low: transimpedance and bandwidth in the low range
* ----------------------------------------------------------------------------
* ac_low.sp   transimpedance and bandwidth, lg high
* ----------------------------------------------------------------------------
.include benches/ac.cir
.param lg = 1
.end
