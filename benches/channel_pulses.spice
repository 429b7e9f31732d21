* ----------------------------------------------------------------------------
* channel_pulses.spice   wake-up, trim code +5, three 10 uA pulses
* ----------------------------------------------------------------------------
* The deck names the node of rdy in the shell variable rdy_node first.
.param t_rel = 100n

vpd   pds 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+1n} 0)
iapd  0 apd pulse(0 10u 1.5u 1n 1n 19n 200n 3)
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
* a code of +5 exercises the trim path; the pulse height does not depend on it
alterparam code = 5
reset
save outp outn vdd $rdy_node
tran 0.5n 2.2u
let rdy_v = v($rdy_node)
let vdiff = v(outp) - v(outn)
meas tran rdy_end find rdy_v at=2.2u
meas tran vdd_end find v(vdd) at=2.2u
if rdy_end < vdd_end/2
  echo "error: rdy is low, the channel is held"
else
  let pulse = 0
  while pulse < 3
    let t_on = 1.5u + pulse*200n
    let t_base0 = t_on - 20n
    let t_top0 = t_on + 12n
    let t_top1 = t_on + 19n
    let v_base = 0
    let v_top = 0
    meas tran v_base avg vdiff from=$&t_base0 to=$&t_on
    meas tran v_top avg vdiff from=$&t_top0 to=$&t_top1
    let height = v_base - v_top
    if height > 0
      let pulse_dbohm = 20*log10(height/10u)
      echo "pulse_dbohm = $&pulse_dbohm"
    else
      echo "error: pulse $&pulse moved vdiff the wrong way"
    end
    let pulse = pulse + 1
  end
end
.endc
