rumapdfront loop_low: phase margin of both amplifiers in the low range
* ----------------------------------------------------------------------------
* loop_low.sp   Tian probes at fbp and fbn, lg high
* ----------------------------------------------------------------------------
.include benches/loop.cir
.param lg = 1
.end
