rumapdfront range_change: lg toggled while awake
* ----------------------------------------------------------------------------
* range_change.sp   lg edge to settled output, both directions
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param lg_time = 200n

vpd   pds 0 0
iapd  0 apd dc 20u
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
* Each op and tran opens a plot of its own, so the level of the range
* after the edge is carried across in shell variables.
foreach start 0 1

* expected level: the range after the edge, solved awake
  let after = 1 - $start
  alterparam lg = $&after
  reset
  op
  let expected_op = v(outp) - v(outn)
  let half_op = v(vdd)/2
  set expected_s = $&expected_op
  set half_s = $&half_op

* the edge
  alterparam lg = $start
  reset
  save outp outn xtb.lg
  tran 1n 1.2u
  let vdiff = v(outp) - v(outn)
  let expected = $expected_s
  let half = $half_s
  meas tran t_edge when v(xtb.lg)=half cross=1
  let after_us = (time - t_edge)*1e6
  wrdata range_curve_$start after_us vdiff
  meas tran v_start avg vdiff from=150n to=190n
  meas tran v_end avg vdiff from=1.15u to=1.2u
  let error_v = abs(vdiff - expected)
  let t_out = 0
  meas tran t_out when error_v=2m cross=last
  let miss = abs(v_end - expected)
  let moved = abs(v_start - expected)
* A channel whose output did not move by the ranges' difference, or that
* ends more than 0.5 mV from the other range's operating point, has not
* changed range: the run's length after the edge is printed, which fails.
  let change_us = (1.2u - t_edge)*1e6
  if moved < 10m
    echo "lg $start: the output moved by only $&moved V"
  else
    if miss > 0.5m
      echo "lg $start: vdiff ends at $&v_end V, more than 0.5 mV from $&expected V"
    else
      let change_us = (t_out - t_edge)*1e6
      if change_us < 0
        echo "error: lg $start settled before the edge"
      end
    end
  end
  echo "change_us = $&change_us"
end
.endc
.end
