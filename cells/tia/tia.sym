v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 220 {}
L 4 -100 0 -80 0 {}
T {apd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=apd dir=in}
L 4 -100 20 -80 20 {}
T {sum} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sum dir=inout}
L 4 -100 40 -80 40 {}
T {out} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=out dir=out}
L 4 -100 60 -80 60 {}
T {fb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=fb dir=inout}
L 4 -100 80 -80 80 {}
T {vbp} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbp dir=in}
L 4 -100 100 -80 100 {}
T {vbc} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbc dir=in}
L 4 80 0 100 0 {}
T {hold} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=hold dir=in}
L 4 80 20 100 20 {}
T {hold_b} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=hold_b dir=in}
L 4 80 40 100 40 {}
T {vcm} 75 34 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vcm dir=in}
L 4 80 60 100 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
T {@symname} -30 230 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
