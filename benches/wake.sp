rumapdfront wake: PD release to settled output
* ----------------------------------------------------------------------------
* wake.sp   wake-up at code +15 and -15 with 10 uA DC on apd
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param pd_start = 1
.param t_rel    = 100n

vpd   pds 0 pwl(0 {vdd*pd_start} {t_rel} {vdd*pd_start} {t_rel+1n} 0)
iapd  0 apd dc 10u
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
compose codes values 15 -15
let run = 0
while run < 2
  let k = codes[run]
  alterparam code = $&k

* expected level: the same circuit solved awake
  alterparam pd_start = 0
  reset
  op
  let expected = v(outp) - v(outn)
  let vddv = v(vdd)

* wake-up from power-down
  alterparam pd_start = 1
  reset
  save outp outn xtb.pd i(v.xtb.vvcm)
  tran 1n 2.2u
  let vdiff = v(outp) - v(outn)
  let icm = abs(i(v.xtb.vvcm))
  let half = vddv[0]/2
  meas tran t_release when v(xtb.pd)=half fall=1
  meas tran v_final avg vdiff from=2.15u to=2.2u
  meas tran icm_peak max icm from=0 to=2.2u
  let band_hi = v_final + 2m
  let band_lo = v_final - 2m
  let t_hi = 0
  let t_lo = 0
  meas tran t_hi when vdiff=band_hi cross=last
  meas tran t_lo when vdiff=band_lo cross=last
  let t_out = t_hi
  if t_lo > t_hi
    let t_out = t_lo
  end
  let miss = abs(v_final - expected)
  let allowed = 0.2*abs(expected)
  let vcm_peak_ua = icm_peak*1e6
  echo "vcm_peak_ua = $&vcm_peak_ua"
  if expected > -3m
    echo "error: code $&k expected vdiff $&expected V is not a live channel"
  else
    if miss > allowed
      echo "error: code $&k final vdiff $&v_final V is not within 20 % of $&expected V"
    else
      let wake_us = (t_out - t_release)*1e6
      if wake_us < 0
        echo "error: code $&k vdiff settled before the release edge"
      else
        echo "wake_us = $&wake_us"
      end
    end
  end
  let run = run + 1
end
.endc
.end
