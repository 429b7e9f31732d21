v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -260 120 -260 120 260 -120 260 -120 -260 {}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -162.5 -222.5 -157.5 -217.5 {name=vbtp dir=in}
B 5 -162.5 -182.5 -157.5 -177.5 {name=vbtn dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=src_en_b0 dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=src_en_b1 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=src_en_b2 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=src_en_b3 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=snk_en0 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=snk_en1 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=snk_en2 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=snk_en3 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=range_low dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=range_low_b dir=in}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
L 4 120 0 160 0 {}
T {out} 115 -6 0 1 0.15 0.15 {}
L 4 -160 -220 -120 -220 {}
T {vbtp} -115 -226 0 0 0.15 0.15 {}
L 4 -160 -180 -120 -180 {}
T {vbtn} -115 -186 0 0 0.15 0.15 {}
L 4 -160 -140 -120 -140 {}
T {src_en_b0} -115 -146 0 0 0.15 0.15 {}
L 4 -160 -100 -120 -100 {}
T {src_en_b1} -115 -106 0 0 0.15 0.15 {}
L 4 -160 -60 -120 -60 {}
T {src_en_b2} -115 -66 0 0 0.15 0.15 {}
L 4 -160 -20 -120 -20 {}
T {src_en_b3} -115 -26 0 0 0.15 0.15 {}
L 4 -160 20 -120 20 {}
T {snk_en0} -115 14 0 0 0.15 0.15 {}
L 4 -160 60 -120 60 {}
T {snk_en1} -115 54 0 0 0.15 0.15 {}
L 4 -160 100 -120 100 {}
T {snk_en2} -115 94 0 0 0.15 0.15 {}
L 4 -160 140 -120 140 {}
T {snk_en3} -115 134 0 0 0.15 0.15 {}
L 4 -160 180 -120 180 {}
T {range_low} -115 174 0 0 0.15 0.15 {}
L 4 -160 220 -120 220 {}
T {range_low_b} -115 214 0 0 0.15 0.15 {}
L 4 0 -280 0 -260 {}
T {vdd} 5 -255 0 0 0.15 0.15 {}
L 4 0 280 0 260 {}
T {vss} 5 243 0 0 0.15 0.15 {}
T {@symname} -120 265 0 0 0.25 0.25 {}
T {@name} 125 -290 0 0 0.2 0.2 {}
