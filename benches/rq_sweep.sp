rumapdfront rq_sweep: external series resistance at apd
* ----------------------------------------------------------------------------
* rq_sweep.sp   bandwidth and step response against series resistance
* ----------------------------------------------------------------------------
* The on-chip R_Q stays in; rext adds series resistance between the APD and
* the pin. The R_Q rule holds while the pole of (R_Q + rext) with C_PD lies ten
* times beyond the real part of the closed-loop pair.
.include spice/rumapdfront.spice
.include benches/harness.spice

.param rext = 0.001

vpd   pds 0 0
iapd  0 diode dc 0 ac 1 pwl(0 0 20n 0 21n 10u)
xapd  diode 0 apd_model
rext  diode apd {rext}
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn
compose rlist values 0.001 20 50 100 200 400 800 1200 1600
let bw_last = 0
let r_last = 0
let rext_max_ohm = -1
let run = 0
while run < length(rlist)
  let r = rlist[run]
  let r_ohm = floor(r)
  alterparam rext = $&r
  reset
  ac dec 50 100k 3g
  let zt = mag(v(outp) - v(outn))
  meas ac zt_1meg find zt at=1meg
  let zt_ref = zt_1meg/sqrt(2)
  meas ac f3db when zt=zt_ref fall=last
  let bw_mhz = f3db/1e6
  echo "bw_mhz_r$&r_ohm = $&bw_mhz"
  if bw_mhz < 100
    if rext_max_ohm < 0
      if run > 0
        let rext_max_ohm = r_last + (r - r_last)*(bw_last - 100)/(bw_last - bw_mhz)
      end
    end
  end
  let bw_last = bw_mhz
  let r_last = r
  tran 20p 120n
  let vdiff = v(outp) - v(outn)
  meas tran v_base avg vdiff from=10n to=20n
  meas tran v_final avg vdiff from=100n to=120n
  meas tran v_min min vdiff from=20n to=120n
  let swing = v_base - v_final
  let lvl10 = v_base - 0.1*swing
  let lvl90 = v_base - 0.9*swing
  meas tran t10 when vdiff=lvl10 fall=1
  meas tran t90 when vdiff=lvl90 fall=1
  let overshoot_pct = (v_final - v_min)/swing*100
  let rise_ns = (t90 - t10)*1e9
  echo "overshoot_pct_r$&r_ohm = $&overshoot_pct"
  echo "rise_ns_r$&r_ohm = $&rise_ns"
  let run = run + 1
end
* the largest external resistance that keeps 100 MHz, by linear interpolation
if rext_max_ohm > 0
  echo "rext_max_ohm = $&rext_max_ohm"
else
  echo "error: the bandwidth stays above 100 MHz over the whole sweep or fails at once"
end
.endc
.end
