v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 0 0 0 {name=p6 lab=en}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {Junction areas are left at 0, so the PDK model computes them from w and ng.} -400 -260 0 0 0.25 0.25 {}
T {Capacitors named Cw are estimated wire loads.} -400 -290 0 0 0.25 0.25 {}
T {ENABLE AND BIAS} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter, minimum size} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {enable inverter, minimum size} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {ib switch, wide so ib stays below 0.85 V at ss and 125 C} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {pulls the mirror gate low with en low} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M24 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=nd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {reference diode, 1/15 of a tail} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R20 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=nb}
T {5.2k, with C20 keeps clock kickback off the mirror gate} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=C20 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=vss}
T {0.39 pF mirror gate decoupling} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M25 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 660 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l28 lab=vss}
T {1:1 copy of the reference for the clock bias} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 980 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l32 lab=vdd}
T {pMOS mirror, long for matching} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1260 200 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1300 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1300 200 0 1 {name=l36 lab=vdd}
T {pMOS mirror, long for matching} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=vrep}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=vss}
T {replica clock device, current density of M5 at balance} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R21 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
T {4.2k lifts the clock bias by 0.21 V for tail headroom} 40 340 0 0 0.2 0.2 {}
T {CLOCK INPUT} -120 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l44 lab=cp}
T {0.22 pF, ten times the clock gate load} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 320 630 0 0 {name=l46 lab=cn}
T {0.22 pF, ten times the clock gate load} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 570 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 640 630 0 0 {name=l48 lab=cp}
T {20k bias feed, 36 MHz high-pass corner} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 960 630 0 0 {name=l50 lab=cn}
T {20k bias feed, 36 MHz high-pass corner} 1000 540 0 0 0.2 0.2 {}
T {MASTER LATCH} -120 760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R3 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l52 lab=mn}
T {1.1k load, 0.4 V swing per side into the next stage} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=R4 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l54 lab=mp}
T {1.1k load, 0.4 V swing per side into the next stage} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l55 lab=mn}
C {lab_pin.sym} 620 800 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 660 830 0 1 {name=l57 lab=tm}
C {lab_pin.sym} 660 800 0 1 {name=l58 lab=vss}
T {track pair, settles within a 100 ps half cycle} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l59 lab=mp}
C {lab_pin.sym} 940 800 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 980 830 0 1 {name=l61 lab=tm}
C {lab_pin.sym} 980 800 0 1 {name=l62 lab=vss}
T {track pair, settles within a 100 ps half cycle} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l63 lab=mn}
C {lab_pin.sym} 1260 800 0 0 {name=l64 lab=mp}
C {lab_pin.sym} 1300 830 0 1 {name=l65 lab=rm}
C {lab_pin.sym} 1300 800 0 1 {name=l66 lab=vss}
T {hold pair, loop gain above one at the full tail} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l67 lab=mp}
C {lab_pin.sym} 1580 800 0 0 {name=l68 lab=mn}
C {lab_pin.sym} 1620 830 0 1 {name=l69 lab=rm}
C {lab_pin.sym} 1620 800 0 1 {name=l70 lab=vss}
T {hold pair, loop gain above one at the full tail} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l71 lab=tm}
C {lab_pin.sym} -20 1000 0 0 {name=l72 lab=cp}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=cm}
C {lab_pin.sym} 20 1000 0 1 {name=l74 lab=vss}
T {clock pair, wide for a low gate drive under the stack} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l75 lab=rm}
C {lab_pin.sym} 300 1000 0 0 {name=l76 lab=cn}
C {lab_pin.sym} 340 1030 0 1 {name=l77 lab=cm}
C {lab_pin.sym} 340 1000 0 1 {name=l78 lab=vss}
T {clock pair, wide for a low gate drive under the stack} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=M7 l=0.3u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l79 lab=cm}
C {lab_pin.sym} 620 1000 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 660 1030 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l82 lab=vss}
T {tail, 15 x the reference (0.75 mA)} 680 940 0 0 0.2 0.2 {}
C {capa.sym} 960 1000 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 960 970 0 0 {name=l83 lab=mp}
C {lab_pin.sym} 960 1030 0 0 {name=l84 lab=vss}
C {capa.sym} 1280 1000 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 970 0 0 {name=l85 lab=mn}
C {lab_pin.sym} 1280 1030 0 0 {name=l86 lab=vss}
T {SLAVE LATCH} -120 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l88 lab=outn}
T {1.1k load, 0.4 V swing per side into the next stage} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=R14 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=l90 lab=outp}
T {1.1k load, 0.4 V swing per side into the next stage} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 620 1200 0 0 {name=l92 lab=mp}
C {lab_pin.sym} 660 1230 0 1 {name=l93 lab=ts}
C {lab_pin.sym} 660 1200 0 1 {name=l94 lab=vss}
T {track pair, settles within a 100 ps half cycle} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 940 1200 0 0 {name=l96 lab=mn}
C {lab_pin.sym} 980 1230 0 1 {name=l97 lab=ts}
C {lab_pin.sym} 980 1200 0 1 {name=l98 lab=vss}
T {track pair, settles within a 100 ps half cycle} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 1260 1200 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 1300 1230 0 1 {name=l101 lab=rs}
C {lab_pin.sym} 1300 1200 0 1 {name=l102 lab=vss}
T {hold pair, loop gain above one at the full tail} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=outn}
C {lab_pin.sym} 1620 1230 0 1 {name=l105 lab=rs}
C {lab_pin.sym} 1620 1200 0 1 {name=l106 lab=vss}
T {hold pair, loop gain above one at the full tail} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=ts}
C {lab_pin.sym} -20 1400 0 0 {name=l108 lab=cn}
C {lab_pin.sym} 20 1430 0 1 {name=l109 lab=cs}
C {lab_pin.sym} 20 1400 0 1 {name=l110 lab=vss}
T {clock pair, wide for a low gate drive under the stack} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l111 lab=rs}
C {lab_pin.sym} 300 1400 0 0 {name=l112 lab=cp}
C {lab_pin.sym} 340 1430 0 1 {name=l113 lab=cs}
C {lab_pin.sym} 340 1400 0 1 {name=l114 lab=vss}
T {clock pair, wide for a low gate drive under the stack} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=M17 l=0.3u w=45u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l115 lab=cs}
C {lab_pin.sym} 620 1400 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 660 1430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 660 1400 0 1 {name=l118 lab=vss}
T {tail, 15 x the reference (0.75 mA)} 680 1340 0 0 0.2 0.2 {}
C {capa.sym} 960 1400 0 0 {name=Cw11 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 960 1370 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 960 1430 0 0 {name=l120 lab=vss}
C {capa.sym} 1280 1400 0 0 {name=Cw12 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 1370 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 1280 1430 0 0 {name=l122 lab=vss}
T {CLOCK WIRE LOADS} -120 1560 0 0 0.3 0.3 {}
C {capa.sym} 0 1600 0 0 {name=Cw21 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1570 0 0 {name=l123 lab=cp}
C {lab_pin.sym} 0 1630 0 0 {name=l124 lab=vss}
C {capa.sym} 320 1600 0 0 {name=Cw22 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 320 1570 0 0 {name=l125 lab=cn}
C {lab_pin.sym} 320 1630 0 0 {name=l126 lab=vss}
