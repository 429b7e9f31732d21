v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -120 120 -120 120 120 -120 120 -120 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=bias_en dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=range_low_b dir=in}
B 5 157.5 -82.5 162.5 -77.5 {name=vbp dir=out}
B 5 157.5 -42.5 162.5 -37.5 {name=vbc dir=out}
B 5 157.5 -2.5 162.5 2.5 {name=vbtp dir=out}
B 5 157.5 37.5 162.5 42.5 {name=vbtn dir=out}
B 5 157.5 77.5 162.5 82.5 {name=rdy dir=out}
L 4 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} 5 103 0 0 0.15 0.15 {}
L 4 -160 -20 -120 -20 {}
T {bias_en} -115 -26 0 0 0.15 0.15 {}
L 4 -160 20 -120 20 {}
T {range_low_b} -115 14 0 0 0.15 0.15 {}
L 4 120 -80 160 -80 {}
T {vbp} 115 -86 0 1 0.15 0.15 {}
L 4 120 -40 160 -40 {}
T {vbc} 115 -46 0 1 0.15 0.15 {}
L 4 120 0 160 0 {}
T {vbtp} 115 -6 0 1 0.15 0.15 {}
L 4 120 40 160 40 {}
T {vbtn} 115 34 0 1 0.15 0.15 {}
L 4 120 80 160 80 {}
T {rdy} 115 74 0 1 0.15 0.15 {}
T {@symname} -120 125 0 0 0.25 0.25 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
