v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -16 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
L 4 60 -30 80 -30 {}
T {outp} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
L 4 60 -10 80 -10 {}
T {outn} 55 -16 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ib dir=in}
L 4 -80 10 -60 10 {}
T {ib} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
L 4 -80 30 -60 30 {}
T {en} -55 24 0 0 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
L 4 -20 -70 -20 -50 {}
T {vdd} -16 -66 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
L 4 20 70 20 50 {}
T {vss} 24 54 0 0 0.15 0.15 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} -30 -48 0 0 0.2 0.2 {}
