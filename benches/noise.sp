rumapdfront noise: input-referred noise current
* ----------------------------------------------------------------------------
* noise.sp   .noise of outp - outn referred to the APD current, code 0
* ----------------------------------------------------------------------------
.include benches/noise.cir
.end
