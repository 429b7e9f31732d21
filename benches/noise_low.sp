rumapdfront noise_low: input-referred noise current in the low range
* ----------------------------------------------------------------------------
* noise_low.sp   input noise current, lg high
* ----------------------------------------------------------------------------
.include benches/noise.cir
.param lg = 1
.end
