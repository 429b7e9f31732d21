* ----------------------------------------------------------------------------
* harness.spice   bench fixture around the macro
* ----------------------------------------------------------------------------

* ---- trim code to pins -----------------------------------------------------
* code is signed, -15 to 15; trim4 high for negative codes
.param code      = 0

* ---- gain range ------------------------------------------------------------
* lg = 1 selects the low range; a deck sets it after this file. At
* lg_time the pin turns to the other range, by default long after any run.
.param lg        = 0
.param lg_time   = 1

* ---- logic driver ----------------------------------------------------------
* two kit inverters give every logic pin a real edge and source impedance
.subckt drive in out vddl vss
xinv1 mid in  vddl vss sg13g2_inv_1
xinv2 out mid vddl vss sg13g2_inv_1
.ends drive

.subckt trim_drive trim0 trim1 trim2 trim3 trim4 vddl vss
* The code is a voltage on kin, so a DC sweep of vcode steps through the
* codes from one solution to the next, while .param code sets it elsewhere.
vcode kin vss {code}
bb0 s0 vss v = {vdd}*(min(floor(abs(v(kin)) + 0.5), 15) - 2*floor(min(floor(abs(v(kin)) + 0.5), 15)/2))
bb1 s1 vss v = {vdd}*(floor(min(floor(abs(v(kin)) + 0.5), 15)/2) - 2*floor(min(floor(abs(v(kin)) + 0.5), 15)/4))
bb2 s2 vss v = {vdd}*(floor(min(floor(abs(v(kin)) + 0.5), 15)/4) - 2*floor(min(floor(abs(v(kin)) + 0.5), 15)/8))
bb3 s3 vss v = {vdd}*floor(min(floor(abs(v(kin)) + 0.5), 15)/8)
bb4 s4 vss v = {vdd}*(v(kin) < -0.5 ? 1 : 0)
xd0 s0 trim0 vddl vss drive
xd1 s1 trim1 vddl vss drive
xd2 s2 trim2 vddl vss drive
xd3 s3 trim3 vddl vss drive
xd4 s4 trim4 vddl vss drive
.ends trim_drive

* ---- APD and loads ---------------------------------------------------------
* the photodiode's own capacitance and shunt; the discriminator loads each output
.subckt apd_model apd vss
cpd apd vss 1p
rpd apd vss 10meg
.ends apd_model

.subckt out_load outp outn vss
clp outp vss 150f
cln outn vss 150f
.ends out_load

* ---- testbed ---------------------------------------------------------------
* The macro with its loads, logic drivers and supplies. vddl feeds the
* logic drivers, so vdd carries only the macro's current. vcm comes through
* 1 kohm. Decks add the APD model and drive pds (pd ahead of its driver)
* and the APD current.
.subckt testbed apd outp outn pds vdd vcm vss
vsup  vdd  vss {vdd}
vlog  vddl vss {vdd}
vvcm  vcms vss {vcm}
rvcm  vcms vcm 1k
xdpd  pds pd vddl vss drive
xtrim trim0 trim1 trim2 trim3 trim4 vddl vss trim_drive
vlg   slg  vss pwl(0 {vdd*lg} {lg_time} {vdd*lg} {lg_time + 1n} {vdd*(1 - lg)})
xdlg  slg lg vddl vss drive
xload outp outn vss out_load
xdut  apd outp outn pd lg trim0 trim1 trim2 trim3 trim4 vcm vdd vss rumapdfront
.ends testbed
