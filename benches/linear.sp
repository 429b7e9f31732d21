rumapdfront linear: DC transfer and 1 dB deviation
* ----------------------------------------------------------------------------
* linear.sp   APD current swept from 0 to 400 uA
* ----------------------------------------------------------------------------
.include benches/linear.cir
.end
