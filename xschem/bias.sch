v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -600 0 0 {name=p1 lab=vbg}
C {opin.sym} -600 -560 0 0 {name=p2 lab=ib_vco}
C {opin.sym} -600 -520 0 0 {name=p3 lab=ib_buf}
C {opin.sym} -600 -480 0 0 {name=p4 lab=ib_ilfd}
C {opin.sym} -600 -440 0 0 {name=p5 lab=ib_pd}
C {opin.sym} -600 -400 0 0 {name=p6 lab=ib_div1}
C {opin.sym} -600 -360 0 0 {name=p7 lab=ib_div2}
C {opin.sym} -600 -340 0 0 {name=p10 lab=ib_var}
C {opin.sym} -600 -300 0 0 {name=p11 lab=ib_tune}
C {iopin.sym} -600 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
T {The kit computes junction areas from w and ng when as and ad are left at 0.} -600 -720 0 0 0.2 0.2 {}
T {BETA MULTIPLIER} -60 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {12.5 uA at moderate inversion} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 4 against MN1} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RS w=1e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets 12.5 uA with K = 4} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1100 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {unit mirror, L for ro} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {diode, same as MP1} 1480 40 0 0 0.15 0.15 {}
T {START-UP} -60 150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, below 1 uA} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MNS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 340 260 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {overrides MPS1 once n1 is up} 400 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 260 0 0 {name=l28 sig_type=std_logic lab=kick}
C {lab_pin.sym} 740 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pulls pg low from the zero state} 760 300 0 0 0.15 0.15 {}
T {OUTPUTS} -60 410 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPO1 l=2u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l32 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 20 520 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {7 x MPG1 for 56 uA from the bandgap, so that the VCO swing holds in the cold} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPO2 l=2u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l36 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 380 550 0 0 {name=l37 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 380 520 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {same as MPO1, for the buffer's swing in the cold} 400 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MPO3 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 520 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 740 550 0 0 {name=l41 sig_type=std_logic lab=ib_ilfd}
C {lab_pin.sym} 740 520 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {4 x MP1 for 50 uA} 760 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MPO4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 550 0 0 {name=l45 sig_type=std_logic lab=ib_pd}
C {lab_pin.sym} 1100 520 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {4 x MP1 for 50 uA} 1120 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MPO5 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1460 550 0 0 {name=l49 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 1460 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {4 x MP1 for 50 uA} 1480 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPO6 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 550 0 0 {name=l53 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 1820 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {4 x MP1 for 50 uA} 1840 560 0 0 0.15 0.15 {}
C {capa.sym} 2160 520 0 0 {name=CW1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2160 490 0 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2160 550 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 2200 560 0 0 0.15 0.15 {}
T {BANDGAP CORE} -60 670 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPG1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 20 810 0 0 {name=l59 sig_type=std_logic lab=va}
C {lab_pin.sym} 20 780 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {long for matching, 8 uA} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPG2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 780 0 0 {name=l62 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 380 810 0 0 {name=l63 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {same as MPG1} 400 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MPG3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l66 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 740 810 0 0 {name=l67 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 740 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {same as MPG1} 760 820 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1080 780 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 750 0 0 {name=l69 sig_type=std_logic lab=va}
C {lab_pin.sym} 1060 780 0 0 {name=l70 sig_type=std_logic lab=va}
C {lab_pin.sym} 1100 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {unit emitter} 1120 820 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1440 780 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1460 750 0 0 {name=l73 sig_type=std_logic lab=ve}
C {lab_pin.sym} 1420 780 0 0 {name=l74 sig_type=std_logic lab=ve}
C {lab_pin.sym} 1460 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {eight emitters for dVbe} 1480 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 780 0 0 {name=R1A w=0.5e-6 l=259e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 750 0 0 {name=l77 sig_type=std_logic lab=va}
C {lab_pin.sym} 1800 810 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Vbe/R1 share, 133 k} 1840 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 780 0 0 {name=R1B w=0.5e-6 l=233e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 750 0 0 {name=l79 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2160 810 0 0 {name=l80 sig_type=std_logic lab=vss}
T {10% below R1A so that no state with both npn off can hold} 2200 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2520 780 0 0 {name=R0 w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 750 0 0 {name=l81 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2520 810 0 0 {name=l82 sig_type=std_logic lab=ve}
T {sets the PTAT share, trimmed for flat vbg} 2560 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R2 w=0.5e-6 l=131.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l83 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 0 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
T {scales the output to 0.6 V} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=CBG model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l85 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 360 1070 0 0 {name=l86 sig_type=std_logic lab=vss}
T {2 pF, holds vbg against the preset load} 400 1080 0 0 0.15 0.15 {}
C {capa.sym} 720 1040 0 0 {name=CW2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 720 1010 0 0 {name=l87 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 720 1070 0 0 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 760 1080 0 0 0.15 0.15 {}
T {BANDGAP AMPLIFIER} -60 1190 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNG1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l89 sig_type=std_logic lab=ga}
C {lab_pin.sym} -20 1300 0 0 {name=l90 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 1330 0 0 {name=l91 sig_type=std_logic lab=gt}
C {lab_pin.sym} 20 1300 0 0 {name=l92 sig_type=std_logic lab=vss}
T {nMOS pair, inputs near Vbe} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MNG2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l93 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 340 1300 0 0 {name=l94 sig_type=std_logic lab=va}
C {lab_pin.sym} 380 1330 0 0 {name=l95 sig_type=std_logic lab=gt}
C {lab_pin.sym} 380 1300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {same as MNG1} 400 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MPG4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1300 0 0 {name=l98 sig_type=std_logic lab=ga}
C {lab_pin.sym} 740 1330 0 0 {name=l99 sig_type=std_logic lab=ga}
C {lab_pin.sym} 740 1300 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {mirror load} 760 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MPG5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1300 0 0 {name=l102 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1100 1330 0 0 {name=l103 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1100 1300 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {same as MPG4} 1120 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MNG3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l105 sig_type=std_logic lab=gt}
C {lab_pin.sym} 1420 1300 0 0 {name=l106 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1460 1330 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {half of MN1, 6 uA tail} 1480 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l109 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1800 1330 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {1 pF dominant pole} 1840 1340 0 0 0.15 0.15 {}
T {BANDGAP START-UP} -60 1450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1590 0 0 {name=l113 sig_type=std_logic lab=kickbg}
C {lab_pin.sym} 20 1560 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 40 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MNS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l115 sig_type=std_logic lab=kickbg}
C {lab_pin.sym} 340 1560 0 0 {name=l116 sig_type=std_logic lab=va}
C {lab_pin.sym} 380 1590 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1560 0 0 {name=l118 sig_type=std_logic lab=vss}
T {releases the kick once va passes 0.4 V} 400 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MNS4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l119 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 700 1560 0 0 {name=l120 sig_type=std_logic lab=kickbg}
C {lab_pin.sym} 740 1590 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l122 sig_type=std_logic lab=vss}
T {pulls pbg low, long for low leakage at 125 C} 760 1600 0 0 0.15 0.15 {}
T {VARACTOR REFERENCE CURRENT} -60 1710 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPG6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l124 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 20 1850 0 0 {name=l125 sig_type=std_logic lab=nvar}
C {lab_pin.sym} 20 1820 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {same as MPG1, the flat bandgap current} 40 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 1820 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1790 0 0 {name=l127 sig_type=std_logic lab=nvar}
C {lab_pin.sym} 340 1820 0 0 {name=l128 sig_type=std_logic lab=va}
C {lab_pin.sym} 380 1850 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1820 0 0 {name=l130 sig_type=std_logic lab=vss}
T {takes away a copy of Q1's PTAT current, which leaves nvar Vbe over R1A, falling about 0.18%/K} 400 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1820 0 0 {name=MNR1 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l131 sig_type=std_logic lab=nvar}
C {lab_pin.sym} 700 1820 0 0 {name=l132 sig_type=std_logic lab=nvar}
C {lab_pin.sym} 740 1850 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1820 0 0 {name=l134 sig_type=std_logic lab=vss}
T {thick oxide to match MNR2, wide for a low Vgs under MPG6} 760 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1820 0 0 {name=MNR2 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l135 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 1060 1820 0 0 {name=l136 sig_type=std_logic lab=nvar}
C {lab_pin.sym} 1100 1850 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1820 0 0 {name=l138 sig_type=std_logic lab=vss}
T {x4 for about 22 uA at 25 C, thick oxide because the VCO's pMOS diode holds ib_var near 1.3 V} 1120 1860 0 0 0.15 0.15 {}
C {capa.sym} 1440 1820 0 0 {name=CW3 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1440 1790 0 0 {name=l139 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 1440 1850 0 0 {name=l140 sig_type=std_logic lab=vss}
T {route to the VCO} 1480 1860 0 0 0.15 0.15 {}
T {FLAT VARACTOR CURRENT} -60 1970 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPG7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l142 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 20 2110 0 0 {name=l143 sig_type=std_logic lab=ntune}
C {lab_pin.sym} 20 2080 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {same as MPG1, vbg over an rppd} 40 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2080 0 0 {name=MNR3 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l145 sig_type=std_logic lab=ntune}
C {lab_pin.sym} 340 2080 0 0 {name=l146 sig_type=std_logic lab=ntune}
C {lab_pin.sym} 380 2110 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2080 0 0 {name=l148 sig_type=std_logic lab=vss}
T {same as MNR1} 400 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2080 0 0 {name=MNR4 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l149 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 700 2080 0 0 {name=l150 sig_type=std_logic lab=ntune}
C {lab_pin.sym} 740 2110 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2080 0 0 {name=l152 sig_type=std_logic lab=vss}
T {x4 for about 36 uA} 760 2120 0 0 0.15 0.15 {}
C {capa.sym} 1080 2080 0 0 {name=CW4 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1080 2050 0 0 {name=l153 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 1080 2110 0 0 {name=l154 sig_type=std_logic lab=vss}
T {route to the VCO} 1120 2120 0 0 0.15 0.15 {}
