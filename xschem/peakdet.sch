v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=peak_hi}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 200 0 0 {name=p9 lab=vbg}
C {ipin.sym} -400 220 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Junction areas are left to the kit, which computes them from w and ng when as and ad are 0.} -400 360 0 0 0.3 0.3 {}
T {The trip is set by the offset on R1 against the replica, so R1 and M6 track M9 and M10.} -400 390 0 0 0.3 0.3 {}
T {M6 carries vbg over R6, so the offset is vbg times R1 over R6. R6 must be drawn beside R1, at the same width and in the same direction.} -400 330 0 0 0.3 0.3 {}
T {The tank is AC-coupled to the followers and their gates sit at cmr, near 0.18 V. With the gates at the tank level (0.55 to 0.73 V)} -400 420 0 0 0.3 0.3 {}
T {pkx rose above vdd at ss and -40 C, M6 and M9 left saturation and peak_hi stayed set at any amplitude.} -400 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ds}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {50 uA diode from the bias block, its source on M31 as M2's on M3} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=nen}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {amplifier tail, a tenth of ib, about 5 uA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=nen}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {cuts the tail when en is low} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=rf}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {10 uA into R6, as M6 and M9, 1 um long so that the copies agree within 4% with pkx 0.26 V above rf} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {parks the sources off when en is low} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=pz}
T {1 pF, dominant pole of the reference loop} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=pkx}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vdd}
T {10 uA pull-up of the hold node} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=0.5e-6 l=29.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=pkx}
C {lab_pin.sym} 320 290 0 0 {name=l28 lab=pk}
T {trip offset, vbg x R1/R6, about 155 mV, less the latch offset; about 0.75 of the amplitude reaches pk, and the length centres the trip over the corners} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 660 230 0 1 {name=l31 lab=pk}
C {lab_pin.sym} 660 260 0 1 {name=l32 lab=pk}
T {trough followers, well at source, no body effect} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=pk}
C {lab_pin.sym} 980 260 0 1 {name=l36 lab=pk}
T {trough followers, well at source, no body effect} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=pk}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=vss}
T {hold, droop 5 mV a half period} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C5 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l39 lab=pkx}
C {lab_pin.sym} 1600 290 0 0 {name=l40 lab=vss}
T {absorbs the latch kickback, matches C4} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R2 w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=cmr}
T {gate bias from cmr, 20k} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R3 w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 320 550 0 0 {name=l44 lab=cmr}
T {gate bias from cmr, 20k} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=C3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l45 lab=cmr}
C {lab_pin.sym} 640 550 0 0 {name=l46 lab=vss}
T {cmr filter} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=rs}
C {lab_pin.sym} 940 520 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 980 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 520 0 1 {name=l50 lab=vdd}
T {same 10 uA as M6} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1260 520 0 0 {name=l52 lab=cmr}
C {lab_pin.sym} 1300 490 0 1 {name=l53 lab=rs}
C {lab_pin.sym} 1300 520 0 1 {name=l54 lab=rs}
T {replica of M7 at the gate bias} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C4 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l55 lab=rs}
C {lab_pin.sym} 1600 550 0 0 {name=l56 lab=vss}
T {matches C2} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=tl}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vss}
T {latch tail} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M12 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l61 lab=xa}
C {lab_pin.sym} 300 780 0 0 {name=l62 lab=rs}
C {lab_pin.sym} 340 810 0 1 {name=l63 lab=tl}
C {lab_pin.sym} 340 780 0 1 {name=l64 lab=vss}
T {input pair, 2x minimum length for offset} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M13 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l65 lab=xb}
C {lab_pin.sym} 620 780 0 0 {name=l66 lab=pkx}
C {lab_pin.sym} 660 810 0 1 {name=l67 lab=tl}
C {lab_pin.sym} 660 780 0 1 {name=l68 lab=vss}
T {input pair, 2x minimum length for offset} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l69 lab=qa}
C {lab_pin.sym} 940 780 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 980 810 0 1 {name=l71 lab=xa}
C {lab_pin.sym} 980 780 0 1 {name=l72 lab=vss}
T {regeneration} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 1260 780 0 0 {name=l74 lab=qa}
C {lab_pin.sym} 1300 810 0 1 {name=l75 lab=xb}
C {lab_pin.sym} 1300 780 0 1 {name=l76 lab=vss}
T {regeneration} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l77 lab=qa}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1620 750 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 780 0 1 {name=l80 lab=vdd}
T {regeneration} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=qb}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=qa}
C {lab_pin.sym} 20 1010 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
T {regeneration} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l85 lab=qa}
C {lab_pin.sym} 300 1040 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 340 1010 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 340 1040 0 1 {name=l88 lab=vdd}
T {precharge} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 620 1040 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 660 1010 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l92 lab=vdd}
T {precharge} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l93 lab=xa}
C {lab_pin.sym} 940 1040 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 980 1010 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 1040 0 1 {name=l96 lab=vdd}
T {precharge} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l97 lab=xb}
C {lab_pin.sym} 1260 1040 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 1300 1010 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1300 1040 0 1 {name=l100 lab=vdd}
T {precharge} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l101 lab=peak_hi}
C {lab_pin.sym} 1580 1040 0 0 {name=l102 lab=qa}
C {lab_pin.sym} 1620 1010 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l104 lab=vdd}
T {nand2 on qa} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l105 lab=peak_hi}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=nq}
C {lab_pin.sym} 20 1270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l108 lab=vdd}
T {nand2 on qa} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l109 lab=peak_hi}
C {lab_pin.sym} 300 1300 0 0 {name=l110 lab=qa}
C {lab_pin.sym} 340 1330 0 1 {name=l111 lab=sa}
C {lab_pin.sym} 340 1300 0 1 {name=l112 lab=vss}
T {nand2 on qa} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l113 lab=sa}
C {lab_pin.sym} 620 1300 0 0 {name=l114 lab=nq}
C {lab_pin.sym} 660 1330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 660 1300 0 1 {name=l116 lab=vss}
T {nand2 on qa} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 1 {name=l117 lab=nq}
C {lab_pin.sym} 940 1300 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 980 1270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 980 1300 0 1 {name=l120 lab=vdd}
T {nand2 on qb} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l121 lab=nq}
C {lab_pin.sym} 1260 1300 0 0 {name=l122 lab=peak_hi}
C {lab_pin.sym} 1300 1270 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1300 1300 0 1 {name=l124 lab=vdd}
T {nand2 on qb} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l125 lab=nq}
C {lab_pin.sym} 1580 1300 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 1620 1330 0 1 {name=l127 lab=sb}
C {lab_pin.sym} 1620 1300 0 1 {name=l128 lab=vss}
T {nand2 on qb} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l129 lab=sb}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=peak_hi}
C {lab_pin.sym} 20 1590 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l132 lab=vss}
T {nand2 on qb} 40 1600 0 0 0.2 0.2 {}
C {capa.sym} 320 1560 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=inp}
C {lab_pin.sym} 320 1590 0 0 {name=l134 lab=vss}
T {estimated wire load} 360 1600 0 0 0.2 0.2 {}
C {capa.sym} 640 1560 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 640 1530 0 0 {name=l135 lab=inn}
C {lab_pin.sym} 640 1590 0 0 {name=l136 lab=vss}
T {estimated wire load} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1560 0 0 {name=Cc1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 0 {name=l137 lab=inp}
C {lab_pin.sym} 960 1590 0 0 {name=l138 lab=gp}
T {150 fF, passes 0.95 of the swing} 1000 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1560 0 0 {name=Cc2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l139 lab=inn}
C {lab_pin.sym} 1280 1590 0 0 {name=l140 lab=gn}
T {150 fF, passes 0.95 of the swing} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1560 0 0 {name=R4 w=0.5e-6 l=132e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1530 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1600 1590 0 0 {name=l142 lab=cmr}
T {cmr at 0.15 of vdd, 15 uA} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R5 w=0.5e-6 l=23.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l143 lab=cmr}
C {lab_pin.sym} 0 1850 0 0 {name=l144 lab=nb}
T {lower leg of the cmr divider} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l145 lab=nb}
C {lab_pin.sym} 300 1820 0 0 {name=l146 lab=en}
C {lab_pin.sym} 340 1850 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 340 1820 0 1 {name=l148 lab=vss}
T {cuts the divider when en is low} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1820 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l149 lab=ds}
C {lab_pin.sym} 620 1820 0 0 {name=l150 lab=en}
C {lab_pin.sym} 660 1850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 660 1820 0 1 {name=l152 lab=vss}
T {cuts the bias block's 50 uA when en is low; under M1's source, because in series with the drain its gate had too little drive for 50 uA at ss and -40 C} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1820 0 0 {name=R6 w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1790 0 0 {name=l153 lab=rf}
C {lab_pin.sym} 960 1850 0 0 {name=l154 lab=vss}
T {59k, vbg over R6 sets M4's 10 uA; R1's width, so that the trip follows vbg and not the sheet} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=M32 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l155 lab=y}
C {lab_pin.sym} 1260 1820 0 0 {name=l156 lab=rf}
C {lab_pin.sym} 1300 1850 0 1 {name=l157 lab=ta}
C {lab_pin.sym} 1300 1820 0 1 {name=l158 lab=vss}
T {input pair, long for offset, weak inversion so that ta keeps room for the tail at 0.6 V} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=M33 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l159 lab=pb}
C {lab_pin.sym} 1580 1820 0 0 {name=l160 lab=vbg}
C {lab_pin.sym} 1620 1850 0 1 {name=l161 lab=ta}
C {lab_pin.sym} 1620 1820 0 1 {name=l162 lab=vss}
T {input pair, long for offset, weak inversion so that ta keeps room for the tail at 0.6 V} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l163 lab=y}
C {lab_pin.sym} -20 2080 0 0 {name=l164 lab=y}
C {lab_pin.sym} 20 2050 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l166 lab=vdd}
T {mirror load at M4's current density, so that y sits at pb and the loop has no built-in offset} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2080 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2110 0 1 {name=l167 lab=pb}
C {lab_pin.sym} 300 2080 0 0 {name=l168 lab=y}
C {lab_pin.sym} 340 2050 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 340 2080 0 1 {name=l170 lab=vdd}
T {mirror load, as M34} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2080 0 0 {name=R7 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2050 0 0 {name=l171 lab=pz}
C {lab_pin.sym} 640 2110 0 0 {name=l172 lab=pb}
T {2.5k, a zero near the loop's crossover; without it rf rang after a step at ff} 680 2120 0 0 0.2 0.2 {}
