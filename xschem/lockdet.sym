v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ref dir=in}
L 4 -80 -60 -60 -60 {}
T {ref} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fb dir=in}
L 4 -80 -40 -60 -40 {}
T {fb} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=up dir=in}
L 4 -80 -20 -60 -20 {}
T {up} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dn dir=in}
L 4 -80 0 -60 0 {}
T {dn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clr dir=in}
L 4 -80 20 -60 20 {}
T {clr} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=phase_bad dir=out}
L 4 60 -60 80 -60 {}
T {phase_bad} 55 -66 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.2 0.2 {}
T {@symname} -30 84 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
