v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vss dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=vcp dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=vctrl dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
