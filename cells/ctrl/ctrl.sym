v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -240 120 -240 120 240 -120 240 -120 -240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
B 5 -162.5 -122.5 -157.5 -117.5 {name=pd dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=rdy dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=trim0 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=trim1 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=trim2 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=trim3 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=trim4 dir=in}
B 5 157.5 -202.5 162.5 -197.5 {name=hold dir=out}
B 5 157.5 -162.5 162.5 -157.5 {name=hold_b dir=out}
B 5 157.5 -122.5 162.5 -117.5 {name=bias_en dir=out}
B 5 157.5 -82.5 162.5 -77.5 {name=src_en_b0 dir=out}
B 5 157.5 -42.5 162.5 -37.5 {name=src_en_b1 dir=out}
B 5 157.5 -2.5 162.5 2.5 {name=src_en_b2 dir=out}
B 5 157.5 37.5 162.5 42.5 {name=src_en_b3 dir=out}
B 5 157.5 77.5 162.5 82.5 {name=snk_en0 dir=out}
B 5 157.5 117.5 162.5 122.5 {name=snk_en1 dir=out}
B 5 157.5 157.5 162.5 162.5 {name=snk_en2 dir=out}
B 5 157.5 197.5 162.5 202.5 {name=snk_en3 dir=out}
L 4 0 -260 0 -240 {}
T {vdd} 5 -235 0 0 0.15 0.15 {}
L 4 0 260 0 240 {}
T {vss} 5 223 0 0 0.15 0.15 {}
L 4 -160 -120 -120 -120 {}
T {pd} -115 -126 0 0 0.15 0.15 {}
L 4 -160 -80 -120 -80 {}
T {rdy} -115 -86 0 0 0.15 0.15 {}
L 4 -160 -40 -120 -40 {}
T {trim0} -115 -46 0 0 0.15 0.15 {}
L 4 -160 0 -120 0 {}
T {trim1} -115 -6 0 0 0.15 0.15 {}
L 4 -160 40 -120 40 {}
T {trim2} -115 34 0 0 0.15 0.15 {}
L 4 -160 80 -120 80 {}
T {trim3} -115 74 0 0 0.15 0.15 {}
L 4 -160 120 -120 120 {}
T {trim4} -115 114 0 0 0.15 0.15 {}
L 4 120 -200 160 -200 {}
T {hold} 115 -206 0 1 0.15 0.15 {}
L 4 120 -160 160 -160 {}
T {hold_b} 115 -166 0 1 0.15 0.15 {}
L 4 120 -120 160 -120 {}
T {bias_en} 115 -126 0 1 0.15 0.15 {}
L 4 120 -80 160 -80 {}
T {src_en_b0} 115 -86 0 1 0.15 0.15 {}
L 4 120 -40 160 -40 {}
T {src_en_b1} 115 -46 0 1 0.15 0.15 {}
L 4 120 0 160 0 {}
T {src_en_b2} 115 -6 0 1 0.15 0.15 {}
L 4 120 40 160 40 {}
T {src_en_b3} 115 34 0 1 0.15 0.15 {}
L 4 120 80 160 80 {}
T {snk_en0} 115 74 0 1 0.15 0.15 {}
L 4 120 120 160 120 {}
T {snk_en1} 115 114 0 1 0.15 0.15 {}
L 4 120 160 160 160 {}
T {snk_en2} 115 154 0 1 0.15 0.15 {}
L 4 120 200 160 200 {}
T {snk_en3} 115 194 0 1 0.15 0.15 {}
T {@symname} -120 245 0 0 0.25 0.25 {}
T {@name} 125 -270 0 0 0.2 0.2 {}
