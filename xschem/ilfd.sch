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
C {ipin.sym} -400 320 0 0 {name=p9 lab=bank3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tail0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tail1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tail2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=tail3}
C {ipin.sym} -400 520 0 0 {name=p14 lab=tail4}
C {ipin.sym} -400 560 0 0 {name=p15 lab=tail5}
C {iopin.sym} -400 600 0 0 {name=p16 lab=ib}
C {ipin.sym} -400 640 0 0 {name=p17 lab=vbg}
C {ipin.sym} -400 680 0 0 {name=p18 lab=en}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vdd25}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vss}
T {Junction areas are left to the kit, which computes them from w and ng when as and ad are 0.} -400 920 0 0 0.3 0.3 {}
T {Bank plates float near 0 V when off, so the off switch never sees more than the tank swing.} -400 950 0 0 0.3 0.3 {}
T {The tail is vbg over Rt, mirrored from Mvi. A unit that is on takes its gate from g4 and so carries the 2f injection, a unit that is off is parked at vdd.} -400 980 0 0 0.3 0.3 {}
T {The replica loop holds M1 at 1/24 of Rref over temperature. vb1 and the stage-2 load sit on vdd25, so only thick-oxide devices, resistors and capacitors see it.} -400 1010 0 0 0.3 0.3 {}
T {The injectors, M2, M4 and the bias devices have fingers of about 8 um, because the extraction writes one device a finger and a finer split slows every bench that holds the ILFD. The poly of such a finger gives at most about 5 ps of gate RC, far below the 67 ps period of the input.} -400 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3a l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cross pair, wide to keep ct low for M4, 2 um fingers since 8 um ones cost 10% of swing} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3b l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {cross pair, wide to keep ct low for M4, 2 um fingers since 8 um ones cost 10% of swing} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=Cinp model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=injp}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=gp}
T {200 fF, passes about 0.77 of the VCO's swing to the gate} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=Cinn model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=injn}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=gn}
T {200 fF, passes about 0.77 of the VCO's swing to the gate} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rg1p w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=vb1}
T {20k gate feed, corner far below 15 GHz} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rg1n w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vb1}
T {20k gate feed, corner far below 15 GHz} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1a l=0.45u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=cm}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {floating-source injector, thick oxide, ohmic near 250 ohm} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M1b l=0.45u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=cm}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {floating-source injector, thick oxide, ohmic near 250 ohm} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C2 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l25 lab=cm}
C {lab_pin.sym} 640 290 0 0 {name=l26 lab=g2}
T {96 fF, with Rg2 a high-pass near 5 GHz, so g2 leads cm by about 16 deg at 2f} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=Rg2 w=4e-6 l=5.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 960 290 0 0 {name=l28 lab=vb2}
T {340 ohm, sets the 2f lead on the M2 gate} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M2 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1260 260 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 1300 290 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1300 260 0 1 {name=l32 lab=vss}
T {direct injector across the tank} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C4 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l33 lab=cm}
C {lab_pin.sym} 1600 290 0 0 {name=l34 lab=g4}
T {96 fF, with Rg4 a high-pass near 5 GHz, but M4's gate is large and g4 leads cm by only about 10 deg at 2f} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=Rg4 w=4e-6 l=5.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l35 lab=g4}
C {lab_pin.sym} 0 550 0 0 {name=l36 lab=vb4}
T {340 ohm into the decoupled vb4, same lead as Rg2} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=Rcm w=4e-6 l=1.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 0 {name=l412 lab=cm}
C {lab_pin.sym} 1920 290 0 0 {name=l413 lab=ct}
T {120 ohm, a real load on cm against its capacitance, so that the 2f at cm lags less and M1 turns towards M2 and M4; ct sits near cm's DC level} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=Mv2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l37 lab=vb2}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 340 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vdd}
T {about 1.5 uA into Md2} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=Md2 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=vb2}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=vb2}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=rs}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vss}
T {weak inversion, vb2 near one threshold above the tank level, so M2 conducts near each trough at every corner} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=Cv2 model=cap_cmim w=25.00e-6 l=25.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l45 lab=vb2}
C {lab_pin.sym} 960 550 0 0 {name=l46 lab=vss}
T {940 fF, AC ground for Rg2} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 1260 520 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 1300 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l50 lab=vss}
T {50 uA diode from the bias block} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l51 lab=vb4}
C {lab_pin.sym} 1580 520 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1620 550 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 1620 520 0 1 {name=l54 lab=vss}
T {joins M4's gate line to vbp when en is high and opens it in standby, so the tail loop keeps vbp; nMOS, since vbp sits a pMOS Vgs below vdd} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mta l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l55 lab=y1}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=r}
C {lab_pin.sym} 20 810 0 1 {name=l57 lab=ta}
C {lab_pin.sym} 20 780 0 1 {name=l58 lab=vss}
T {input pair, long for offset, near weak inversion at 0.6 V} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=Mtb l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l59 lab=vbp}
C {lab_pin.sym} 300 780 0 0 {name=l60 lab=vbg}
C {lab_pin.sym} 340 810 0 1 {name=l61 lab=ta}
C {lab_pin.sym} 340 780 0 1 {name=l62 lab=vss}
T {input pair, long for offset, near weak inversion at 0.6 V} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=Mtc l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l63 lab=y1}
C {lab_pin.sym} 620 780 0 0 {name=l64 lab=y1}
C {lab_pin.sym} 660 750 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 660 780 0 1 {name=l66 lab=vdd}
T {mirror load} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=Mtd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 940 780 0 0 {name=l68 lab=y1}
C {lab_pin.sym} 980 750 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 780 0 1 {name=l70 lab=vdd}
T {mirror load} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=Mtt l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l71 lab=ta}
C {lab_pin.sym} 1260 780 0 0 {name=l72 lab=ib}
C {lab_pin.sym} 1300 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1300 780 0 1 {name=l74 lab=vss}
T {25 uA tail, also on in standby so that vbp holds} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=Mvi l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l75 lab=r}
C {lab_pin.sym} 1580 780 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 1620 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1620 780 0 1 {name=l78 lab=vdd}
T {50 uA reference of the tail} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rt w=1e-6 l=46.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l79 lab=r}
C {lab_pin.sym} 0 1070 0 0 {name=l80 lab=vss}
T {12k, vbg over Rt sets the tail} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1040 0 0 {name=Cf model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 320 1070 0 0 {name=l82 lab=vbp}
T {2 pF, dominant pole of the loop, filters the tail gates} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l83 lab=vb4}
C {lab_pin.sym} 620 1040 0 0 {name=l84 lab=en}
C {lab_pin.sym} 660 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l86 lab=vdd}
T {parks M4 and the units that are on at vdd when en is low, the only devices standby turns off} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=Mra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l87 lab=ra}
C {lab_pin.sym} 940 1040 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 980 1010 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 980 1040 0 1 {name=l90 lab=vdd}
T {20 uA into Rref} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=Mrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l91 lab=rb}
C {lab_pin.sym} 1260 1040 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 1300 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1300 1040 0 1 {name=l94 lab=vdd}
T {20 uA into the replica} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=Rref w=1e-6 l=23.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l95 lab=ra}
C {lab_pin.sym} 1600 1070 0 0 {name=l96 lab=rs}
T {6k, 24x the ohmic load of M1} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mrep l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l97 lab=rb}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=vb1}
C {lab_pin.sym} 20 1330 0 1 {name=l99 lab=rs}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=vss}
T {M1 scaled by 1/24} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=Mds l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l101 lab=rs}
C {lab_pin.sym} 300 1300 0 0 {name=l102 lab=rs}
C {lab_pin.sym} 340 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l104 lab=vss}
T {holds rs near the tank level} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=Moa l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 620 1300 0 0 {name=l106 lab=ra}
C {lab_pin.sym} 660 1330 0 1 {name=l107 lab=oa}
C {lab_pin.sym} 660 1300 0 1 {name=l108 lab=vss}
T {first stage pair} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=Mob l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l109 lab=o1}
C {lab_pin.sym} 940 1300 0 0 {name=l110 lab=rb}
C {lab_pin.sym} 980 1330 0 1 {name=l111 lab=oa}
C {lab_pin.sym} 980 1300 0 1 {name=l112 lab=vss}
T {first stage pair} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=Moc l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l113 lab=x1}
C {lab_pin.sym} 1260 1300 0 0 {name=l114 lab=x1}
C {lab_pin.sym} 1300 1270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 1300 0 1 {name=l116 lab=vdd}
T {mirror load} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=Mod l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=l117 lab=o1}
C {lab_pin.sym} 1580 1300 0 0 {name=l118 lab=x1}
C {lab_pin.sym} 1620 1270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=l120 lab=vdd}
T {mirror load} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mot l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=oa}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 20 1590 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l124 lab=vss}
T {25 uA tail, also on in standby so that vb1 holds} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=Mo2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l125 lab=vb1}
C {lab_pin.sym} 300 1560 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 340 1590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 340 1560 0 1 {name=l128 lab=vss}
T {second stage, thick oxide for vb1 near 2 V} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=Rl2 w=0.5e-6 l=97.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1530 0 0 {name=l129 lab=vdd25}
C {lab_pin.sym} 640 1590 0 0 {name=l130 lab=vb1}
T {50k load, holds vb1 below vdd25} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1560 0 0 {name=Cc model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 0 {name=l131 lab=o1}
C {lab_pin.sym} 960 1590 0 0 {name=l132 lab=vb1}
T {200 fF Miller compensation} 1000 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1560 0 0 {name=Cvb1 model=cap_cmim w=25.00e-6 l=25.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l133 lab=vb1}
C {lab_pin.sym} 1280 1590 0 0 {name=l134 lab=vss}
T {940 fF, AC ground for the gate feeds} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=M4 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l135 lab=ct}
C {lab_pin.sym} 1580 1560 0 0 {name=l136 lab=g4}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 1560 0 1 {name=l138 lab=vdd}
T {tail, 80x Mvi, so the slow corner trips by code 4 on the drawn tank} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mu0 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l139 lab=ct}
C {lab_pin.sym} -20 1820 0 0 {name=l140 lab=ug0}
C {lab_pin.sym} 20 1790 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l142 lab=vdd}
T {tail unit, 7x Mvi} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=Mgn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l143 lab=g4}
C {lab_pin.sym} 300 1820 0 0 {name=l144 lab=tail0}
C {lab_pin.sym} 340 1850 0 1 {name=l145 lab=ug0}
C {lab_pin.sym} 340 1820 0 1 {name=l146 lab=vss}
T {unit gate to g4 when on} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=Mgp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 0 1 {name=l147 lab=ug0}
C {lab_pin.sym} 620 1820 0 0 {name=l148 lab=tb0}
C {lab_pin.sym} 660 1790 0 1 {name=l149 lab=g4}
C {lab_pin.sym} 660 1820 0 1 {name=l150 lab=vdd}
T {unit gate to g4 when on} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=Mpk0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1850 0 1 {name=l151 lab=ug0}
C {lab_pin.sym} 940 1820 0 0 {name=l152 lab=tail0}
C {lab_pin.sym} 980 1790 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 980 1820 0 1 {name=l154 lab=vdd}
T {parks the unit at vdd when off} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=Mip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 1 {name=l155 lab=tb0}
C {lab_pin.sym} 1260 1820 0 0 {name=l156 lab=tail0}
C {lab_pin.sym} 1300 1790 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1300 1820 0 1 {name=l158 lab=vdd}
T {code inverter} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=Min0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l159 lab=tb0}
C {lab_pin.sym} 1580 1820 0 0 {name=l160 lab=tail0}
C {lab_pin.sym} 1620 1850 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1620 1820 0 1 {name=l162 lab=vss}
T {code inverter} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Mu1 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l163 lab=ct}
C {lab_pin.sym} -20 2080 0 0 {name=l164 lab=ug1}
C {lab_pin.sym} 20 2050 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l166 lab=vdd}
T {tail unit, 7x Mvi} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=Mgn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l167 lab=g4}
C {lab_pin.sym} 300 2080 0 0 {name=l168 lab=tail1}
C {lab_pin.sym} 340 2110 0 1 {name=l169 lab=ug1}
C {lab_pin.sym} 340 2080 0 1 {name=l170 lab=vss}
T {unit gate to g4 when on} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=Mgp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2110 0 1 {name=l171 lab=ug1}
C {lab_pin.sym} 620 2080 0 0 {name=l172 lab=tb1}
C {lab_pin.sym} 660 2050 0 1 {name=l173 lab=g4}
C {lab_pin.sym} 660 2080 0 1 {name=l174 lab=vdd}
T {unit gate to g4 when on} 680 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2080 0 0 {name=Mpk1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2110 0 1 {name=l175 lab=ug1}
C {lab_pin.sym} 940 2080 0 0 {name=l176 lab=tail1}
C {lab_pin.sym} 980 2050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 980 2080 0 1 {name=l178 lab=vdd}
T {parks the unit at vdd when off} 1000 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2080 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 1 {name=l179 lab=tb1}
C {lab_pin.sym} 1260 2080 0 0 {name=l180 lab=tail1}
C {lab_pin.sym} 1300 2050 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1300 2080 0 1 {name=l182 lab=vdd}
T {code inverter} 1320 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=Min1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l183 lab=tb1}
C {lab_pin.sym} 1580 2080 0 0 {name=l184 lab=tail1}
C {lab_pin.sym} 1620 2110 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1620 2080 0 1 {name=l186 lab=vss}
T {code inverter} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=Mu2 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l187 lab=ct}
C {lab_pin.sym} -20 2340 0 0 {name=l188 lab=ug2}
C {lab_pin.sym} 20 2310 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l190 lab=vdd}
T {tail unit, 7x Mvi} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=Mgn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l191 lab=g4}
C {lab_pin.sym} 300 2340 0 0 {name=l192 lab=tail2}
C {lab_pin.sym} 340 2370 0 1 {name=l193 lab=ug2}
C {lab_pin.sym} 340 2340 0 1 {name=l194 lab=vss}
T {unit gate to g4 when on} 360 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2340 0 0 {name=Mgp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l195 lab=ug2}
C {lab_pin.sym} 620 2340 0 0 {name=l196 lab=tb2}
C {lab_pin.sym} 660 2310 0 1 {name=l197 lab=g4}
C {lab_pin.sym} 660 2340 0 1 {name=l198 lab=vdd}
T {unit gate to g4 when on} 680 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=Mpk2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l199 lab=ug2}
C {lab_pin.sym} 940 2340 0 0 {name=l200 lab=tail2}
C {lab_pin.sym} 980 2310 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 980 2340 0 1 {name=l202 lab=vdd}
T {parks the unit at vdd when off} 1000 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2340 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l203 lab=tb2}
C {lab_pin.sym} 1260 2340 0 0 {name=l204 lab=tail2}
C {lab_pin.sym} 1300 2310 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1300 2340 0 1 {name=l206 lab=vdd}
T {code inverter} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=Min2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l207 lab=tb2}
C {lab_pin.sym} 1580 2340 0 0 {name=l208 lab=tail2}
C {lab_pin.sym} 1620 2370 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1620 2340 0 1 {name=l210 lab=vss}
T {code inverter} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mu3 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=ct}
C {lab_pin.sym} -20 2600 0 0 {name=l212 lab=ug3}
C {lab_pin.sym} 20 2570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l214 lab=vdd}
T {tail unit, 7x Mvi} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=Mgn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l215 lab=g4}
C {lab_pin.sym} 300 2600 0 0 {name=l216 lab=tail3}
C {lab_pin.sym} 340 2630 0 1 {name=l217 lab=ug3}
C {lab_pin.sym} 340 2600 0 1 {name=l218 lab=vss}
T {unit gate to g4 when on} 360 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2600 0 0 {name=Mgp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2630 0 1 {name=l219 lab=ug3}
C {lab_pin.sym} 620 2600 0 0 {name=l220 lab=tb3}
C {lab_pin.sym} 660 2570 0 1 {name=l221 lab=g4}
C {lab_pin.sym} 660 2600 0 1 {name=l222 lab=vdd}
T {unit gate to g4 when on} 680 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=Mpk3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2630 0 1 {name=l223 lab=ug3}
C {lab_pin.sym} 940 2600 0 0 {name=l224 lab=tail3}
C {lab_pin.sym} 980 2570 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 980 2600 0 1 {name=l226 lab=vdd}
T {parks the unit at vdd when off} 1000 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2600 0 0 {name=Mip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 1 {name=l227 lab=tb3}
C {lab_pin.sym} 1260 2600 0 0 {name=l228 lab=tail3}
C {lab_pin.sym} 1300 2570 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1300 2600 0 1 {name=l230 lab=vdd}
T {code inverter} 1320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=Min3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l231 lab=tb3}
C {lab_pin.sym} 1580 2600 0 0 {name=l232 lab=tail3}
C {lab_pin.sym} 1620 2630 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1620 2600 0 1 {name=l234 lab=vss}
T {code inverter} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=Mu4 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l235 lab=ct}
C {lab_pin.sym} -20 2860 0 0 {name=l236 lab=ug4}
C {lab_pin.sym} 20 2830 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l238 lab=vdd}
T {tail unit, 7x Mvi} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=Mgn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 1 {name=l239 lab=g4}
C {lab_pin.sym} 300 2860 0 0 {name=l240 lab=tail4}
C {lab_pin.sym} 340 2890 0 1 {name=l241 lab=ug4}
C {lab_pin.sym} 340 2860 0 1 {name=l242 lab=vss}
T {unit gate to g4 when on} 360 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2860 0 0 {name=Mgp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2890 0 1 {name=l243 lab=ug4}
C {lab_pin.sym} 620 2860 0 0 {name=l244 lab=tb4}
C {lab_pin.sym} 660 2830 0 1 {name=l245 lab=g4}
C {lab_pin.sym} 660 2860 0 1 {name=l246 lab=vdd}
T {unit gate to g4 when on} 680 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2860 0 0 {name=Mpk4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2890 0 1 {name=l247 lab=ug4}
C {lab_pin.sym} 940 2860 0 0 {name=l248 lab=tail4}
C {lab_pin.sym} 980 2830 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 980 2860 0 1 {name=l250 lab=vdd}
T {parks the unit at vdd when off} 1000 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2860 0 0 {name=Mip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2890 0 1 {name=l251 lab=tb4}
C {lab_pin.sym} 1260 2860 0 0 {name=l252 lab=tail4}
C {lab_pin.sym} 1300 2830 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1300 2860 0 1 {name=l254 lab=vdd}
T {code inverter} 1320 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=Min4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l255 lab=tb4}
C {lab_pin.sym} 1580 2860 0 0 {name=l256 lab=tail4}
C {lab_pin.sym} 1620 2890 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1620 2860 0 1 {name=l258 lab=vss}
T {code inverter} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=Mu5 l=0.13u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l259 lab=ct}
C {lab_pin.sym} -20 3120 0 0 {name=l260 lab=ug5}
C {lab_pin.sym} 20 3090 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l262 lab=vdd}
T {tail unit, 7x Mvi} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3120 0 0 {name=Mgn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 1 {name=l263 lab=g4}
C {lab_pin.sym} 300 3120 0 0 {name=l264 lab=tail5}
C {lab_pin.sym} 340 3150 0 1 {name=l265 lab=ug5}
C {lab_pin.sym} 340 3120 0 1 {name=l266 lab=vss}
T {unit gate to g4 when on} 360 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3120 0 0 {name=Mgp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3150 0 1 {name=l267 lab=ug5}
C {lab_pin.sym} 620 3120 0 0 {name=l268 lab=tb5}
C {lab_pin.sym} 660 3090 0 1 {name=l269 lab=g4}
C {lab_pin.sym} 660 3120 0 1 {name=l270 lab=vdd}
T {unit gate to g4 when on} 680 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3120 0 0 {name=Mpk5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3150 0 1 {name=l271 lab=ug5}
C {lab_pin.sym} 940 3120 0 0 {name=l272 lab=tail5}
C {lab_pin.sym} 980 3090 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 980 3120 0 1 {name=l274 lab=vdd}
T {parks the unit at vdd when off} 1000 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3120 0 0 {name=Mip5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3150 0 1 {name=l275 lab=tb5}
C {lab_pin.sym} 1260 3120 0 0 {name=l276 lab=tail5}
C {lab_pin.sym} 1300 3090 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1300 3120 0 1 {name=l278 lab=vdd}
T {code inverter} 1320 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=Min5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l279 lab=tb5}
C {lab_pin.sym} 1580 3120 0 0 {name=l280 lab=tail5}
C {lab_pin.sym} 1620 3150 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1620 3120 0 1 {name=l282 lab=vss}
T {code inverter} 1640 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=Cbp0 model=cap_cmim w=2.00e-6 l=2.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l283 lab=outp}
C {lab_pin.sym} 0 3410 0 0 {name=l284 lab=bp0}
T {bank, 6 fF} 40 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3380 0 0 {name=Cbn0 model=cap_cmim w=2.00e-6 l=2.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3350 0 0 {name=l285 lab=outn}
C {lab_pin.sym} 320 3410 0 0 {name=l286 lab=bn0}
T {bank, 6 fF} 360 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=Mb0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 1 {name=l287 lab=bp0}
C {lab_pin.sym} 620 3380 0 0 {name=l288 lab=bank0}
C {lab_pin.sym} 660 3410 0 1 {name=l289 lab=bn0}
C {lab_pin.sym} 660 3380 0 1 {name=l290 lab=vss}
T {bank switch, branch Q above 10} 680 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3380 0 0 {name=Mdp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3350 0 1 {name=l291 lab=bp0}
C {lab_pin.sym} 940 3380 0 0 {name=l292 lab=bank0}
C {lab_pin.sym} 980 3410 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 980 3380 0 1 {name=l294 lab=vss}
T {grounds the plate when on} 1000 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3380 0 0 {name=Mdn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 1 {name=l295 lab=bn0}
C {lab_pin.sym} 1260 3380 0 0 {name=l296 lab=bank0}
C {lab_pin.sym} 1300 3410 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1300 3380 0 1 {name=l298 lab=vss}
T {grounds the plate when on} 1320 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3380 0 0 {name=Cbp1 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3350 0 0 {name=l299 lab=outp}
C {lab_pin.sym} 1600 3410 0 0 {name=l300 lab=bp1}
T {bank, 12 fF} 1640 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3640 0 0 {name=Cbn1 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3610 0 0 {name=l301 lab=outn}
C {lab_pin.sym} 0 3670 0 0 {name=l302 lab=bn1}
T {bank, 12 fF} 40 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3640 0 0 {name=Mb1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3610 0 1 {name=l303 lab=bp1}
C {lab_pin.sym} 300 3640 0 0 {name=l304 lab=bank1}
C {lab_pin.sym} 340 3670 0 1 {name=l305 lab=bn1}
C {lab_pin.sym} 340 3640 0 1 {name=l306 lab=vss}
T {bank switch, branch Q above 10, 2 um fingers like its neighbours so that the off junctions scale with the bit} 360 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3640 0 0 {name=Mdp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3610 0 1 {name=l307 lab=bp1}
C {lab_pin.sym} 620 3640 0 0 {name=l308 lab=bank1}
C {lab_pin.sym} 660 3670 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 660 3640 0 1 {name=l310 lab=vss}
T {grounds the plate when on} 680 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3640 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 1 {name=l311 lab=bn1}
C {lab_pin.sym} 940 3640 0 0 {name=l312 lab=bank1}
C {lab_pin.sym} 980 3670 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 980 3640 0 1 {name=l314 lab=vss}
T {grounds the plate when on} 1000 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3640 0 0 {name=Cbp2 model=cap_cmim w=4.00e-6 l=4.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 0 {name=l315 lab=outp}
C {lab_pin.sym} 1280 3670 0 0 {name=l316 lab=bp2}
T {bank, 24 fF} 1320 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3640 0 0 {name=Cbn2 model=cap_cmim w=4.00e-6 l=4.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3610 0 0 {name=l317 lab=outn}
C {lab_pin.sym} 1600 3670 0 0 {name=l318 lab=bn2}
T {bank, 24 fF} 1640 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=Mb2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l319 lab=bp2}
C {lab_pin.sym} -20 3900 0 0 {name=l320 lab=bank2}
C {lab_pin.sym} 20 3930 0 1 {name=l321 lab=bn2}
C {lab_pin.sym} 20 3900 0 1 {name=l322 lab=vss}
T {bank switch, branch Q above 10, 2 um fingers like its neighbours so that the off junctions scale with the bit} 40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3900 0 0 {name=Mdp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 1 {name=l323 lab=bp2}
C {lab_pin.sym} 300 3900 0 0 {name=l324 lab=bank2}
C {lab_pin.sym} 340 3930 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 340 3900 0 1 {name=l326 lab=vss}
T {grounds the plate when on} 360 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3900 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 1 {name=l327 lab=bn2}
C {lab_pin.sym} 620 3900 0 0 {name=l328 lab=bank2}
C {lab_pin.sym} 660 3930 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 660 3900 0 1 {name=l330 lab=vss}
T {grounds the plate when on} 680 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3900 0 0 {name=Cbp3 model=cap_cmim w=5.17e-6 l=5.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3870 0 0 {name=l331 lab=outp}
C {lab_pin.sym} 960 3930 0 0 {name=l332 lab=bp3}
T {bank, 40 fF, under binary weight because at 48 fF the step from code 7 to 8 read 1.1%, about two LSBs} 1000 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3900 0 0 {name=Cbn3 model=cap_cmim w=5.17e-6 l=5.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 0 {name=l333 lab=outn}
C {lab_pin.sym} 1280 3930 0 0 {name=l334 lab=bn3}
T {bank, 40 fF, under binary weight because at 48 fF the step from code 7 to 8 read 1.1%, about two LSBs} 1320 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=Mb3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 1 {name=l335 lab=bp3}
C {lab_pin.sym} 1580 3900 0 0 {name=l336 lab=bank3}
C {lab_pin.sym} 1620 3930 0 1 {name=l337 lab=bn3}
C {lab_pin.sym} 1620 3900 0 1 {name=l338 lab=vss}
T {bank switch, branch Q above 10, 2 um fingers like its neighbours so that the off junctions scale with the bit} 1640 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=Mdp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l339 lab=bp3}
C {lab_pin.sym} -20 4160 0 0 {name=l340 lab=bank3}
C {lab_pin.sym} 20 4190 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l342 lab=vss}
T {grounds the plate when on} 40 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4160 0 0 {name=Mdn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4130 0 1 {name=l343 lab=bn3}
C {lab_pin.sym} 300 4160 0 0 {name=l344 lab=bank3}
C {lab_pin.sym} 340 4190 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 340 4160 0 1 {name=l346 lab=vss}
T {grounds the plate when on} 360 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Mwp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} -20 4420 0 0 {name=l401 lab=en}
C {lab_pin.sym} 20 4450 0 1 {name=l402 lab=enb}
C {lab_pin.sym} 20 4420 0 1 {name=l403 lab=vdd}
T {drives Cw} 40 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4420 0 0 {name=Mwn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4390 0 1 {name=l404 lab=enb}
C {lab_pin.sym} 300 4420 0 0 {name=l405 lab=en}
C {lab_pin.sym} 340 4450 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 340 4420 0 1 {name=l407 lab=vss}
T {drives Cw} 360 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 4420 0 0 {name=Cw model=cap_cmim w=16.50e-6 l=16.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 4390 0 0 {name=l408 lab=enb}
C {lab_pin.sym} 640 4450 0 0 {name=l409 lab=vbp}
T {410 fF, its 1.2 V step at the release takes from vbp about the charge that vb4, M4's gate and the on units give it, so vbp holds} 680 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 4420 0 0 {name=Cv4 model=cap_cmim w=12.90e-6 l=12.90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 4390 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 960 4450 0 0 {name=l411 lab=vb4}
T {250 fF, AC ground for Rg4 beside the resistance of M7} 1000 4460 0 0 0.2 0.2 {}
