v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=en}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {opin.sym} -400 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {Junction areas are left at 0, so the PDK model computes them from w and ng.} -400 -260 0 0 0.25 0.25 {}
T {Capacitors named Cw are estimated wire loads.} -400 -290 0 0 0.25 0.25 {}
T {Both keepers are long and narrow, so the clocked stages overpower them.} -400 -320 0 0 0.25 0.25 {}
T {CLOCK GATE} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clock NAND, holds ck low with en low} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {clock NAND} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=ckb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {clock NAND, stacked pair} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=m1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {clock NAND, stacked pair} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {drives the four clocked devices} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {drives the four clocked devices} 1640 -60 0 0 0.2 0.2 {}
T {TSPC CORE} -120 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=z}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {stage 1, stacked pull-up twice the pull-down} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=x}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 340 170 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=vdd}
T {stage 1, stacked pull-up twice the pull-down} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l33 lab=x}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=z}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=vss}
T {stage 1 pull-down} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=y}
C {lab_pin.sym} 940 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 980 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l40 lab=vdd}
T {stage 2 precharge} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l41 lab=y}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 1300 200 0 1 {name=l44 lab=vss}
T {stage 2 evaluate, stacked pair} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=vss}
T {stage 2 evaluate, stacked pair} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=z}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=y}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {stage 3 pull-up} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l53 lab=z}
C {lab_pin.sym} 300 400 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 340 430 0 1 {name=l55 lab=n3}
C {lab_pin.sym} 340 400 0 1 {name=l56 lab=vss}
T {stage 3 pull-down, stacked pair} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l57 lab=n3}
C {lab_pin.sym} 620 400 0 0 {name=l58 lab=y}
C {lab_pin.sym} 660 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l60 lab=vss}
T {stage 3 pull-down, stacked pair} 680 340 0 0 0.2 0.2 {}
T {KEEPERS} -120 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=z}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=q}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
T {weak keeper, holds z while ck is low} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l65 lab=z}
C {lab_pin.sym} 300 600 0 0 {name=l66 lab=q}
C {lab_pin.sym} 340 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l68 lab=vss}
T {weak keeper, holds z while ck is low} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l69 lab=y}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=z}
C {lab_pin.sym} 660 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l72 lab=vdd}
T {weak half keeper, holds y high while ck is high} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l93 lab=z}
C {lab_pin.sym} 940 600 0 0 {name=l94 lab=en}
C {lab_pin.sym} 980 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 600 0 1 {name=l96 lab=vdd}
T {parks z high and q low while en is low, so that q rises at the first clock edge after en; 0.5 um loads z less than the 1 um first try and still overpowers M20 at ss and ff} 1000 540 0 0 0.2 0.2 {}
T {OUTPUTS} -120 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M22p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=z}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
T {drives the PFD and the prescaler} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M22n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l77 lab=q}
C {lab_pin.sym} 300 800 0 0 {name=l78 lab=z}
C {lab_pin.sym} 340 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l80 lab=vss}
T {drives the PFD and the prescaler} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M23p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 620 800 0 0 {name=l82 lab=q}
C {lab_pin.sym} 660 770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 660 800 0 1 {name=l84 lab=vdd}
T {complement output, also the next stage clock} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M23n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 940 800 0 0 {name=l86 lab=q}
C {lab_pin.sym} 980 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l88 lab=vss}
T {complement output, also the next stage clock} 1000 740 0 0 0.2 0.2 {}
C {capa.sym} 1280 800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 770 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1280 830 0 0 {name=l90 lab=vss}
C {capa.sym} 1600 800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 770 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1600 830 0 0 {name=l92 lab=vss}
