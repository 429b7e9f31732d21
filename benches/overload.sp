rumapdfront overload: large APD pulses
* ----------------------------------------------------------------------------
* overload.sp   1 mA and 5 mA pulses of 20 ns, peak of sum and recovery
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param i_peak = 1m

vpd   pds 0 0
iapd  0 apd pwl(0 0 50n 0 51n {i_peak} 70n {i_peak} 71n 0)
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
compose levels values 1m 5m
let run = 0
while run < 2
  let level = levels[run]
  let ma = level*1e3
  alterparam i_peak = $&level
  reset
  save outp outn xtb.xdut.summ vdd
  tran 0.2n 400n
  let vdiff = v(outp) - v(outn)
  meas tran v_base avg vdiff from=30n to=50n
  meas tran v_end avg vdiff from=350n to=400n
  meas tran sum_peak max v(xtb.xdut.summ) from=50n to=200n
  meas tran vdd_v find v(vdd) at=400n
  let error_v = abs(vdiff - v_base)
  let t_back = 71n
  meas tran t_back when error_v=2m cross=last
  let recovery_ns = (t_back - 71n)*1e9
  let margin_v = vdd_v - sum_peak
  set tag = "$&ma"
  echo "sum_peak_v_{$tag}ma = $&sum_peak"
  echo "sum_margin_v_{$tag}ma = $&margin_v"
  if abs(v_end - v_base) < 2m
    echo "recovery_ns_{$tag}ma = $&recovery_ns"
  else
    echo "error: {$tag} mA: vdiff has not come back within 330 ns"
  end
  let run = run + 1
end
.endc
.end
