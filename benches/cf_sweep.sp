rumapdfront cf_sweep: bandwidth and Q against feedback capacitance
* ----------------------------------------------------------------------------
* cf_sweep.sp   added capacitance across the main Rf and Cf
* ----------------------------------------------------------------------------
* Q and f0 of a two-pole fit through the -3 dB and -10 dB points of |Zt|.
* With x = f/f0, 1/|H|^2 = 1 + (1/Q^2 - 2) x^2 + x^4, which is linear in
* b = (1/Q^2 - 2)/f0^2 and c = 1/f0^4.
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
vlg   slg 0 {vdd*lg}
xdlg  slg lg vddl 0 drive
iapd  0 apd dc 0 ac 1
xapd  apd 0 apd_model
xload outp outn 0 out_load
cadd  summ outp {cf_add}
xdut  apd summ outp outn outp outn pd lg trim0 trim1 trim2 trim3 trim4 vcm vdd 0
+     rumapdfront_core

.control
save outp outn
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
  meas ac zt_1meg find zmag at=1meg
  let zt_ref = zt_1meg/sqrt(2)
  let zt_ten = zt_1meg/sqrt(10)
  meas ac f3db when zmag=zt_ref fall=last
  meas ac f10db when zmag=zt_ten fall=last
  let ratio = (f10db/f3db)^2
  let c4 = (9 - ratio)/(f10db^4 - f3db^2*f10db^2)
  let b2 = (1 - c4*f3db^4)/f3db^2
  let f0 = c4^(-0.25)
  let q = 1/sqrt(b2*f0^2 + 2)
  let bw_mhz = f3db/1e6
  let f0_mhz = f0/1e6
  echo "bw_mhz_cf$&c_ff = $&bw_mhz"
  echo "f0_mhz_cf$&c_ff = $&f0_mhz"
  echo "q_cf$&c_ff = $&q"
  let run = run + 1
end
.endc
.end
