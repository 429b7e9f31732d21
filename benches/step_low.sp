rumapdfront step_low: overshoot for a 40 uA step in the low range
* ----------------------------------------------------------------------------
* step_low.sp   40 uA APD step, lg high
* ----------------------------------------------------------------------------
.include benches/step.cir
.param lg = 1
.param step_amplitude = 40u
.end
