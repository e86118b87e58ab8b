v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
L 4 -80 -10 -60 -10 {}
T {clk} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=q dir=out}
L 4 60 -10 80 -10 {}
T {q} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=qb dir=out}
L 4 60 10 80 10 {}
T {qb} 55 4 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
L 4 -20 -50 -20 -30 {}
T {vdd} -16 -46 0 0 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 20 50 20 30 {}
T {vss} 24 34 0 0 0.15 0.15 {}
T {@symname} -30 10 0 0 0.2 0.2 {}
T {@name} -30 -28 0 0 0.2 0.2 {}
