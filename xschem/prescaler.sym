v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 4 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q0 dir=out}
L 4 60 -20 80 -20 {}
T {q0} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q1 dir=out}
L 4 60 0 80 0 {}
T {q1} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=q2 dir=out}
L 4 60 20 80 20 {}
T {q2} 55 14 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdd} -16 -56 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 60 20 40 {}
T {vss} 24 44 0 0 0.15 0.15 {}
T {@symname} -30 20 0 0 0.2 0.2 {}
T {@name} -30 -38 0 0 0.2 0.2 {}
