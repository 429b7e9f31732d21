rumapdfront pair_hold: hold switch resistance of the drawn pair
* ----------------------------------------------------------------------------
* pair_hold.sp   resistance from each held node to vcm, hold high
* ----------------------------------------------------------------------------
* The pair alone, held as in power-down: bias gates parked, hold at vdd.
* A 1 uA test current into one node at a time gives its resistance to vcm.
.param i_outp = 0
.param i_outn = 0
.param i_summ = 0
.param i_sumr = 0

vsup  vdd    0 {vdd}
vhold hold   0 {vdd}
vholb hold_b 0 0
vlow  range_low 0 0
vlowb range_low_b 0 {vdd}
vvcm  vcm    0 {vcm}
vvbp  vbp    0 {vdd}
vvbc  vbc    0 0
rpd   apd    0 10meg
cpd   apd    0 1p
clp   outp   0 150f
cln   outn   0 150f
iop   0 outp {i_outp}
ion   0 outn {i_outn}
ism   0 summ {i_summ}
isr   0 sumr {i_sumr}
xdut  apd summ sumr outp outn outp outn vbp vbc hold hold_b range_low range_low_b vcm
+     vdd 0 tia_pair

.control
let worst = 0
foreach node outp outn summ sumr
  alterparam i_{$node} = 1u
  reset
  op
  let r_kohm = (v($node) - v(vcm))/1u/1e3
  echo "r_{$node}_kohm = $&r_kohm"
  if r_kohm > worst
    let worst = r_kohm
  end
  alterparam i_{$node} = 0
end
echo "hold_kohm = $&worst"
.endc
.end
