rumapdfront dac_step: code-to-code step of the trim DAC in both ranges
* ----------------------------------------------------------------------------
* dac_step.sp   step linearity of the trim DAC alone
* ----------------------------------------------------------------------------
* The DAC alone, its output held at vcm. vbtp comes from a PT diode at I_T,
* vbtn from one PT unit into an NT diode as in the generator. One swept
* source sets the signed code, and B-sources decode it into the enables.
.param i_t = 0.4u
.param low = 0

vsup  vdd  0 {vdd}
vout  out  0 {vcm}
iref  vbtp 0 {i_t}
xref  vbtp vbtp vdd  vdd sg13_lv_pmos w=1u l=4u ng=1
xtp   vbtn vbtp vdd  vdd sg13_lv_pmos w=1u l=4u ng=1
xtn   vbtn vbtn 0    0   sg13_lv_nmos w=1u l=4u ng=1

* ---- code decoder ----------------------------------------------------------
vcode code 0 0
brl   range_low   0 v = {vdd * low}
brlb  range_low_b 0 v = {vdd * (1 - low)}
bsp0  src_en_b0 0 v = {vdd} * (1 - u(v(code) - 0.5) * (floor(abs(v(code)) + 0.5) - 2 * floor(abs(v(code)) / 2 + 0.25)))
bsp1  src_en_b1 0 v = {vdd} * (1 - u(v(code) - 0.5) * (floor(abs(v(code)) / 2 + 0.25) - 2 * floor(abs(v(code)) / 4 + 0.125)))
bsp2  src_en_b2 0 v = {vdd} * (1 - u(v(code) - 0.5) * (floor(abs(v(code)) / 4 + 0.125) - 2 * floor(abs(v(code)) / 8 + 0.0625)))
bsp3  src_en_b3 0 v = {vdd} * (1 - u(v(code) - 0.5) * (floor(abs(v(code)) / 8 + 0.0625) - 2 * floor(abs(v(code)) / 16 + 0.03125)))
bsn0  snk_en0   0 v = {vdd} * u(-v(code) - 0.5) * (floor(abs(v(code)) + 0.5) - 2 * floor(abs(v(code)) / 2 + 0.25))
bsn1  snk_en1   0 v = {vdd} * u(-v(code) - 0.5) * (floor(abs(v(code)) / 2 + 0.25) - 2 * floor(abs(v(code)) / 4 + 0.125))
bsn2  snk_en2   0 v = {vdd} * u(-v(code) - 0.5) * (floor(abs(v(code)) / 4 + 0.125) - 2 * floor(abs(v(code)) / 8 + 0.0625))
bsn3  snk_en3   0 v = {vdd} * u(-v(code) - 0.5) * (floor(abs(v(code)) / 8 + 0.0625) - 2 * floor(abs(v(code)) / 16 + 0.03125))

xdut  out vbtp vbtn src_en_b0 src_en_b1 src_en_b2 src_en_b3 snk_en0 snk_en1 snk_en2 snk_en3
+     range_low range_low_b vdd 0 trim_dac

* ---- sweeps ----------------------------------------------------------------
* The worst step of each range against its mean step, -15 to +15. Positive
* codes source current into out.
.control
set range = main
foreach level 0 1
  alterparam low = $level
  reset
  dc vcode -15 15 1
  let iout = i(vout)
  let steps = iout[1,30] - iout[0,29]
  let mean = (iout[30] - iout[0]) / 30
  let dnl = 100 * vecmax(abs(steps / mean - 1))
  let step_na = mean * 1e9
  let zero_na = iout[15] * 1e9
  echo "step_{$range}_na = $&step_na"
  echo "zero_{$range}_na = $&zero_na"
  echo "dnl_pct = $&dnl"
  set range = low
end
.endc
.end
