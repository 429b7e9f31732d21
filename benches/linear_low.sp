rumapdfront linear_low: DC transfer in the low range
* ----------------------------------------------------------------------------
* linear_low.sp   APD current swept from 0 to 1.5 mA, lg high
* ----------------------------------------------------------------------------
.include benches/linear.cir
.param lg = 1
.param linear_stop = 1.5m
.end
