v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 430 60 430 {}
L 4 -60 -10 -60 430 {}
L 4 60 -10 60 430 {}
B 5 -82.5 7.5 -77.5 12.5 {name=injp dir=in}
L 4 -80 10 -60 10 {}
T {injp} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=injn dir=in}
L 4 -80 30 -60 30 {}
T {injn} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=outp dir=inout}
L 4 -80 50 -60 50 {}
T {outp} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=outn dir=inout}
L 4 -80 70 -60 70 {}
T {outn} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ct dir=inout}
L 4 -80 90 -60 90 {}
T {ct} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=bank0 dir=in}
L 4 -80 110 -60 110 {}
T {bank0} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=bank1 dir=in}
L 4 -80 130 -60 130 {}
T {bank1} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=bank2 dir=in}
L 4 -80 150 -60 150 {}
T {bank2} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=bank3 dir=in}
L 4 -80 170 -60 170 {}
T {bank3} -55 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=tail0 dir=in}
L 4 -80 190 -60 190 {}
T {tail0} -55 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=tail1 dir=in}
L 4 -80 210 -60 210 {}
T {tail1} -55 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=tail2 dir=in}
L 4 -80 230 -60 230 {}
T {tail2} -55 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=tail3 dir=in}
L 4 -80 250 -60 250 {}
T {tail3} -55 244 0 0 0.2 0.2 {}
B 5 -82.5 267.5 -77.5 272.5 {name=tail4 dir=in}
L 4 -80 270 -60 270 {}
T {tail4} -55 264 0 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=tail5 dir=in}
L 4 -80 290 -60 290 {}
T {tail5} -55 284 0 0 0.2 0.2 {}
B 5 -82.5 307.5 -77.5 312.5 {name=ib dir=inout}
L 4 -80 310 -60 310 {}
T {ib} -55 304 0 0 0.2 0.2 {}
B 5 -82.5 327.5 -77.5 332.5 {name=vbg dir=in}
L 4 -80 330 -60 330 {}
T {vbg} -55 324 0 0 0.2 0.2 {}
B 5 -82.5 347.5 -77.5 352.5 {name=en dir=in}
L 4 -80 350 -60 350 {}
T {en} -55 344 0 0 0.2 0.2 {}
B 5 -82.5 367.5 -77.5 372.5 {name=vdd dir=inout}
L 4 -80 370 -60 370 {}
T {vdd} -55 364 0 0 0.2 0.2 {}
B 5 -82.5 387.5 -77.5 392.5 {name=vdd25 dir=inout}
L 4 -80 390 -60 390 {}
T {vdd25} -55 384 0 0 0.2 0.2 {}
B 5 -82.5 407.5 -77.5 412.5 {name=vss dir=inout}
L 4 -80 410 -60 410 {}
T {vss} -55 404 0 0 0.2 0.2 {}
T {@symname} -40 440 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
