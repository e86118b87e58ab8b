v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=en}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q0}
C {opin.sym} -400 -80 0 0 {name=p4 lab=q1}
C {opin.sym} -400 -40 0 0 {name=p5 lab=q2}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {Junction areas are left at 0, so the PDK model computes them from w and ng.} -400 -260 0 0 0.25 0.25 {}
T {en is latched while in is low and ANDed with in by the clock gate in front of x1, so a stop or a restart never cuts a pulse.} -400 -290 0 0 0.25 0.25 {}
T {x1 runs with its own en high, because that en parks its output low, which would move the count at a stop.} -400 -350 0 0 0.25 0.25 {}
T {x2 and x3 are clocked by the qb of the stage before, so q2 q1 q0 counts up.} -400 -320 0 0 0.25 0.25 {}
T {ENABLE LATCH} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {latch clock, minimum size} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {latch clock, minimum size} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=l1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {input clocked inverter, minimum size} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=lb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=l1}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {input clocked inverter, open while in is low} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=lb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=l2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {input clocked inverter, open while in is low} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=l2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {input clocked inverter, minimum size} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=enl}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=lb}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {latched enable, minimum size} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l29 lab=enl}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=lb}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=vss}
T {latched enable, minimum size} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=l3}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=enl}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {feedback clocked inverter, weaker than the input side} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l37 lab=lb}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=inb}
C {lab_pin.sym} 340 370 0 1 {name=l39 lab=l3}
C {lab_pin.sym} 340 400 0 1 {name=l40 lab=vdd}
T {feedback clocked inverter, holds while in is high} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l41 lab=lb}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=in}
C {lab_pin.sym} 660 430 0 1 {name=l43 lab=l4}
C {lab_pin.sym} 660 400 0 1 {name=l44 lab=vss}
T {feedback clocked inverter, holds while in is high} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l45 lab=l4}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=enl}
C {lab_pin.sym} 980 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l48 lab=vss}
T {feedback clocked inverter, weaker than the input side} 1000 340 0 0 0.2 0.2 {}
T {DIVIDERS} -120 560 0 0 0.3 0.3 {}
C {xschem/tspc_div2.sym} 0 600 0 0 {name=x1}
C {lab_pin.sym} -80 590 0 0 {name=l49 lab=gck}
C {lab_pin.sym} -80 610 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 80 590 0 1 {name=l51 lab=q0}
C {lab_pin.sym} 80 610 0 1 {name=l52 lab=qb0}
C {lab_pin.sym} -20 550 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l54 lab=vss}
T {divide by 2, on the gated clock} -40 520 0 0 0.2 0.2 {}
C {xschem/tspc_div2.sym} 320 600 0 0 {name=x2}
C {lab_pin.sym} 240 590 0 0 {name=l55 lab=qb0}
C {lab_pin.sym} 240 610 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 400 590 0 1 {name=l57 lab=q1}
C {lab_pin.sym} 400 610 0 1 {name=l58 lab=qb1}
C {lab_pin.sym} 300 550 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 340 650 0 1 {name=l60 lab=vss}
T {divide by 4} 280 520 0 0 0.2 0.2 {}
C {xschem/tspc_div2.sym} 640 600 0 0 {name=x3}
C {lab_pin.sym} 560 590 0 0 {name=l61 lab=qb1}
C {lab_pin.sym} 560 610 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 720 590 0 1 {name=l63 lab=q2}
C {lab_pin.sym} 720 610 0 1 {name=l64 lab=qb2}
C {lab_pin.sym} 620 550 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 660 650 0 1 {name=l66 lab=vss}
T {divide by 8} 600 520 0 0 0.2 0.2 {}
T {CLOCK GATE} -120 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=gckb}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=in}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {clock NAND, as the TSPC stage's own} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 830 0 1 {name=l101 lab=gckb}
C {lab_pin.sym} 300 800 0 0 {name=l102 lab=enl}
C {lab_pin.sym} 340 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 340 800 0 1 {name=l104 lab=vdd}
T {clock NAND, as the TSPC stage's own} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l105 lab=g1}
C {lab_pin.sym} 620 800 0 0 {name=l106 lab=enl}
C {lab_pin.sym} 660 770 0 1 {name=l107 lab=gckb}
C {lab_pin.sym} 660 800 0 1 {name=l108 lab=vss}
T {clock NAND, stacked pair, enl on top; with in on top the divider transient at slow stopped at the restart (timestep too small)} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 940 800 0 0 {name=l110 lab=in}
C {lab_pin.sym} 980 770 0 1 {name=l111 lab=g1}
C {lab_pin.sym} 980 800 0 1 {name=l112 lab=vss}
T {clock NAND, stacked pair, in at the foot} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 1 {name=l113 lab=gck}
C {lab_pin.sym} 1260 800 0 0 {name=l114 lab=gckb}
C {lab_pin.sym} 1300 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 800 0 1 {name=l116 lab=vdd}
T {drives only x1's clock input} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l118 lab=gckb}
C {lab_pin.sym} 1620 770 0 1 {name=l119 lab=gck}
C {lab_pin.sym} 1620 800 0 1 {name=l120 lab=vss}
T {drives only x1's clock input} 1640 740 0 0 0.2 0.2 {}
