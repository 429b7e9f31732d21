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
* Each op and tran opens a plot of its own, so the awake level is carried
* across in shell variables.
foreach k 15 -15
  alterparam code = $k

* expected level: the same circuit solved awake
  alterparam pd_start = 0
  reset
  op
  let expected_op = v(outp) - v(outn)
  let half_op = v(vdd)/2
  set expected_s = $&expected_op
  set half_s = $&half_op

* wake-up from power-down
  alterparam pd_start = 1
  reset
  save outp outn xtb.pd i(v.xtb.vvcm)
  tran 1n 2.2u
  let vdiff = v(outp) - v(outn)
  let icm = abs(i(v.xtb.vvcm))
  let expected = $expected_s
  let half = $half_s
  meas tran t_release when v(xtb.pd)=half fall=1
  let after_us = (time - t_release)*1e6
  wrdata wake_curve_$k after_us vdiff
  meas tran v_end avg vdiff from=2.15u to=2.2u
  meas tran icm_peak max icm from=0 to=2.2u
  let error_v = abs(vdiff - expected)
  let t_out = 0
  meas tran t_out when error_v=2m cross=last
  let miss = abs(v_end - expected)
  let vcm_peak_ua = icm_peak*1e6
  echo "vcm_peak_ua = $&vcm_peak_ua"
* Settling is measured against the awake operating point. A channel that is
* not live awake, or is more than 0.5 mV from that point at the end of the
* run, has not woken within the run: the run's length after the release edge
* is printed as a lower bound, which fails the row.
  let wake_us = (2.2u - t_release)*1e6
  if expected > -3m
    echo "code $k: awake vdiff $&expected V is not a live channel"
  else
    if miss > 0.5m
      echo "code $k: vdiff ends at $&v_end V, more than 0.5 mV from $&expected V"
    else
      let wake_us = (t_out - t_release)*1e6
      if wake_us < 0
        echo "error: code $k vdiff settled before the release edge"
      end
    end
  end
  echo "wake_us = $&wake_us"
end
.endc
.end
