* ----------------------------------------------------------------------------
* loop.cir   Tian probes at fbp and fbn, code 0
* ----------------------------------------------------------------------------
* Each probe is a voltage source from the feedback end (fb) to the amplifier
* output and a current source into fb. Two ac runs, one injecting voltage and
* one current, give the return ratio T; the phase margin is 180 deg plus its
* phase where |T| = 1. bypass = 1 moves the APD model from apd to the summing
* node, which takes R_Q out of the loop.
.include spice/rumapdfront.spice
.include benches/harness.spice

.param vac_m  = 0
.param iac_m  = 0
.param vac_r  = 0
.param iac_r  = 0
.param bypass = 0

vsup  vdd  0 {vdd}
vlog  vddl 0 {vdd}
vvcm  vcms 0 {vcm}
rvcm  vcms vcm 1k
vpd   pds 0 0
xdpd  pds pd vddl 0 drive
xtrim trim0 trim1 trim2 trim3 trim4 vddl 0 trim_drive
vlg   slg 0 {vdd*lg}
xdlg  slg lg vddl 0 drive
cpda  apd  0 {max(1p*(1 - bypass), 1e-18)}
rpda  apd  0 10meg
cpds  summ 0 {max(1p*bypass, 1e-18)}
xload outp outn 0 out_load

vprm  fbp outp dc 0 ac {vac_m}
iprm  0 fbp dc 0 ac {iac_m}
vprr  fbn outn dc 0 ac {vac_r}
iprr  0 fbn dc 0 ac {iac_r}
xdut  apd summ outp outn fbp fbn pd lg trim0 trim1 trim2 trim3 trim4 vcm vdd 0
+     rumapdfront_core

.control
op
let rdy_v = v(xdut.rdy)
if rdy_v < v(vdd)/2
  echo "error: rdy is low, the channel is held"
  quit 1
end

* ---- main with R_Q ---------------------------------------------------------
alterparam vac_m = 1
reset
ac dec 50 1meg 20g
let vx1 = v(fbp)
let ix1 = i(vprm)
alterparam vac_m = 0
alterparam iac_m = 1
reset
ac dec 50 1meg 20g
let vx2 = v(fbp)
let ix2 = i(vprm)
let t = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let ph = 180/pi*cph(t)
meas ac fc when vdb(t)=0 fall=1
meas ac ph_c find ph at=fc
let pm_main_deg = 180 + ph_c
echo "pm_main_deg = $&pm_main_deg"

* ---- main with R_Q bypassed ------------------------------------------------
alterparam iac_m = 0
alterparam vac_m = 1
alterparam bypass = 1
reset
ac dec 50 1meg 20g
let vx1 = v(fbp)
let ix1 = i(vprm)
alterparam vac_m = 0
alterparam iac_m = 1
reset
ac dec 50 1meg 20g
let vx2 = v(fbp)
let ix2 = i(vprm)
let t = -1/(1 - 1/(2*(ac3.ix1*vx2 - ac3.vx1*ix2) + ac3.vx1 + ix2))
let ph = 180/pi*cph(t)
meas ac fc when vdb(t)=0 fall=1
meas ac ph_c find ph at=fc
let pm_bypass_deg = 180 + ph_c
let pm_shift_deg = abs(ac2.pm_main_deg - pm_bypass_deg)
echo "pm_bypass_deg = $&pm_bypass_deg"
echo "pm_shift_deg = $&pm_shift_deg"

* ---- replica ---------------------------------------------------------------
alterparam iac_m = 0
alterparam bypass = 0
alterparam vac_r = 1
reset
ac dec 50 1meg 20g
let vx1 = v(fbn)
let ix1 = i(vprr)
alterparam vac_r = 0
alterparam iac_r = 1
reset
ac dec 50 1meg 20g
let vx2 = v(fbn)
let ix2 = i(vprr)
let t = -1/(1 - 1/(2*(ac5.ix1*vx2 - ac5.vx1*ix2) + ac5.vx1 + ix2))
let ph = 180/pi*cph(t)
meas ac fc when vdb(t)=0 fall=1
meas ac ph_c find ph at=fc
let pm_replica_deg = 180 + ph_c
echo "pm_replica_deg = $&pm_replica_deg"
.endc
