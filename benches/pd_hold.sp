rumapdfront pd_hold: input clamp and output hold in power-down
* ----------------------------------------------------------------------------
* pd_hold.sp   10 uA DC, then 1 mA and 5 mA pulses, with pd high
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

vpd   pds 0 {vdd}
iapd  0 apd pwl(0 10u 1u 10u 1.001u 1m 1.02u 1m 1.021u 10u 1.5u 10u 1.501u 5m 1.52u 5m 1.521u 10u)
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn vdd vcm xtb.vcms xtb.xdut.summ
tran 1n 2u
let vdiff = v(outp) - v(outn)
let dp = abs(v(outp) - v(vcm))
let dn = abs(v(outn) - v(vcm))
meas tran dp_max max dp from=0.8u to=1u
meas tran dn_max max dn from=0.8u to=1u
meas tran vdiff_avg avg vdiff from=0.8u to=1u
meas tran vcm_pin avg v(vcm) from=0.8u to=1u
meas tran sum_peak max v(xtb.xdut.summ) from=1u to=1.1u
meas tran sum_peak_5ma max v(xtb.xdut.summ) from=1.5u to=1.6u
meas tran vcm_pin_peak max v(vcm) from=1u to=2u
meas tran vdd_v find v(vdd) at=1u
let hold_out_mv = dp_max*1e3
if dn_max > dp_max
  let hold_out_mv = dn_max*1e3
end
let hold_vdiff_mv = abs(vdiff_avg)*1e3
let sum_headroom_mv = (vdd_v - sum_peak)*1e3
let sum_headroom_5ma_mv = (vdd_v - sum_peak_5ma)*1e3
let sp = abs(v(outp) - v(xtb.vcms))
let sn = abs(v(outn) - v(xtb.vcms))
meas tran sp_max max sp from=0.8u to=1u
meas tran sn_max max sn from=0.8u to=1u
let hold_source_mv = sp_max*1e3
if sn_max > sp_max
  let hold_source_mv = sn_max*1e3
end
echo "vcm_pin_v = $&vcm_pin"
echo "sum_peak_v = $&sum_peak"
echo "hold_out_mv = $&hold_out_mv"
echo "hold_vdiff_mv = $&hold_vdiff_mv"
echo "sum_headroom_mv = $&sum_headroom_mv"
echo "sum_headroom_5ma_mv = $&sum_headroom_5ma_mv"
echo "vcm_pin_peak_v = $&vcm_pin_peak"
echo "hold_source_mv = $&hold_source_mv"
.endc
.end
