* ----------------------------------------------------------------------------
* supply.cir   vdd and vcm current awake and in power-down
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param pd_level = 0

vpd   pds 0 {vdd*pd_level}
iapd  0 apd dc 0
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
* awake
save vdd i(v.xtb.vsup) i(v.xtb.vvcm) xtb.xdut.xcore.rdy
tran 1n 1u
let rdy_v = v(xtb.xdut.xcore.rdy)
let vddv = v(vdd)
meas tran rdy_end find rdy_v at=1u
if rdy_end < vddv[0]/2
  echo "error: rdy is low, the channel is held"
else
  let psup = -v(vdd)*i(v.xtb.vsup)
  meas tran p_avg avg psup from=0.5u to=1u
  let active_mw = p_avg*1e3
  echo "active_mw = $&active_mw"
  let icm = -i(v.xtb.vvcm)
  meas tran icm_avg avg icm from=0.5u to=1u
  let active_vcm_ua = icm_avg*1e6
  echo "active_vcm_ua = $&active_vcm_ua"
end

* power-down, from its own operating point
alterparam pd_level = 1
reset
tran 1n 300n
let isup = -i(v.xtb.vsup)
meas tran i_avg avg isup from=200n to=300n
let pd_ua = i_avg*1e6
echo "pd_ua = $&pd_ua"
let icm = -i(v.xtb.vvcm)
meas tran icm_pd avg icm from=200n to=300n
let pd_vcm_ua = icm_pd*1e6
echo "pd_vcm_ua = $&pd_vcm_ua"
.endc
