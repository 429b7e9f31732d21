rumapdfront step: overshoot for a 10 uA step
* ----------------------------------------------------------------------------
* step.sp   10 uA APD step with a 1 ns edge, code 0
* ----------------------------------------------------------------------------
.include benches/step.cir
.end
