v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch  sign-magnitude current trim DAC} -600 -560 0 0 0.25 0.25 {}
C {opin.sym} -600 -400 0 0 {name=p0 lab=out}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=vbtp}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=vbtn}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=src_en_b0}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=src_en_b1}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=src_en_b2}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=src_en_b3}
C {ipin.sym} -600 -190 0 0 {name=p7 lab=snk_en0}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=snk_en1}
C {ipin.sym} -600 -130 0 0 {name=p9 lab=snk_en2}
C {ipin.sym} -600 -100 0 0 {name=p10 lab=snk_en3}
C {iopin.sym} -600 -70 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MPB w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l1 lab=vcasn}
C {lab_pin.sym} -320 300 0 0 {name=l2 lab=vbtp}
C {lab_pin.sym} -280 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=MNB w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 420 0 1 {name=l5 lab=vcasn}
C {lab_pin.sym} -320 450 0 0 {name=l6 lab=vcasn}
C {lab_pin.sym} -280 480 0 1 {name=l7 lab=vcasm}
C {lab_pin.sym} -280 450 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MND w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l9 lab=vcasm}
C {lab_pin.sym} -320 600 0 0 {name=l10 lab=vcasm}
C {lab_pin.sym} -280 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -280 600 0 1 {name=l12 lab=vss}
T {vcasn = V_GS(NT) + V_GS(cascode) at I_T.
Each sink unit then sees the drain voltage
of the diode that sets vbtn, to cancel the
NT unit output conductance (about 0.14 uS).} -520 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPU1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l13 lab=psrc1}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=vbtp}
C {lab_pin.sym} 220 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MPS1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -220 0 1 {name=l17 lab=out}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=src_en_b0}
C {lab_pin.sym} 220 -280 0 1 {name=l19 lab=psrc1}
C {lab_pin.sym} 220 -250 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNC1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l21 lab=out}
C {lab_pin.sym} 180 250 0 0 {name=l22 lab=vcasn}
C {lab_pin.sym} 220 280 0 1 {name=l23 lab=ncas1}
C {lab_pin.sym} 220 250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=ncas1}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=snk_en0}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=nmid1}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MNT1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l29 lab=nmid1}
C {lab_pin.sym} 180 550 0 0 {name=l30 lab=snk_en0}
C {lab_pin.sym} 220 580 0 1 {name=l31 lab=nsnk1}
C {lab_pin.sym} 220 550 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNU1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l33 lab=nsnk1}
C {lab_pin.sym} 180 700 0 0 {name=l34 lab=vbtn}
C {lab_pin.sym} 220 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPU2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l37 lab=psrc2}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=vbtp}
C {lab_pin.sym} 420 -430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MPS2 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l41 lab=out}
C {lab_pin.sym} 380 -250 0 0 {name=l42 lab=src_en_b1}
C {lab_pin.sym} 420 -280 0 1 {name=l43 lab=psrc2}
C {lab_pin.sym} 420 -250 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNC2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l45 lab=out}
C {lab_pin.sym} 380 250 0 0 {name=l46 lab=vcasn}
C {lab_pin.sym} 420 280 0 1 {name=l47 lab=ncas2}
C {lab_pin.sym} 420 250 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNS2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=ncas2}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=snk_en1}
C {lab_pin.sym} 420 430 0 1 {name=l51 lab=nmid2}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MNT2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l53 lab=nmid2}
C {lab_pin.sym} 380 550 0 0 {name=l54 lab=snk_en1}
C {lab_pin.sym} 420 580 0 1 {name=l55 lab=nsnk2}
C {lab_pin.sym} 420 550 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNU2 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l57 lab=nsnk2}
C {lab_pin.sym} 380 700 0 0 {name=l58 lab=vbtn}
C {lab_pin.sym} 420 730 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPU3 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l61 lab=psrc3}
C {lab_pin.sym} 580 -400 0 0 {name=l62 lab=vbtp}
C {lab_pin.sym} 620 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPS3 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -220 0 1 {name=l65 lab=out}
C {lab_pin.sym} 580 -250 0 0 {name=l66 lab=src_en_b1}
C {lab_pin.sym} 620 -280 0 1 {name=l67 lab=psrc3}
C {lab_pin.sym} 620 -250 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNC3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l69 lab=out}
C {lab_pin.sym} 580 250 0 0 {name=l70 lab=vcasn}
C {lab_pin.sym} 620 280 0 1 {name=l71 lab=ncas3}
C {lab_pin.sym} 620 250 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNS3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=ncas3}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=snk_en1}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=nmid3}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MNT3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l77 lab=nmid3}
C {lab_pin.sym} 580 550 0 0 {name=l78 lab=snk_en1}
C {lab_pin.sym} 620 580 0 1 {name=l79 lab=nsnk3}
C {lab_pin.sym} 620 550 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNU3 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l81 lab=nsnk3}
C {lab_pin.sym} 580 700 0 0 {name=l82 lab=vbtn}
C {lab_pin.sym} 620 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPU4 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l85 lab=psrc4}
C {lab_pin.sym} 780 -400 0 0 {name=l86 lab=vbtp}
C {lab_pin.sym} 820 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPS4 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l89 lab=out}
C {lab_pin.sym} 780 -250 0 0 {name=l90 lab=src_en_b2}
C {lab_pin.sym} 820 -280 0 1 {name=l91 lab=psrc4}
C {lab_pin.sym} 820 -250 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNC4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l93 lab=out}
C {lab_pin.sym} 780 250 0 0 {name=l94 lab=vcasn}
C {lab_pin.sym} 820 280 0 1 {name=l95 lab=ncas4}
C {lab_pin.sym} 820 250 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNS4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l97 lab=ncas4}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=snk_en2}
C {lab_pin.sym} 820 430 0 1 {name=l99 lab=nmid4}
C {lab_pin.sym} 820 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MNT4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l101 lab=nmid4}
C {lab_pin.sym} 780 550 0 0 {name=l102 lab=snk_en2}
C {lab_pin.sym} 820 580 0 1 {name=l103 lab=nsnk4}
C {lab_pin.sym} 820 550 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNU4 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l105 lab=nsnk4}
C {lab_pin.sym} 780 700 0 0 {name=l106 lab=vbtn}
C {lab_pin.sym} 820 730 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPU5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l109 lab=psrc5}
C {lab_pin.sym} 980 -400 0 0 {name=l110 lab=vbtp}
C {lab_pin.sym} 1020 -430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPS5 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 1 {name=l113 lab=out}
C {lab_pin.sym} 980 -250 0 0 {name=l114 lab=src_en_b2}
C {lab_pin.sym} 1020 -280 0 1 {name=l115 lab=psrc5}
C {lab_pin.sym} 1020 -250 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNC5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l117 lab=out}
C {lab_pin.sym} 980 250 0 0 {name=l118 lab=vcasn}
C {lab_pin.sym} 1020 280 0 1 {name=l119 lab=ncas5}
C {lab_pin.sym} 1020 250 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNS5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l121 lab=ncas5}
C {lab_pin.sym} 980 400 0 0 {name=l122 lab=snk_en2}
C {lab_pin.sym} 1020 430 0 1 {name=l123 lab=nmid5}
C {lab_pin.sym} 1020 400 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MNT5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l125 lab=nmid5}
C {lab_pin.sym} 980 550 0 0 {name=l126 lab=snk_en2}
C {lab_pin.sym} 1020 580 0 1 {name=l127 lab=nsnk5}
C {lab_pin.sym} 1020 550 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNU5 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l129 lab=nsnk5}
C {lab_pin.sym} 980 700 0 0 {name=l130 lab=vbtn}
C {lab_pin.sym} 1020 730 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPU6 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l133 lab=psrc6}
C {lab_pin.sym} 1180 -400 0 0 {name=l134 lab=vbtp}
C {lab_pin.sym} 1220 -430 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPS6 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 1 {name=l137 lab=out}
C {lab_pin.sym} 1180 -250 0 0 {name=l138 lab=src_en_b2}
C {lab_pin.sym} 1220 -280 0 1 {name=l139 lab=psrc6}
C {lab_pin.sym} 1220 -250 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNC6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l141 lab=out}
C {lab_pin.sym} 1180 250 0 0 {name=l142 lab=vcasn}
C {lab_pin.sym} 1220 280 0 1 {name=l143 lab=ncas6}
C {lab_pin.sym} 1220 250 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNS6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l145 lab=ncas6}
C {lab_pin.sym} 1180 400 0 0 {name=l146 lab=snk_en2}
C {lab_pin.sym} 1220 430 0 1 {name=l147 lab=nmid6}
C {lab_pin.sym} 1220 400 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MNT6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l149 lab=nmid6}
C {lab_pin.sym} 1180 550 0 0 {name=l150 lab=snk_en2}
C {lab_pin.sym} 1220 580 0 1 {name=l151 lab=nsnk6}
C {lab_pin.sym} 1220 550 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNU6 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l153 lab=nsnk6}
C {lab_pin.sym} 1180 700 0 0 {name=l154 lab=vbtn}
C {lab_pin.sym} 1220 730 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPU7 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l157 lab=psrc7}
C {lab_pin.sym} 1380 -400 0 0 {name=l158 lab=vbtp}
C {lab_pin.sym} 1420 -430 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MPS7 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l161 lab=out}
C {lab_pin.sym} 1380 -250 0 0 {name=l162 lab=src_en_b2}
C {lab_pin.sym} 1420 -280 0 1 {name=l163 lab=psrc7}
C {lab_pin.sym} 1420 -250 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNC7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l165 lab=out}
C {lab_pin.sym} 1380 250 0 0 {name=l166 lab=vcasn}
C {lab_pin.sym} 1420 280 0 1 {name=l167 lab=ncas7}
C {lab_pin.sym} 1420 250 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNS7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l169 lab=ncas7}
C {lab_pin.sym} 1380 400 0 0 {name=l170 lab=snk_en2}
C {lab_pin.sym} 1420 430 0 1 {name=l171 lab=nmid7}
C {lab_pin.sym} 1420 400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=MNT7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 1 {name=l173 lab=nmid7}
C {lab_pin.sym} 1380 550 0 0 {name=l174 lab=snk_en2}
C {lab_pin.sym} 1420 580 0 1 {name=l175 lab=nsnk7}
C {lab_pin.sym} 1420 550 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNU7 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l177 lab=nsnk7}
C {lab_pin.sym} 1380 700 0 0 {name=l178 lab=vbtn}
C {lab_pin.sym} 1420 730 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPU8 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l181 lab=psrc8}
C {lab_pin.sym} 1580 -400 0 0 {name=l182 lab=vbtp}
C {lab_pin.sym} 1620 -430 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MPS8 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 1 {name=l185 lab=out}
C {lab_pin.sym} 1580 -250 0 0 {name=l186 lab=src_en_b3}
C {lab_pin.sym} 1620 -280 0 1 {name=l187 lab=psrc8}
C {lab_pin.sym} 1620 -250 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MNC8 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l189 lab=out}
C {lab_pin.sym} 1580 250 0 0 {name=l190 lab=vcasn}
C {lab_pin.sym} 1620 280 0 1 {name=l191 lab=ncas8}
C {lab_pin.sym} 1620 250 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNS8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l193 lab=ncas8}
C {lab_pin.sym} 1580 400 0 0 {name=l194 lab=snk_en3}
C {lab_pin.sym} 1620 430 0 1 {name=l195 lab=nmid8}
C {lab_pin.sym} 1620 400 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 550 0 0 {name=MNT8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l197 lab=nmid8}
C {lab_pin.sym} 1580 550 0 0 {name=l198 lab=snk_en3}
C {lab_pin.sym} 1620 580 0 1 {name=l199 lab=nsnk8}
C {lab_pin.sym} 1620 550 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MNU8 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l201 lab=nsnk8}
C {lab_pin.sym} 1580 700 0 0 {name=l202 lab=vbtn}
C {lab_pin.sym} 1620 730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPU9 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l205 lab=psrc9}
C {lab_pin.sym} 1780 -400 0 0 {name=l206 lab=vbtp}
C {lab_pin.sym} 1820 -430 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MPS9 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 1 {name=l209 lab=out}
C {lab_pin.sym} 1780 -250 0 0 {name=l210 lab=src_en_b3}
C {lab_pin.sym} 1820 -280 0 1 {name=l211 lab=psrc9}
C {lab_pin.sym} 1820 -250 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNC9 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l213 lab=out}
C {lab_pin.sym} 1780 250 0 0 {name=l214 lab=vcasn}
C {lab_pin.sym} 1820 280 0 1 {name=l215 lab=ncas9}
C {lab_pin.sym} 1820 250 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNS9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l217 lab=ncas9}
C {lab_pin.sym} 1780 400 0 0 {name=l218 lab=snk_en3}
C {lab_pin.sym} 1820 430 0 1 {name=l219 lab=nmid9}
C {lab_pin.sym} 1820 400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=MNT9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l221 lab=nmid9}
C {lab_pin.sym} 1780 550 0 0 {name=l222 lab=snk_en3}
C {lab_pin.sym} 1820 580 0 1 {name=l223 lab=nsnk9}
C {lab_pin.sym} 1820 550 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MNU9 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l225 lab=nsnk9}
C {lab_pin.sym} 1780 700 0 0 {name=l226 lab=vbtn}
C {lab_pin.sym} 1820 730 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPU10 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l229 lab=psrc10}
C {lab_pin.sym} 1980 -400 0 0 {name=l230 lab=vbtp}
C {lab_pin.sym} 2020 -430 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MPS10 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -220 0 1 {name=l233 lab=out}
C {lab_pin.sym} 1980 -250 0 0 {name=l234 lab=src_en_b3}
C {lab_pin.sym} 2020 -280 0 1 {name=l235 lab=psrc10}
C {lab_pin.sym} 2020 -250 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MNC10 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l237 lab=out}
C {lab_pin.sym} 1980 250 0 0 {name=l238 lab=vcasn}
C {lab_pin.sym} 2020 280 0 1 {name=l239 lab=ncas10}
C {lab_pin.sym} 2020 250 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNS10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l241 lab=ncas10}
C {lab_pin.sym} 1980 400 0 0 {name=l242 lab=snk_en3}
C {lab_pin.sym} 2020 430 0 1 {name=l243 lab=nmid10}
C {lab_pin.sym} 2020 400 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 550 0 0 {name=MNT10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l245 lab=nmid10}
C {lab_pin.sym} 1980 550 0 0 {name=l246 lab=snk_en3}
C {lab_pin.sym} 2020 580 0 1 {name=l247 lab=nsnk10}
C {lab_pin.sym} 2020 550 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MNU10 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l249 lab=nsnk10}
C {lab_pin.sym} 1980 700 0 0 {name=l250 lab=vbtn}
C {lab_pin.sym} 2020 730 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPU11 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l253 lab=psrc11}
C {lab_pin.sym} 2180 -400 0 0 {name=l254 lab=vbtp}
C {lab_pin.sym} 2220 -430 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2220 -400 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MPS11 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -220 0 1 {name=l257 lab=out}
C {lab_pin.sym} 2180 -250 0 0 {name=l258 lab=src_en_b3}
C {lab_pin.sym} 2220 -280 0 1 {name=l259 lab=psrc11}
C {lab_pin.sym} 2220 -250 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MNC11 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l261 lab=out}
C {lab_pin.sym} 2180 250 0 0 {name=l262 lab=vcasn}
C {lab_pin.sym} 2220 280 0 1 {name=l263 lab=ncas11}
C {lab_pin.sym} 2220 250 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNS11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l265 lab=ncas11}
C {lab_pin.sym} 2180 400 0 0 {name=l266 lab=snk_en3}
C {lab_pin.sym} 2220 430 0 1 {name=l267 lab=nmid11}
C {lab_pin.sym} 2220 400 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 550 0 0 {name=MNT11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l269 lab=nmid11}
C {lab_pin.sym} 2180 550 0 0 {name=l270 lab=snk_en3}
C {lab_pin.sym} 2220 580 0 1 {name=l271 lab=nsnk11}
C {lab_pin.sym} 2220 550 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MNU11 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l273 lab=nsnk11}
C {lab_pin.sym} 2180 700 0 0 {name=l274 lab=vbtn}
C {lab_pin.sym} 2220 730 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPU12 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l277 lab=psrc12}
C {lab_pin.sym} 2380 -400 0 0 {name=l278 lab=vbtp}
C {lab_pin.sym} 2420 -430 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=MPS12 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -220 0 1 {name=l281 lab=out}
C {lab_pin.sym} 2380 -250 0 0 {name=l282 lab=src_en_b3}
C {lab_pin.sym} 2420 -280 0 1 {name=l283 lab=psrc12}
C {lab_pin.sym} 2420 -250 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MNC12 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l285 lab=out}
C {lab_pin.sym} 2380 250 0 0 {name=l286 lab=vcasn}
C {lab_pin.sym} 2420 280 0 1 {name=l287 lab=ncas12}
C {lab_pin.sym} 2420 250 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNS12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l289 lab=ncas12}
C {lab_pin.sym} 2380 400 0 0 {name=l290 lab=snk_en3}
C {lab_pin.sym} 2420 430 0 1 {name=l291 lab=nmid12}
C {lab_pin.sym} 2420 400 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=MNT12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l293 lab=nmid12}
C {lab_pin.sym} 2380 550 0 0 {name=l294 lab=snk_en3}
C {lab_pin.sym} 2420 580 0 1 {name=l295 lab=nsnk12}
C {lab_pin.sym} 2420 550 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MNU12 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l297 lab=nsnk12}
C {lab_pin.sym} 2380 700 0 0 {name=l298 lab=vbtn}
C {lab_pin.sym} 2420 730 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPU13 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l301 lab=psrc13}
C {lab_pin.sym} 2580 -400 0 0 {name=l302 lab=vbtp}
C {lab_pin.sym} 2620 -430 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MPS13 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -220 0 1 {name=l305 lab=out}
C {lab_pin.sym} 2580 -250 0 0 {name=l306 lab=src_en_b3}
C {lab_pin.sym} 2620 -280 0 1 {name=l307 lab=psrc13}
C {lab_pin.sym} 2620 -250 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=MNC13 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l309 lab=out}
C {lab_pin.sym} 2580 250 0 0 {name=l310 lab=vcasn}
C {lab_pin.sym} 2620 280 0 1 {name=l311 lab=ncas13}
C {lab_pin.sym} 2620 250 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNS13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l313 lab=ncas13}
C {lab_pin.sym} 2580 400 0 0 {name=l314 lab=snk_en3}
C {lab_pin.sym} 2620 430 0 1 {name=l315 lab=nmid13}
C {lab_pin.sym} 2620 400 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 550 0 0 {name=MNT13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 520 0 1 {name=l317 lab=nmid13}
C {lab_pin.sym} 2580 550 0 0 {name=l318 lab=snk_en3}
C {lab_pin.sym} 2620 580 0 1 {name=l319 lab=nsnk13}
C {lab_pin.sym} 2620 550 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MNU13 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l321 lab=nsnk13}
C {lab_pin.sym} 2580 700 0 0 {name=l322 lab=vbtn}
C {lab_pin.sym} 2620 730 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2620 700 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MPU14 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l325 lab=psrc14}
C {lab_pin.sym} 2780 -400 0 0 {name=l326 lab=vbtp}
C {lab_pin.sym} 2820 -430 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=MPS14 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -220 0 1 {name=l329 lab=out}
C {lab_pin.sym} 2780 -250 0 0 {name=l330 lab=src_en_b3}
C {lab_pin.sym} 2820 -280 0 1 {name=l331 lab=psrc14}
C {lab_pin.sym} 2820 -250 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MNC14 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l333 lab=out}
C {lab_pin.sym} 2780 250 0 0 {name=l334 lab=vcasn}
C {lab_pin.sym} 2820 280 0 1 {name=l335 lab=ncas14}
C {lab_pin.sym} 2820 250 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNS14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l337 lab=ncas14}
C {lab_pin.sym} 2780 400 0 0 {name=l338 lab=snk_en3}
C {lab_pin.sym} 2820 430 0 1 {name=l339 lab=nmid14}
C {lab_pin.sym} 2820 400 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 550 0 0 {name=MNT14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=l341 lab=nmid14}
C {lab_pin.sym} 2780 550 0 0 {name=l342 lab=snk_en3}
C {lab_pin.sym} 2820 580 0 1 {name=l343 lab=nsnk14}
C {lab_pin.sym} 2820 550 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 700 0 0 {name=MNU14 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l345 lab=nsnk14}
C {lab_pin.sym} 2780 700 0 0 {name=l346 lab=vbtn}
C {lab_pin.sym} 2820 730 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2820 700 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MPU15 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l349 lab=psrc15}
C {lab_pin.sym} 2980 -400 0 0 {name=l350 lab=vbtp}
C {lab_pin.sym} 3020 -430 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 3020 -400 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=MPS15 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -220 0 1 {name=l353 lab=out}
C {lab_pin.sym} 2980 -250 0 0 {name=l354 lab=src_en_b3}
C {lab_pin.sym} 3020 -280 0 1 {name=l355 lab=psrc15}
C {lab_pin.sym} 3020 -250 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MNC15 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l357 lab=out}
C {lab_pin.sym} 2980 250 0 0 {name=l358 lab=vcasn}
C {lab_pin.sym} 3020 280 0 1 {name=l359 lab=ncas15}
C {lab_pin.sym} 3020 250 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNS15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l361 lab=ncas15}
C {lab_pin.sym} 2980 400 0 0 {name=l362 lab=snk_en3}
C {lab_pin.sym} 3020 430 0 1 {name=l363 lab=nmid15}
C {lab_pin.sym} 3020 400 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 550 0 0 {name=MNT15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l365 lab=nmid15}
C {lab_pin.sym} 2980 550 0 0 {name=l366 lab=snk_en3}
C {lab_pin.sym} 3020 580 0 1 {name=l367 lab=nsnk15}
C {lab_pin.sym} 3020 550 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MNU15 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l369 lab=nsnk15}
C {lab_pin.sym} 2980 700 0 0 {name=l370 lab=vbtn}
C {lab_pin.sym} 3020 730 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 3020 700 0 1 {name=l372 lab=vss}
T {PT unit 1u/4u, I_T each, weights 1 2 4 8 by repetition} 200 -560 0 0 0.25 0.25 {}
T {source switch 0.3u/2u at out, long to cut off-leakage,
its drop is taken by the PT unit output resistance} 200 -180 0 0 0.25 0.25 {}
T {sink cascode 1u/0.5u, moderate inversion, V_DSsat about 0.1 V} 200 160 0 0 0.25 0.25 {}
T {sink switch: two stacked 0.3u/0.13u, short for the higher V_T,
stacked to cut off-leakage at ff_hot, between cascode and unit} 200 470 0 0 0.25 0.25 {}
T {NT unit 1u/4u, I_T each} 200 780 0 0 0.25 0.25 {}
