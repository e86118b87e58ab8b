v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=injp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=injn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ct}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bank0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=bank1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=bank2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tail0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tail1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tail2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tail3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=tail4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=tail5}
C {iopin.sym} -400 560 0 0 {name=p15 lab=ib}
C {ipin.sym} -400 600 0 0 {name=p16 lab=en}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
T {Junction areas are left to the kit, which computes them from w and ng when as and ad are 0.} -400 760 0 0 0.3 0.3 {}
T {Bank plates float near 0 V when off, so the off switch never sees more than the tank swing.} -400 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3a l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cross pair, wide to hold the tank near 0.6 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3b l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {cross pair, wide to hold the tank near 0.6 V} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=Cinp model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=injp}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=gp}
T {200 fF, 8x the injector gate} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=Cinn model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=injn}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=gn}
T {200 fF, 8x the injector gate} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rg1p w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=vb1}
T {20k gate feed, corner far below 15 GHz} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rg1n w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vb1}
T {20k gate feed, corner far below 15 GHz} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1a l=0.45u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=cm}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {thick oxide, gate near 2 V keeps it ohmic (0.7 V overdrive)} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M1b l=0.45u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=cm}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {thick oxide, gate near 2 V keeps it ohmic (0.7 V overdrive)} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C2 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l25 lab=cm}
C {lab_pin.sym} 640 290 0 0 {name=l26 lab=g2}
T {96 fF, with Rg2 a high-pass near 10 GHz} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=Rg2 w=4e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 960 290 0 0 {name=l28 lab=vb2}
T {340 ohm, sets the 2f lead on the M2 gate} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1260 260 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 1300 290 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1300 260 0 1 {name=l32 lab=vss}
T {direct injector, 2x M1a, strongest path} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C4 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l33 lab=cm}
C {lab_pin.sym} 1600 290 0 0 {name=l34 lab=g4}
T {96 fF, with Rg4 a high-pass near 10 GHz} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=Rg4 w=4e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l35 lab=g4}
C {lab_pin.sym} 0 550 0 0 {name=l36 lab=vbp}
T {340 ohm into the decoupled vbp, same lead as Rg2} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l37 lab=ct}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=g4}
C {lab_pin.sym} 340 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vdd}
T {tail, 16x M8, 1.6 mA before the array} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=ib}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vss}
T {50 uA diode, ib near 0.6 V} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=vbp}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=nen}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=vss}
T {2x copy, 100 uA into M8} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l49 lab=nen}
C {lab_pin.sym} 1260 520 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1300 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l52 lab=vss}
T {cuts the copy when en is low} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 1580 520 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1620 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 520 0 1 {name=l56 lab=vdd}
T {100 uA reference of the tail} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vdd}
T {parks every tail device off when en is low} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=Cf model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 320 810 0 0 {name=l62 lab=vbp}
T {2 pF, filters the array gates} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R1 w=0.5e-6 l=5.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 640 810 0 0 {name=l64 lab=vb2}
T {vb2 1.0 V, M2 conducts near each trough} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=Cv2 model=cap_cmim w=25.00e-6 l=25.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l65 lab=vb2}
C {lab_pin.sym} 960 810 0 0 {name=l66 lab=vss}
T {940 fF, AC ground for Rg2} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R3 w=0.5e-6 l=29.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l67 lab=vb2}
C {lab_pin.sym} 1280 810 0 0 {name=l68 lab=nr}
T {67 uA divider} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l69 lab=nr}
C {lab_pin.sym} 1580 780 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1620 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l72 lab=vss}
T {divider off when en is low} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mu0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l73 lab=u0}
C {lab_pin.sym} -20 1040 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 20 1010 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l76 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=Ms0 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l77 lab=ct}
C {lab_pin.sym} 300 1040 0 0 {name=l78 lab=tb0}
C {lab_pin.sym} 340 1010 0 1 {name=l79 lab=u0}
C {lab_pin.sym} 340 1040 0 1 {name=l80 lab=vdd}
T {unit switch, 20 mV drop} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=Mip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l81 lab=tb0}
C {lab_pin.sym} 620 1040 0 0 {name=l82 lab=tail0}
C {lab_pin.sym} 660 1010 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l84 lab=vdd}
T {code inverter} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=Min0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l85 lab=tb0}
C {lab_pin.sym} 940 1040 0 0 {name=l86 lab=tail0}
C {lab_pin.sym} 980 1070 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 980 1040 0 1 {name=l88 lab=vss}
T {code inverter} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=Mu1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l89 lab=u1}
C {lab_pin.sym} 1260 1040 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1300 1010 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 1040 0 1 {name=l92 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=Ms1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l93 lab=ct}
C {lab_pin.sym} 1580 1040 0 0 {name=l94 lab=tb1}
C {lab_pin.sym} 1620 1010 0 1 {name=l95 lab=u1}
C {lab_pin.sym} 1620 1040 0 1 {name=l96 lab=vdd}
T {unit switch, 20 mV drop} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l97 lab=tb1}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=tail1}
C {lab_pin.sym} 20 1270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=vdd}
T {code inverter} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=Min1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l101 lab=tb1}
C {lab_pin.sym} 300 1300 0 0 {name=l102 lab=tail1}
C {lab_pin.sym} 340 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l104 lab=vss}
T {code inverter} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=Mu2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l105 lab=u2}
C {lab_pin.sym} 620 1300 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 660 1270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 660 1300 0 1 {name=l108 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=Ms2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 1 {name=l109 lab=ct}
C {lab_pin.sym} 940 1300 0 0 {name=l110 lab=tb2}
C {lab_pin.sym} 980 1270 0 1 {name=l111 lab=u2}
C {lab_pin.sym} 980 1300 0 1 {name=l112 lab=vdd}
T {unit switch, 20 mV drop} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l113 lab=tb2}
C {lab_pin.sym} 1260 1300 0 0 {name=l114 lab=tail2}
C {lab_pin.sym} 1300 1270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 1300 0 1 {name=l116 lab=vdd}
T {code inverter} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Min2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l117 lab=tb2}
C {lab_pin.sym} 1580 1300 0 0 {name=l118 lab=tail2}
C {lab_pin.sym} 1620 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l120 lab=vss}
T {code inverter} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mu3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l121 lab=u3}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l124 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=Ms3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 1 {name=l125 lab=ct}
C {lab_pin.sym} 300 1560 0 0 {name=l126 lab=tb3}
C {lab_pin.sym} 340 1530 0 1 {name=l127 lab=u3}
C {lab_pin.sym} 340 1560 0 1 {name=l128 lab=vdd}
T {unit switch, 20 mV drop} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=Mip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l129 lab=tb3}
C {lab_pin.sym} 620 1560 0 0 {name=l130 lab=tail3}
C {lab_pin.sym} 660 1530 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 660 1560 0 1 {name=l132 lab=vdd}
T {code inverter} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=Min3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l133 lab=tb3}
C {lab_pin.sym} 940 1560 0 0 {name=l134 lab=tail3}
C {lab_pin.sym} 980 1590 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 980 1560 0 1 {name=l136 lab=vss}
T {code inverter} 1000 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=Mu4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 1 {name=l137 lab=u4}
C {lab_pin.sym} 1260 1560 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 1300 1530 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1300 1560 0 1 {name=l140 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=Ms4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l141 lab=ct}
C {lab_pin.sym} 1580 1560 0 0 {name=l142 lab=tb4}
C {lab_pin.sym} 1620 1530 0 1 {name=l143 lab=u4}
C {lab_pin.sym} 1620 1560 0 1 {name=l144 lab=vdd}
T {unit switch, 20 mV drop} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l145 lab=tb4}
C {lab_pin.sym} -20 1820 0 0 {name=l146 lab=tail4}
C {lab_pin.sym} 20 1790 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l148 lab=vdd}
T {code inverter} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=Min4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l149 lab=tb4}
C {lab_pin.sym} 300 1820 0 0 {name=l150 lab=tail4}
C {lab_pin.sym} 340 1850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 340 1820 0 1 {name=l152 lab=vss}
T {code inverter} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=Mu5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 0 1 {name=l153 lab=u5}
C {lab_pin.sym} 620 1820 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 660 1790 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 660 1820 0 1 {name=l156 lab=vdd}
T {tail unit, 2x M8, 0.2 mA} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=Ms5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1850 0 1 {name=l157 lab=ct}
C {lab_pin.sym} 940 1820 0 0 {name=l158 lab=tb5}
C {lab_pin.sym} 980 1790 0 1 {name=l159 lab=u5}
C {lab_pin.sym} 980 1820 0 1 {name=l160 lab=vdd}
T {unit switch, 20 mV drop} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=Mip5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 1 {name=l161 lab=tb5}
C {lab_pin.sym} 1260 1820 0 0 {name=l162 lab=tail5}
C {lab_pin.sym} 1300 1790 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1300 1820 0 1 {name=l164 lab=vdd}
T {code inverter} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=Min5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l165 lab=tb5}
C {lab_pin.sym} 1580 1820 0 0 {name=l166 lab=tail5}
C {lab_pin.sym} 1620 1850 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1620 1820 0 1 {name=l168 lab=vss}
T {code inverter} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=Cbp0 model=cap_cmim w=3.42e-6 l=3.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l169 lab=outp}
C {lab_pin.sym} 0 2110 0 0 {name=l170 lab=bp0}
T {bank, 1.7% a step} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2080 0 0 {name=Cbn0 model=cap_cmim w=3.42e-6 l=3.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l171 lab=outn}
C {lab_pin.sym} 320 2110 0 0 {name=l172 lab=bn0}
T {bank, 1.7% a step} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=Mb0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l173 lab=bp0}
C {lab_pin.sym} 620 2080 0 0 {name=l174 lab=bank0}
C {lab_pin.sym} 660 2110 0 1 {name=l175 lab=bn0}
C {lab_pin.sym} 660 2080 0 1 {name=l176 lab=vss}
T {bank switch, branch Q above 10} 680 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=Mdp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l177 lab=bp0}
C {lab_pin.sym} 940 2080 0 0 {name=l178 lab=bank0}
C {lab_pin.sym} 980 2110 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 980 2080 0 1 {name=l180 lab=vss}
T {grounds the plate when on} 1000 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=Mdn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l181 lab=bn0}
C {lab_pin.sym} 1260 2080 0 0 {name=l182 lab=bank0}
C {lab_pin.sym} 1300 2110 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1300 2080 0 1 {name=l184 lab=vss}
T {grounds the plate when on} 1320 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=Cbp1 model=cap_cmim w=4.83e-6 l=4.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2050 0 0 {name=l185 lab=outp}
C {lab_pin.sym} 1600 2110 0 0 {name=l186 lab=bp1}
T {bank, 1.7% a step} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=Cbn1 model=cap_cmim w=4.83e-6 l=4.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l187 lab=outn}
C {lab_pin.sym} 0 2370 0 0 {name=l188 lab=bn1}
T {bank, 1.7% a step} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=Mb1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l189 lab=bp1}
C {lab_pin.sym} 300 2340 0 0 {name=l190 lab=bank1}
C {lab_pin.sym} 340 2370 0 1 {name=l191 lab=bn1}
C {lab_pin.sym} 340 2340 0 1 {name=l192 lab=vss}
T {bank switch, branch Q above 10} 360 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=Mdp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l193 lab=bp1}
C {lab_pin.sym} 620 2340 0 0 {name=l194 lab=bank1}
C {lab_pin.sym} 660 2370 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 660 2340 0 1 {name=l196 lab=vss}
T {grounds the plate when on} 680 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l197 lab=bn1}
C {lab_pin.sym} 940 2340 0 0 {name=l198 lab=bank1}
C {lab_pin.sym} 980 2370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 980 2340 0 1 {name=l200 lab=vss}
T {grounds the plate when on} 1000 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2340 0 0 {name=Cbp2 model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l201 lab=outp}
C {lab_pin.sym} 1280 2370 0 0 {name=l202 lab=bp2}
T {bank, 1.7% a step} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=Cbn2 model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 0 {name=l203 lab=outn}
C {lab_pin.sym} 1600 2370 0 0 {name=l204 lab=bn2}
T {bank, 1.7% a step} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Mb2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l205 lab=bp2}
C {lab_pin.sym} -20 2600 0 0 {name=l206 lab=bank2}
C {lab_pin.sym} 20 2630 0 1 {name=l207 lab=bn2}
C {lab_pin.sym} 20 2600 0 1 {name=l208 lab=vss}
T {bank switch, branch Q above 10} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=Mdp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l209 lab=bp2}
C {lab_pin.sym} 300 2600 0 0 {name=l210 lab=bank2}
C {lab_pin.sym} 340 2630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 340 2600 0 1 {name=l212 lab=vss}
T {grounds the plate when on} 360 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l213 lab=bn2}
C {lab_pin.sym} 620 2600 0 0 {name=l214 lab=bank2}
C {lab_pin.sym} 660 2630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l216 lab=vss}
T {grounds the plate when on} 680 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=Cfix model=cap_cmim w=8.85e-6 l=8.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l217 lab=outp}
C {lab_pin.sym} 960 2630 0 0 {name=l218 lab=outn}
T {fixed tank capacitance, centres code 4 on 5.03 GHz at tt with the dividers' 60 fF a side} 1000 2640 0 0 0.2 0.2 {}
C {capa.sym} 1280 2600 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 2570 0 0 {name=l219 lab=outp}
C {lab_pin.sym} 1280 2630 0 0 {name=l220 lab=vss}
T {estimated wire load} 1320 2640 0 0 0.2 0.2 {}
C {capa.sym} 1600 2600 0 0 {name=Cw2 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 2570 0 0 {name=l221 lab=outn}
C {lab_pin.sym} 1600 2630 0 0 {name=l222 lab=vss}
T {estimated wire load} 1640 2640 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 2830 0 0 {name=l223 lab=cm}
C {lab_pin.sym} 0 2890 0 0 {name=l224 lab=vss}
T {estimated wire load} 40 2900 0 0 0.2 0.2 {}
C {capa.sym} 320 2860 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 320 2830 0 0 {name=l225 lab=ct}
C {lab_pin.sym} 320 2890 0 0 {name=l226 lab=vss}
T {estimated wire load} 360 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2860 0 0 {name=Rt1 w=0.5e-6 l=38.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2830 0 0 {name=l227 lab=injp}
C {lab_pin.sym} 640 2890 0 0 {name=l228 lab=vb1}
T {20k, the two legs average out the input} 680 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2860 0 0 {name=Rt2 w=0.5e-6 l=38.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2830 0 0 {name=l229 lab=injn}
C {lab_pin.sym} 960 2890 0 0 {name=l230 lab=vb1}
T {20k, the two legs average out the input} 1000 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2860 0 0 {name=Rb1 w=0.5e-6 l=77.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2830 0 0 {name=l231 lab=vb1}
C {lab_pin.sym} 1280 2890 0 0 {name=l232 lab=vss}
T {40k, vb1 at 0.8 of the VCO tank level} 1320 2900 0 0 0.2 0.2 {}
T {vb1 is taken from the 2.5 V input level and draws about 50 uA from the VCO tank. Only thick-oxide devices, resistors and capacitors see it.} -400 3000 0 0 0.3 0.3 {}
