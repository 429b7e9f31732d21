v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl.sch  power-down, hold and trim enable logic} -500 -420 0 0 0.25 0.25 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p2 lab=pd}
C {ipin.sym} -500 -210 0 0 {name=p3 lab=rdy}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=trim0}
C {ipin.sym} -500 -150 0 0 {name=p5 lab=trim1}
C {ipin.sym} -500 -120 0 0 {name=p6 lab=trim2}
C {ipin.sym} -500 -90 0 0 {name=p7 lab=trim3}
C {ipin.sym} -500 -60 0 0 {name=p8 lab=trim4}
C {opin.sym} -500 -30 0 0 {name=p9 lab=hold}
C {opin.sym} -500 0 0 0 {name=p10 lab=hold_b}
C {opin.sym} -500 30 0 0 {name=p11 lab=bias_en}
C {opin.sym} -500 60 0 0 {name=p12 lab=src_en_b0}
C {opin.sym} -500 90 0 0 {name=p13 lab=src_en_b1}
C {opin.sym} -500 120 0 0 {name=p14 lab=src_en_b2}
C {opin.sym} -500 150 0 0 {name=p15 lab=src_en_b3}
C {opin.sym} -500 180 0 0 {name=p16 lab=snk_en0}
C {opin.sym} -500 210 0 0 {name=p17 lab=snk_en1}
C {opin.sym} -500 240 0 0 {name=p18 lab=snk_en2}
C {opin.sym} -500 270 0 0 {name=p19 lab=snk_en3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 40 -300 0 1 {name=l2 lab=bias_en}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 -220 0 0 {name=l3 lab=bias_en}
C {lab_pin.sym} 140 -180 0 0 {name=l4 lab=rdy}
C {lab_pin.sym} 260 -200 0 1 {name=l5 lab=hold_int}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 -260 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -260 0 0 {name=l6 lab=hold_int}
C {lab_pin.sym} 440 -260 0 1 {name=l7 lab=hold}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 -140 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -140 0 0 {name=l8 lab=hold_int}
C {lab_pin.sym} 440 -140 0 1 {name=l9 lab=hold_b}
T {hold and hold_b each drive the hold gates of
two tia (about 0.4 pF), so _4 drive. Both come
from hold_int through one stage to keep the
transmission gate edges together.} 500 -320 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l10 lab=trim4}
C {lab_pin.sym} 40 0 0 1 {name=l11 lab=trim4_b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 150 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 110 0 0 {name=l12 lab=hold_b}
C {lab_pin.sym} 140 150 0 0 {name=l13 lab=trim4_b}
C {lab_pin.sym} 140 190 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 260 150 0 1 {name=l15 lab=src_en_b0}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 500 150 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 110 0 0 {name=l16 lab=hold_b}
C {lab_pin.sym} 440 150 0 0 {name=l17 lab=trim4}
C {lab_pin.sym} 440 190 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 560 150 0 1 {name=l19 lab=snk_en0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 260 0 0 {name=l20 lab=hold_b}
C {lab_pin.sym} 140 300 0 0 {name=l21 lab=trim4_b}
C {lab_pin.sym} 140 340 0 0 {name=l22 lab=trim1}
C {lab_pin.sym} 260 300 0 1 {name=l23 lab=src_en_b1}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 500 300 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 260 0 0 {name=l24 lab=hold_b}
C {lab_pin.sym} 440 300 0 0 {name=l25 lab=trim4}
C {lab_pin.sym} 440 340 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 560 300 0 1 {name=l27 lab=snk_en1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 450 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 410 0 0 {name=l28 lab=hold_b}
C {lab_pin.sym} 140 450 0 0 {name=l29 lab=trim4_b}
C {lab_pin.sym} 140 490 0 0 {name=l30 lab=trim2}
C {lab_pin.sym} 260 450 0 1 {name=l31 lab=src_en_b2}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 500 450 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 410 0 0 {name=l32 lab=hold_b}
C {lab_pin.sym} 440 450 0 0 {name=l33 lab=trim4}
C {lab_pin.sym} 440 490 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} 560 450 0 1 {name=l35 lab=snk_en2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 560 0 0 {name=l36 lab=hold_b}
C {lab_pin.sym} 140 600 0 0 {name=l37 lab=trim4_b}
C {lab_pin.sym} 140 640 0 0 {name=l38 lab=trim3}
C {lab_pin.sym} 260 600 0 1 {name=l39 lab=src_en_b3}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 500 600 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 560 0 0 {name=l40 lab=hold_b}
C {lab_pin.sym} 440 600 0 0 {name=l41 lab=trim4}
C {lab_pin.sym} 440 640 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 560 600 0 1 {name=l43 lab=snk_en3}
T {enables are static, _1 drive} 700 150 0 0 0.25 0.25 {}
