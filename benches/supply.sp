rumapdfront supply: active power and power-down current
* ----------------------------------------------------------------------------
* supply.sp   vdd current awake at code 0 and in power-down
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
save vdd i(v.xtb.vsup) xtb.xdut.xcore.rdy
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
end

* power-down, from its own operating point
alterparam pd_level = 1
reset
tran 1n 300n
let isup = -i(v.xtb.vsup)
meas tran i_avg avg isup from=200n to=300n
let pd_ua = i_avg*1e6
echo "pd_ua = $&pd_ua"
.endc
.end
