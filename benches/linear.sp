rumapdfront linear: DC transfer and 1 dB compression
* ----------------------------------------------------------------------------
* linear.sp   APD current swept from 0 to 400 uA, code 0
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

vpd   pds 0 0
iapd  0 apd dc 0
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn xtb.xdut.xcore.rdy vdd
op
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo "error: rdy is low, the channel is held"
  quit 1
end
dc iapd 0 400u 1u
let vdiff = v(outp) - v(outn)
let zt = -deriv(vdiff)
let zt_small = zt[2]
let zt_1db = zt_small*0.891251
meas dc i_1db when zt=zt_1db fall=1
meas dc out_1db find v(outp) when zt=zt_1db fall=1
let i_1db_ua = i_1db*1e6
echo "zt_small_ohm = $&zt_small"
echo "i_1db_ua = $&i_1db_ua"
echo "out_1db_v = $&out_1db"
.endc
.end
