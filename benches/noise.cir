* ----------------------------------------------------------------------------
* noise.cir   .noise of outp - outn referred to the APD current, code 0
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

vpd   pds 0 0
iapd  0 apd dc 0 ac 1
xapd  apd 0 apd_model
xtb   apd outp outn pds vdd vcm 0 testbed

.control
op
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo "error: rdy is low, the channel is held"
  quit 1
end
noise v(outp, outn) iapd dec 20 1k 100meg 1
setplot noise1
wrdata noise_curve.dat inoise_spectrum
setplot noise2
let inoise_na = inoise_total*1e9
echo "inoise_na = $&inoise_na"
.endc
