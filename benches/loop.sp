rumapdfront loop: phase margin of both amplifiers
* ----------------------------------------------------------------------------
* loop.sp   Tian probes at fbp and fbn, code 0
* ----------------------------------------------------------------------------
.include benches/loop.cir
.end
