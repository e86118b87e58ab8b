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
L 4 -60 300 60 300 {}
L 4 -60 -20 -60 300 {}
L 4 60 -20 60 300 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=outp dir=inout}
L 7 -80 0 -60 0 {}
T {outp} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=outn dir=inout}
L 7 -80 20 -60 20 {}
T {outn} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vctrl dir=inout}
L 7 -80 40 -60 40 {}
T {vctrl} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=band0 dir=inout}
L 7 -80 60 -60 60 {}
T {band0} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=band1 dir=inout}
L 7 -80 80 -60 80 {}
T {band1} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=band2 dir=inout}
L 7 -80 100 -60 100 {}
T {band2} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=band3 dir=inout}
L 7 -80 120 -60 120 {}
T {band3} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=ib dir=inout}
L 7 -80 140 -60 140 {}
T {ib} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=ib_var dir=inout}
L 7 -80 160 -60 160 {}
T {ib_var} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=ib_tune dir=inout}
L 7 -80 180 -60 180 {}
T {ib_tune} -55 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=en dir=inout}
L 7 -80 200 -60 200 {}
T {en} -55 194 0 0 0.2 0.2 {}
B 5 -62.5 217.5 -57.5 222.5 {name=bias_en dir=inout}
L 7 -80 220 -60 220 {}
T {bias_en} -55 214 0 0 0.2 0.2 {}
B 5 -62.5 237.5 -57.5 242.5 {name=vdd25 dir=inout}
L 7 -80 240 -60 240 {}
T {vdd25} -55 234 0 0 0.2 0.2 {}
B 5 -62.5 257.5 -57.5 262.5 {name=vdd dir=inout}
L 7 -80 260 -60 260 {}
T {vdd} -55 254 0 0 0.2 0.2 {}
B 5 -62.5 277.5 -57.5 282.5 {name=vss dir=inout}
L 7 -80 280 -60 280 {}
T {vss} -55 274 0 0 0.2 0.2 {}
T {@symname} -20 310 0 0 0.2 0.2 {}
T {@name} -20 -40 0 0 0.2 0.2 {}
