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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcp dir=inout}
L 7 -80 0 -60 0 {}
T {vcp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=hold dir=inout}
L 7 -80 20 -60 20 {}
T {hold} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vctrl dir=inout}
L 7 -80 40 -60 40 {}
T {vctrl} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 7 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.15 0.15 {}
T {@symname} -30 90 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
