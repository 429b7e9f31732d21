v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 140 -60 140 -60 -100 {}
L 4 -80 -80 -60 -80 {}
T {vdd} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {bias_en} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bias_en dir=in}
L 4 80 -80 60 -80 {}
T {vbp} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vbp dir=out}
L 4 80 -40 60 -40 {}
T {vbc} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbc dir=out}
L 4 80 0 60 0 {}
T {vbtp} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbtp dir=out}
L 4 80 40 60 40 {}
T {vbtn} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vbtn dir=out}
L 4 80 80 60 80 {}
T {rdy} 55 74 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=rdy dir=out}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 150 0 0 0.2 0.2 {}
