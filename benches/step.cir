* ----------------------------------------------------------------------------
* step.cir   APD step with a 1 ns edge, code 0
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param step_amplitude = 10u

vpd   pds 0 0
iapd  0 apd pwl(0 0 20n 0 21n {step_amplitude})
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn vdd xtb.xdut.xcore.rdy
tran 20p 120n
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v[0] < v(vdd)[0]/2
  echo "error: rdy is low, the channel is held"
  quit 1
end
let vdiff = v(outp) - v(outn)
wrdata step_curve.dat vdiff
meas tran v_base avg vdiff from=10n to=20n
meas tran v_final avg vdiff from=100n to=120n
meas tran v_min min vdiff from=20n to=120n
let swing = v_base - v_final
if swing > 5m
  let overshoot_pct = (v_final - v_min)/swing*100
  if overshoot_pct < 0
    let overshoot_pct = 0
  end
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "error: the step moved vdiff by only $&swing V"
end
.endc
