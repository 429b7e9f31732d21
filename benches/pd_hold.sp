rumapdfront pd_hold: input clamp and output hold in power-down
* ----------------------------------------------------------------------------
* pd_hold.sp   10 uA DC, then a 1 mA 20 ns pulse, with pd high
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

vpd   pds 0 {vdd}
iapd  0 apd pwl(0 10u 1u 10u 1.001u 1m 1.02u 1m 1.021u 10u)
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn vdd vcm xtb.xdut.summ
tran 1n 1.5u
let vdiff = v(outp) - v(outn)
let dp = abs(v(outp) - v(vcm))
let dn = abs(v(outn) - v(vcm))
meas tran dp_max max dp from=0.8u to=1u
meas tran dn_max max dn from=0.8u to=1u
meas tran vdiff_avg avg vdiff from=0.8u to=1u
meas tran vcm_pin avg v(vcm) from=0.8u to=1u
meas tran sum_peak max v(xtb.xdut.summ) from=1u to=1.1u
meas tran vdd_v find v(vdd) at=1u
let hold_out_mv = dp_max*1e3
if dn_max > dp_max
  let hold_out_mv = dn_max*1e3
end
let hold_vdiff_mv = abs(vdiff_avg)*1e3
let sum_headroom_mv = (vdd_v - sum_peak)*1e3
echo "vcm_pin_v = $&vcm_pin"
echo "sum_peak_v = $&sum_peak"
echo "hold_out_mv = $&hold_out_mv"
echo "hold_vdiff_mv = $&hold_vdiff_mv"
echo "sum_headroom_mv = $&sum_headroom_mv"
.endc
.end
