v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {Junction areas are left at 0, so the PDK model computes them from w and ng.} -400 -260 0 0 0.25 0.25 {}
T {Capacitors named Cw are estimated wire loads.} -400 -290 0 0 0.25 0.25 {}
T {ENABLE} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter, minimum size} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {enable inverter, minimum size} 360 -60 0 0 0.2 0.2 {}
T {LEG P} -120 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C10 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=ap}
T {55 fF coupling, several times the inverter input} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R10 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 320 230 0 0 {name=l12 lab=ap}
T {20k self-bias feedback, 145 MHz high-pass corner} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l13 lab=hp}
C {lab_pin.sym} 620 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 660 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l16 lab=vdd}
T {enable header, twice the inverter device} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l17 lab=bp}
C {lab_pin.sym} 940 200 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 980 170 0 1 {name=l19 lab=hp}
C {lab_pin.sym} 980 200 0 1 {name=l20 lab=vdd}
T {input inverter, biased at its own trip point} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 1260 200 0 0 {name=l22 lab=ap}
C {lab_pin.sym} 1300 230 0 1 {name=l23 lab=fp}
C {lab_pin.sym} 1300 200 0 1 {name=l24 lab=vss}
T {input inverter, biased at its own trip point} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l25 lab=fp}
C {lab_pin.sym} 1580 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1620 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l28 lab=vss}
T {enable footer, twice the inverter device} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=bp}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {parks bp low with en low, so no leg draws current} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M15p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l33 lab=cp}
C {lab_pin.sym} 300 400 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 340 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 340 400 0 1 {name=l36 lab=vdd}
T {second stage, same ratio so the trip points track} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M15n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l37 lab=cp}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 660 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l40 lab=vss}
T {second stage, same ratio so the trip points track} 680 340 0 0 0.2 0.2 {}
T {LEG N} -120 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C30 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=an}
T {55 fF coupling, several times the inverter input} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R30 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l43 lab=bn}
C {lab_pin.sym} 320 630 0 0 {name=l44 lab=an}
T {20k self-bias feedback, 145 MHz high-pass corner} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l45 lab=hn}
C {lab_pin.sym} 620 600 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 660 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l48 lab=vdd}
T {enable header, twice the inverter device} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l49 lab=bn}
C {lab_pin.sym} 940 600 0 0 {name=l50 lab=an}
C {lab_pin.sym} 980 570 0 1 {name=l51 lab=hn}
C {lab_pin.sym} 980 600 0 1 {name=l52 lab=vdd}
T {input inverter, biased at its own trip point} 1000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l53 lab=bn}
C {lab_pin.sym} 1260 600 0 0 {name=l54 lab=an}
C {lab_pin.sym} 1300 630 0 1 {name=l55 lab=fn}
C {lab_pin.sym} 1300 600 0 1 {name=l56 lab=vss}
T {input inverter, biased at its own trip point} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=fn}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vss}
T {enable footer, twice the inverter device} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=bn}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=en}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vdd}
T {parks bn high with en low, opposite to bp for the cross-couple} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=M35p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 830 0 1 {name=l65 lab=cn}
C {lab_pin.sym} 300 800 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 340 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 340 800 0 1 {name=l68 lab=vdd}
T {second stage, same ratio so the trip points track} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M35n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l69 lab=cn}
C {lab_pin.sym} 620 800 0 0 {name=l70 lab=bn}
C {lab_pin.sym} 660 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l72 lab=vss}
T {second stage, same ratio so the trip points track} 680 740 0 0 0.2 0.2 {}
T {CROSS-COUPLE} -120 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M50p l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=cn}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 20 970 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {weak cross-couple, aligns the two legs} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=M50n l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l77 lab=cn}
C {lab_pin.sym} 300 1000 0 0 {name=l78 lab=cp}
C {lab_pin.sym} 340 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 340 1000 0 1 {name=l80 lab=vss}
T {weak cross-couple, aligns the two legs} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=M51p l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 1 {name=l81 lab=cp}
C {lab_pin.sym} 620 1000 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 660 970 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 660 1000 0 1 {name=l84 lab=vdd}
T {weak cross-couple, aligns the two legs} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M51n l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l85 lab=cp}
C {lab_pin.sym} 940 1000 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 980 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 980 1000 0 1 {name=l88 lab=vss}
T {weak cross-couple, aligns the two legs} 1000 940 0 0 0.2 0.2 {}
T {OUTPUT GATE} -120 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=g}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=cn}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
T {NAND with en, holds out low with en low} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l93 lab=g}
C {lab_pin.sym} 300 1200 0 0 {name=l94 lab=en}
C {lab_pin.sym} 340 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 340 1200 0 1 {name=l96 lab=vdd}
T {NAND with en} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l97 lab=g}
C {lab_pin.sym} 620 1200 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 660 1230 0 1 {name=l99 lab=m}
C {lab_pin.sym} 660 1200 0 1 {name=l100 lab=vss}
T {NAND with en, stacked pair} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l101 lab=m}
C {lab_pin.sym} 940 1200 0 0 {name=l102 lab=en}
C {lab_pin.sym} 980 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l104 lab=vss}
T {NAND with en, stacked pair} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M64p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1260 1200 0 0 {name=l106 lab=g}
C {lab_pin.sym} 1300 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l108 lab=vdd}
T {output driver for the TSPC clock load} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M64n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 lab=g}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 lab=vss}
T {output driver for the TSPC clock load} 1640 1140 0 0 0.2 0.2 {}
T {WIRE LOADS} -120 1360 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1370 0 0 {name=l113 lab=out}
C {lab_pin.sym} 0 1430 0 0 {name=l114 lab=vss}
C {capa.sym} 320 1400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 320 1370 0 0 {name=l115 lab=ap}
C {lab_pin.sym} 320 1430 0 0 {name=l116 lab=vss}
C {capa.sym} 640 1400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 640 1370 0 0 {name=l117 lab=an}
C {lab_pin.sym} 640 1430 0 0 {name=l118 lab=vss}
