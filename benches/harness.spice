* ----------------------------------------------------------------------------
* harness.spice   bench fixture around the macro
* ----------------------------------------------------------------------------

* ---- trim code to pins -----------------------------------------------------
* code is signed, -15 to 15; trim4 high for negative codes
.param code      = 0
.param trim_mag  = {min(abs(code), 15)}
.param trim_b0   = {trim_mag - 2*floor(trim_mag/2)}
.param trim_b1   = {floor(trim_mag/2) - 2*floor(trim_mag/4)}
.param trim_b2   = {floor(trim_mag/4) - 2*floor(trim_mag/8)}
.param trim_b3   = {floor(trim_mag/8)}
.param trim_sign = {code < 0 ? 1 : 0}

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
* Each bit is a source of 0 or 1 V, scaled to vdd by a linear source, so a
* bench can set the code with alter, without expanding the netlist again.
vb0 b0 vss {trim_b0}
vb1 b1 vss {trim_b1}
vb2 b2 vss {trim_b2}
vb3 b3 vss {trim_b3}
vb4 b4 vss {trim_sign}
es0 s0 vss b0 vss {vdd}
es1 s1 vss b1 vss {vdd}
es2 s2 vss b2 vss {vdd}
es3 s3 vss b3 vss {vdd}
es4 s4 vss b4 vss {vdd}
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
