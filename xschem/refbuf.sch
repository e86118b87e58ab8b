v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The kit computes junction areas from w and ng when as and ad are left 0.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, small so the 50 ohm source sees little load} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input stage, half the pMOS width for a threshold near vdd/2} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {drive for about 25 fF (pfd, lockdet, prescaler) at 30 ps edges} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {drive for about 25 fF at 30 ps edges} 1320 40 0 0 0.2 0.2 {}
C {capa.sym} 1680 0 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1680 30 0 1 {name=l18 lab=vss}
T {estimated wire load, out to pfd and prescaler} 1740 40 0 0 0.2 0.2 {}
