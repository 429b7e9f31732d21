rumapdfront supply: active power and power-down current
* ----------------------------------------------------------------------------
* supply.sp   vdd current awake at code 0 and in power-down
* ----------------------------------------------------------------------------
.include benches/supply.cir
.end
