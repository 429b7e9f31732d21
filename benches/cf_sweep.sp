rumapdfront cf_sweep: bandwidth and Q against feedback capacitance
* ----------------------------------------------------------------------------
* cf_sweep.sp   added capacitance across the main Rf and Cf
* ----------------------------------------------------------------------------
* Q is read from the closed-loop response: at the frequency where its phase
* has turned by 90 deg, |Zt| over its midband value is Q of the pair.
.include spice/rumapdfront.spice
.include benches/harness.spice

.param cf_add = 1e-18

vsup  vdd  0 {vdd}
vlog  vddl 0 {vdd}
vvcm  vcms 0 {vcm}
rvcm  vcms vcm 1k
vpd   pds 0 0
xdpd  pds pd vddl 0 drive
xtrim trim0 trim1 trim2 trim3 trim4 vddl 0 trim_drive
iapd  0 apd dc 0 ac 1
xapd  apd 0 apd_model
xload outp outn 0 out_load
cadd  summ outp {cf_add}
xdut  apd summ outp outn outp outn pd trim0 trim1 trim2 trim3 trim4 vcm vdd 0
+     rumapdfront_core

.control
compose clist values 1e-18 50f 100f 150f 200f
let run = 0
while run < length(clist)
  let c = clist[run]
  let c_ff = floor(c*1e15)
  alterparam cf_add = $&c
  reset
  ac dec 100 100k 3g
  let zt = v(outp) - v(outn)
  let zmag = mag(zt)
  let ph = 180/pi*cph(zt)
  meas ac zt_1meg find zmag at=1meg
  meas ac ph_1meg find ph at=1meg
  let zt_ref = zt_1meg/sqrt(2)
  let ph_ref = ph_1meg - 90
  meas ac f3db when zmag=zt_ref fall=last
  meas ac f90 when ph=ph_ref cross=1
  meas ac z90 find zmag at=f90
  let bw_mhz = f3db/1e6
  let q = z90/zt_1meg
  echo "bw_mhz_cf$&c_ff = $&bw_mhz"
  echo "q_cf$&c_ff = $&q"
  let run = run + 1
end
.endc
.end
