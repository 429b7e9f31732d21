cgm_bias start-up from an all-zero supply
* ----------------------------------------------------------------------------
* startup.sp   constant-gm bias start-up time
* ----------------------------------------------------------------------------

* ---- supply and generator --------------------------------------------------
vsup   vdd      0    pwl(0 0 10n 0 110n {vdd})
vtie   bias_en  vdd  0
xbias  vdd 0 bias_en vdd vbp vbc vbtp vbtn rdy cgm_bias

* core current monitor
xmon   imon vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
vmon   imon 0 0

* ---- channel loads ---------------------------------------------------------
* PMOS loads of both tia on vbp
xlp0   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp1   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp2   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp3   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp4   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp5   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp6   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp7   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp8   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp9   vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp10  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp11  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp12  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp13  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp14  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp15  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp16  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp17  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp18  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp19  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp20  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp21  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp22  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xlp23  vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* cascodes of both tia on vbc
xlc0   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc1   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc2   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc3   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc4   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc5   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc6   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc7   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc8   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc9   0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc10  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc11  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc12  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc13  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc14  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlc15  0 vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* trim DAC sources and sinks
xlt0   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt1   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt2   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt3   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt4   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt5   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt6   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt7   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt8   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt9   vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt10  vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt11  vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt12  vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt13  vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xlt14  vdd vbtp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xln0   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln1   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln2   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln3   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln4   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln5   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln6   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln7   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln8   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln9   0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln10  0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln11  0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln12  0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln13  0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1
xln14  0 vbtn 0 0 sg13_lv_nmos w=1u l=4u ng=1

* ---- transient and measurement ---------------------------------------------
.control
set num_threads=1
tran 1n 3u uic
let icore = i(vmon)

* A failed meas keeps the old value, so every result starts at a sentinel.
let vend = -1
let tsup = -1
let ifinal = -1
let tsettle = -1
let rdyend = -1
meas tran vend find v(vdd) at=3u
let vfull = 0.99*vend
meas tran tsup when v(vdd)=vfull rise=1
meas tran ifinal avg icore from=2.6u to=3u

* I_U spans about 33 to 77 uA over the corners, so a window of 30 to 100 uA
* separates a running core from a dead or partly started one. A core that is
* not running at the end has not started within the run, so the run's length
* after the supply settled is printed as a lower bound, which fails the row.
if tsup <= 0
  echo "supply did not settle, no figure"
  quit 1
end
let start_us = (3u - tsup)*1e6
let started = 1
if ( ifinal < 30u ) | ( ifinal > 100u )
  echo "core current out of range at the end: not started within the run"
  let started = 0
end
meas tran rdyend find v(rdy) at=3u
if rdyend < 0.9*vend
  echo "rdy is low at the end: not started within the run"
  let started = 0
end
if started > 0
  let ierr = abs(icore - ifinal)/ifinal
  meas tran tsettle when ierr=0.01 fall=last
  if ( tsettle > tsup ) & ( tsettle <= 2.5u )
    let start_us = (tsettle - tsup)*1e6
  else
    echo "core current not settled within 1 % by 2.5 us"
  end
end
echo "start_us = $&start_us"
.endc
.end
