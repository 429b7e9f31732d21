cgm_bias trim reference restarted from its second state and from zero
* ----------------------------------------------------------------------------
* ref_restart.sp   trim reference recovery from the false state
* ----------------------------------------------------------------------------
.include benches/harness.spice

* ---- start states ----------------------------------------------------------
* start = 1: supply up, vbtp held at vbtp_start through the transient's
* initial solve. start = 0: the supply ramps from zero with every node at zero.
.param start      = 1
.param vbtp_start = 0
.param vdd_start  = {start*vdd}

* ---- supply, control logic and generator ------------------------------------
vsup   vdd   0  pwl(0 {vdd_start} 10n {vdd_start} 110n {vdd})
vlog   vddl  0  {vdd}
vpd    pds   0  0
vlg    lgs   0  0
xdpd   pds pd vddl 0 drive
xdlg   lgs lg vddl 0 drive
xtrim  trim0 trim1 trim2 trim3 trim4 vddl 0 trim_drive

xctrl  bias_en hold hold_b lg pd range_low range_low_b rdy snk_en0 snk_en1 snk_en2 snk_en3
+      src_en_b0 src_en_b1 src_en_b2 src_en_b3 trim0 trim1 trim2 trim3 trim4 0 vdd ctrl
xbias  vdd 0 bias_en range_low_b vbp vbc vbtp vbtn rdy cgm_bias
xdac   sumr vbtp vbtn src_en_b0 src_en_b1 src_en_b2 src_en_b3
+      snk_en0 snk_en1 snk_en2 snk_en3 range_low range_low_b vdd 0 trim_dac

* estimated wiring between blocks, as in the macro
xwvbp  vbp  0 cap_cmim w=3.6u l=3.6u
xwvbc  vbc  0 cap_cmim w=3.6u l=3.6u
xwvbtp vbtp 0 cap_cmim w=2.6u l=2.6u
xwvbtn vbtn 0 cap_cmim w=2.6u l=2.6u
xwsumr sumr 0 cap_cmim w=2.6u l=2.6u

* ---- replica summing node --------------------------------------------------
* The replica at DC: its PMOS loads, cascodes and input units in one stack,
* with out tied to sum through Rf, which carries no DC current.
xrl0   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl1   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl2   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl3   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl4   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl5   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl6   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrl7   sumr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrc0   sumr vbc rd0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc1   sumr vbc rd1 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc2   sumr vbc rd2 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc3   sumr vbc rd3 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc4   sumr vbc rd4 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc5   sumr vbc rd5 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc6   sumr vbc rd6 0 sg13_lv_nmos w=40u l=0.25u ng=8
xrc7   sumr vbc rd7 0 sg13_lv_nmos w=40u l=0.25u ng=8
xri0   rd0 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri1   rd1 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri2   rd2 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri3   rd3 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri4   rd4 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri5   rd5 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri6   rd6 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xri7   rd7 sumr 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* ---- main amplifier's bias gates -------------------------------------------
xlp0   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp1   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp2   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp3   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp4   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp5   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp6   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp7   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlc0   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc1   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc2   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc3   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc4   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc5   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc6   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8
xlc7   0 vbc 0 0 sg13_lv_nmos w=40u l=0.25u ng=8

* ---- vbtp forced for the map of states, open otherwise -----------------------
vforce fx    0  0
rforce vbtp  fx 1e12

.ic v(vbtp)={start*vbtp_start}
.nodeset v(xbias.a)=0.7

* ---- runs ------------------------------------------------------------------
* The code reaches the generator only through the DAC's gates on vbtp and
* vbtn, so the generator's states do not depend on it. Each code is run all
* the same, with the DAC switched as the control logic sets it.
.control
set num_threads=1

* With both diodes off the two branches are equal resistors, so node a and
* node b move together and only the OTA's offset decides which way vbtp goes.
* An offset in the sign that raises vbtp makes the second state, held by the
* kick where its detector lets go. MIB's threshold is raised by 15 mV, about
* 3.8 sigma of the pair's kit mismatch. The larger the offset, the nearer to
* V_BE the detector must hold the kick.
let ota_offset = 0.015

foreach k 15 0 -15
  alterparam code = $k

* normal level
  alterparam start = 1
  reset
  alter @n.xbias.xmib.nsg13_lv_nmos[delvto] = $&ota_offset
  op
  let a_normal = v(xbias.a)
  let vbtp_normal = v(vbtp)
  let sweep_from = vbtp_normal
  let check_from = vbtp_normal + 0.02
  let sweep_to = v(vdd)
  let vbtp_high = vbtp_normal + 0.1
  set a_normal_s = $&a_normal
  set vbtp_high_s = $&vbtp_high
  set check_from_s = $&check_from
  echo "code $k: normal node a $&a_normal V, vbtp $&vbtp_normal V"

* Map of states: vbtp forced from its normal level up to vdd. Where the
* current into the source turns from positive to negative more than 20 mV
* above the normal level, the generator holds vbtp by itself in a second
* state, which a DC solve can land in. Its node a counts against the row,
* and the transient starts there, or 0.1 V above the normal level where
* there is none. The sweep begins on the normal state because a first
* point far above it may not converge.
  alter rforce = 1e-3
  delete all
  save i(vforce) vbtp xbias.a
  dc vforce $&sweep_from $&sweep_to 2.5m
  let vbtp_start = $vbtp_high_s
  let a_error_mv = 0
  let drive = i(vforce)
  let points = length(drive)
  let j = 1
  while j < points
    if drive[j-1] > 0 & drive[j] <= 0
      if v(vbtp)[j] > $check_from_s
        let vbtp_start = v(vbtp)[j]
        let a_state = v(xbias.a)[j]
        let a_error_mv = abs(a_state - $a_normal_s)*1e3
        echo "code $k: second state at vbtp $&vbtp_start V, node a $&a_state V"
      end
    end
    let j = j + 1
  end
  echo "a_error_mv = $&a_error_mv"
  set vbtp_start_s = $&vbtp_start

  foreach s 1 0
    alterparam start = $s
    alterparam vbtp_start = $vbtp_start_s
    reset
    alter @n.xbias.xmib.nsg13_lv_nmos[delvto] = $&ota_offset
    delete all
    save xbias.a vbtp xbias.kick
    tran 2n 2.1u
    let last = length(time) - 1
    let t_end = time[last]
    let a_end = v(xbias.a)[last]
    let a_first = v(xbias.a)[0]
    let a_ref = $a_normal_s
    let a_error_mv = abs(a_end - a_ref)*1e3
    if t_end < 2.1u
      echo "code $k, start $s: run ended at $&t_end s"
      quit 1
    end
    echo "code $k, start $s: node a from $&a_first V to $&a_end V"
    echo "a_error_mv = $&a_error_mv"
  end
end
.endc
.end
