rumapdfront supply_low: power with lg high
* ----------------------------------------------------------------------------
* supply_low.sp   vdd and vcm current, lg high
* ----------------------------------------------------------------------------
.include benches/supply.cir
.param lg = 1
.end
