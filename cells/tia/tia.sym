v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -220 120 -220 120 220 -120 220 -120 -220 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=apd dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=sum dir=inout}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -162.5 -102.5 -157.5 -97.5 {name=fb dir=inout}
B 5 -162.5 -62.5 -157.5 -57.5 {name=vbp dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vbc dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=hold dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=hold_b dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=range_low dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=range_low_b dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=vcm dir=in}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
L 4 -160 -180 -120 -180 {}
T {apd} -115 -186 0 0 0.15 0.15 {}
L 4 -160 -140 -120 -140 {}
T {sum} -115 -146 0 0 0.15 0.15 {}
L 4 120 0 160 0 {}
T {out} 115 -6 0 1 0.15 0.15 {}
L 4 -160 -100 -120 -100 {}
T {fb} -115 -106 0 0 0.15 0.15 {}
L 4 -160 -60 -120 -60 {}
T {vbp} -115 -66 0 0 0.15 0.15 {}
L 4 -160 -20 -120 -20 {}
T {vbc} -115 -26 0 0 0.15 0.15 {}
L 4 -160 20 -120 20 {}
T {hold} -115 14 0 0 0.15 0.15 {}
L 4 -160 60 -120 60 {}
T {hold_b} -115 54 0 0 0.15 0.15 {}
L 4 -160 100 -120 100 {}
T {range_low} -115 94 0 0 0.15 0.15 {}
L 4 -160 140 -120 140 {}
T {range_low_b} -115 134 0 0 0.15 0.15 {}
L 4 -160 180 -120 180 {}
T {vcm} -115 174 0 0 0.15 0.15 {}
L 4 0 -240 0 -220 {}
T {vdd} 5 -215 0 0 0.15 0.15 {}
L 4 0 240 0 220 {}
T {vss} 5 203 0 0 0.15 0.15 {}
T {@symname} -120 225 0 0 0.25 0.25 {}
T {@name} 125 -250 0 0 0.2 0.2 {}
