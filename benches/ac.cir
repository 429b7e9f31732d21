* ----------------------------------------------------------------------------
* ac.cir   small-signal transimpedance and bandwidth, code 0
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

vpd   pds 0 0
iapd  0 apd dc 0 ac 1
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
op
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo "error: rdy is low, the channel is held"
  quit 1
end

ac dec 100 100k 3g
let zt = mag(v(outp) - v(outn))
wrdata ac_curve.dat zt
meas ac zt_1meg find zt at=1meg
let zt_ref = zt_1meg/sqrt(2)
meas ac f3db when zt=zt_ref fall=last
if f3db > 0
  let zt_dbohm = 20*log10(zt_1meg)
  let bw_mhz = f3db/1e6
  echo "zt_dbohm = $&zt_dbohm"
  echo "bw_mhz = $&bw_mhz"
end
.endc
