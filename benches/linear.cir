* ----------------------------------------------------------------------------
* linear.cir   DC transfer and 1 dB deviation, code 0
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.param linear_stop = 400u

* the sweep's end, read in the control block
vstop stop 0 {linear_stop}

vpd   pds 0 0
iapd  0 apd dc 0
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
save outp outn xtb.xdut.xcore.rdy vdd stop
op
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo "error: rdy is low, the channel is held"
  quit 1
end
let stop = v(stop)
dc iapd 0 $&stop 1u
let vdiff = v(outp) - v(outn)
let zt = -deriv(vdiff)
let zt_small = zt[2]

* The incremental transimpedance may bend up (gm rises with the signal)
* before it falls, so its distance from the small-signal value is taken
* in dB either way. The sweep runs far enough to clip.
let deviation = abs(20*log10(zt/zt_small))
meas dc i_1db when deviation=1 rise=1
let i_1db_ua = i_1db*1e6
let zt_end = zt[length(zt) - 1]
meas dc out_1db find v(outp) at=i_1db
echo "zt_small_ohm = $&zt_small"
echo "i_1db_ua = $&i_1db_ua"
echo "out_1db_v = $&out_1db"
.endc
