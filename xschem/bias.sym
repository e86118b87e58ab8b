v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbg dir=out}
L 7 -80 0 -60 0 {}
T {vbg} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib_vco dir=out}
L 7 -80 20 -60 20 {}
T {ib_vco} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib_buf dir=out}
L 7 -80 40 -60 40 {}
T {ib_buf} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib_ilfd dir=out}
L 7 -80 60 -60 60 {}
T {ib_ilfd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ib_pd dir=out}
L 7 -80 80 -60 80 {}
T {ib_pd} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ib_div1 dir=out}
L 7 -80 100 -60 100 {}
T {ib_div1} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ib_div2 dir=out}
L 7 -80 120 -60 120 {}
T {ib_div2} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ib_var dir=out}
L 7 -80 140 -60 140 {}
T {ib_var} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ib_tune dir=out}
L 7 -80 160 -60 160 {}
T {ib_tune} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vdd dir=inout}
L 7 -80 180 -60 180 {}
T {vdd} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
L 7 -80 200 -60 200 {}
T {vss} -55 194 0 0 0.15 0.15 {}
T {@symname} -30 230 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
