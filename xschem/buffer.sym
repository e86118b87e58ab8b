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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=inout}
L 7 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=inout}
L 7 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=outp dir=inout}
L 7 -80 40 -60 40 {}
T {outp} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=outn dir=inout}
L 7 -80 60 -60 60 {}
T {outn} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=ib dir=inout}
L 7 -80 80 -60 80 {}
T {ib} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=en dir=inout}
L 7 -80 100 -60 100 {}
T {en} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vdd25 dir=inout}
L 7 -80 120 -60 120 {}
T {vdd25} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vdd dir=inout}
L 7 -80 140 -60 140 {}
T {vdd} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vss dir=inout}
L 7 -80 160 -60 160 {}
T {vss} -55 154 0 0 0.2 0.2 {}
T {@symname} -20 190 0 0 0.2 0.2 {}
T {@name} -20 -40 0 0 0.2 0.2 {}
