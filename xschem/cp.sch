v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=dnb}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=hold}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=vref}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=icp0}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=icp1}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=en}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=preset}
C {ipin.sym} -600 -220 0 0 {name=p14 lab=legs_en}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=vss}
T {The kit computes junction areas from w and ng when as and ad are left at 0.} -600 -720 0 0 0.2 0.2 {}
T {AMPLIFIER BIAS} -60 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nb}
T {77 k for about 10 uA, accuracy not needed} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {diode for the amplifier tails} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {copies 10 uA to the pMOS bias} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPB0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {diode for the pMOS tails} 1120 40 0 0 0.15 0.15 {}
T {CONTROL INVERTERS} -60 150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPIEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 260 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {static, minimum size} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MNIEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 260 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 290 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {static, minimum size} 400 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPIPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 260 0 0 {name=l24 sig_type=std_logic lab=preset}
C {lab_pin.sym} 740 290 0 0 {name=l25 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 740 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {static, minimum size} 760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MNIPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l27 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1100 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {static, minimum size} 1120 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPIC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 260 0 0 {name=l32 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 1460 290 0 0 {name=l33 sig_type=std_logic lab=icp0b}
C {lab_pin.sym} 1460 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {static, minimum size} 1480 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNIC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l35 sig_type=std_logic lab=icp0b}
C {lab_pin.sym} 1780 260 0 0 {name=l36 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 1820 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {static, minimum size} 1840 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=MPIC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 260 0 0 {name=l40 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 2180 290 0 0 {name=l41 sig_type=std_logic lab=icp1b}
C {lab_pin.sym} 2180 260 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {static, minimum size} 2200 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MNIC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l43 sig_type=std_logic lab=icp1b}
C {lab_pin.sym} 2500 260 0 0 {name=l44 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 2540 290 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {static, minimum size} 2560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MPILE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 260 0 0 {name=l401 sig_type=std_logic lab=legs_en}
C {lab_pin.sym} 2900 290 0 0 {name=l402 sig_type=std_logic lab=legs_enb}
C {lab_pin.sym} 2900 260 0 0 {name=l403 sig_type=std_logic lab=vdd}
T {static, minimum size} 2920 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 260 0 0 {name=MNILE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 230 0 0 {name=l404 sig_type=std_logic lab=legs_enb}
C {lab_pin.sym} 3220 260 0 0 {name=l405 sig_type=std_logic lab=legs_en}
C {lab_pin.sym} 3260 290 0 0 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 260 0 0 {name=l407 sig_type=std_logic lab=vss}
T {static, minimum size} 3280 300 0 0 0.15 0.15 {}
T {SWITCH DRIVERS} -60 410 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=up_out}
C {lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {wider than MPD2, turns the up switch off with the dn switch} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 550 0 0 {name=l53 sig_type=std_logic lab=up_out}
C {lab_pin.sym} 380 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {drives the 24 um switch gate} 400 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l55 sig_type=std_logic lab=up_out}
C {lab_pin.sym} 700 520 0 0 {name=l56 sig_type=std_logic lab=up}
C {lab_pin.sym} 740 550 0 0 {name=l57 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 740 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {series pair, twice the inverter} 760 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l59 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1060 520 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 550 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {series pair, twice the inverter} 1120 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MPD3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 550 0 0 {name=l65 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1460 520 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {series pair, twice the inverter} 1480 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPD4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l67 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1780 520 0 0 {name=l68 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1820 550 0 0 {name=l69 sig_type=std_logic lab=up_dump}
C {lab_pin.sym} 1820 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {series pair, twice the inverter} 1840 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=l71 sig_type=std_logic lab=up_dump}
C {lab_pin.sym} 2140 520 0 0 {name=l72 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2180 550 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 520 0 0 {name=l74 sig_type=std_logic lab=vss}
T {matches the nand fall} 2200 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 0 {name=l75 sig_type=std_logic lab=up_dump}
C {lab_pin.sym} 2500 520 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2540 550 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 520 0 0 {name=l78 sig_type=std_logic lab=vss}
T {matches the nand fall} 2560 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPD5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 810 0 0 {name=l81 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 20 780 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {series pair, twice the inverter} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPD6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l83 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 340 780 0 0 {name=l84 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 380 810 0 0 {name=l85 sig_type=std_logic lab=dn_out}
C {lab_pin.sym} 380 780 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {series pair, twice the inverter} 400 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MND5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l87 sig_type=std_logic lab=dn_out}
C {lab_pin.sym} 700 780 0 0 {name=l88 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 740 810 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 780 0 0 {name=l90 sig_type=std_logic lab=vss}
T {matches the nand fall} 760 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MND6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l91 sig_type=std_logic lab=dn_out}
C {lab_pin.sym} 1060 780 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 810 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 780 0 0 {name=l94 sig_type=std_logic lab=vss}
T {matches the nand fall} 1120 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=MPD7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 780 0 0 {name=l96 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1460 810 0 0 {name=l97 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 1460 780 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {drives the 12 um switch gate} 1480 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPD8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 780 0 0 {name=l100 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 810 0 0 {name=l101 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 1820 780 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {drives the 12 um switch gate} 1840 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MND7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 750 0 0 {name=l103 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 2140 780 0 0 {name=l104 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2180 810 0 0 {name=l105 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2180 780 0 0 {name=l106 sig_type=std_logic lab=vss}
T {series pair, twice the inverter} 2200 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 780 0 0 {name=MND8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 750 0 0 {name=l107 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2500 780 0 0 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 810 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {series pair, twice the inverter} 2560 820 0 0 0.15 0.15 {}
T {CURRENT REFERENCE} -60 930 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l111 sig_type=std_logic lab=ra}
C {lab_pin.sym} -20 1040 0 0 {name=l112 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1070 0 0 {name=l113 sig_type=std_logic lab=rt}
C {lab_pin.sym} 20 1040 0 0 {name=l114 sig_type=std_logic lab=vss}
T {input pair, both inputs near 0.6 V} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MNR2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l115 sig_type=std_logic lab=pr}
C {lab_pin.sym} 340 1040 0 0 {name=l116 sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 1070 0 0 {name=l117 sig_type=std_logic lab=rt}
C {lab_pin.sym} 380 1040 0 0 {name=l118 sig_type=std_logic lab=vss}
T {same as MNR1} 400 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MPR1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1040 0 0 {name=l120 sig_type=std_logic lab=ra}
C {lab_pin.sym} 740 1070 0 0 {name=l121 sig_type=std_logic lab=ra}
C {lab_pin.sym} 740 1040 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {mirror load} 760 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MPR2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1040 0 0 {name=l124 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1100 1070 0 0 {name=l125 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1100 1040 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {same as MPR1} 1120 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MNR3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l127 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1420 1040 0 0 {name=l128 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 1070 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1040 0 0 {name=l130 sig_type=std_logic lab=vss}
T {10 uA tail} 1480 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=CR model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l131 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1800 1070 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {0.3 pF dominant pole} 1840 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1040 0 0 {name=MPR3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1040 0 0 {name=l134 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2180 1070 0 0 {name=l135 sig_type=std_logic lab=x}
C {lab_pin.sym} 2180 1040 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {25 uA unit, L = 2 um as every mirror here} 2200 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2520 1040 0 0 {name=RREF w=1e-6 l=99.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1010 0 0 {name=l137 sig_type=std_logic lab=x}
C {lab_pin.sym} 2520 1070 0 0 {name=l138 sig_type=std_logic lab=vss}
T {0.6 V gives 25 uA, same w as R1} 2560 1080 0 0 0.15 0.15 {}
T {CODE LEGS} -60 1190 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPL0 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l140 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 1330 0 0 {name=l141 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 20 1300 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {two units, always on} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MPL1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1300 0 0 {name=l144 sig_type=std_logic lab=pr}
C {lab_pin.sym} 380 1330 0 0 {name=l145 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 380 1300 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {one unit for icp0} 400 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l147 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 700 1300 0 0 {name=l148 sig_type=std_logic lab=icp0b}
C {lab_pin.sym} 740 1330 0 0 {name=l149 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 740 1300 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {switch, drop below 10 mV} 760 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MPL2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1300 0 0 {name=l152 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1100 1330 0 0 {name=l153 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1100 1300 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {two units for icp1} 1120 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=MPS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l155 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1420 1300 0 0 {name=l156 sig_type=std_logic lab=icp1b}
C {lab_pin.sym} 1460 1330 0 0 {name=l157 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1460 1300 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {switch, drop below 10 mV} 1480 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MNC l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l159 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1780 1300 0 0 {name=l160 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1820 1330 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 0 {name=l162 sig_type=std_logic lab=vss}
T {half of the sink, 50 to 125 uA, same length as the sink} 1840 1340 0 0 0.15 0.15 {}
C {capa.sym} 2160 1300 0 0 {name=CW1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2160 1270 0 0 {name=l163 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 2160 1330 0 0 {name=l164 sig_type=std_logic lab=vss}
T {estimated wire load} 2200 1340 0 0 0.15 0.15 {}
T {PUMP} -60 1450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPSRC l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1590 0 0 {name=l167 sig_type=std_logic lab=asw}
C {lab_pin.sym} 20 1560 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {wide for 0.2 V headroom at out 0.9 V, long so that its mismatch with MPRSRC stays near 1 mV} 40 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1560 0 0 {name=MPOUT l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l169 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 1560 0 0 {name=l170 sig_type=std_logic lab=up_out}
C {lab_pin.sym} 380 1590 0 0 {name=l171 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 1560 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {switch, 50 mV drop at 250 uA} 400 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1560 0 0 {name=MPDUMP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l173 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 1560 0 0 {name=l174 sig_type=std_logic lab=up_dump}
C {lab_pin.sym} 740 1590 0 0 {name=l175 sig_type=std_logic lab=dump}
C {lab_pin.sym} 740 1560 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {same as MPOUT} 760 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MNSINK l=4u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l177 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 1060 1560 0 0 {name=l178 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1100 1590 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1560 0 0 {name=l180 sig_type=std_logic lab=vss}
T {twice MNC, 0.3 V headroom at out 0.3 V, long as MPSRC for matching} 1120 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=MNOUT l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 0 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 1560 0 0 {name=l182 sig_type=std_logic lab=dn_out}
C {lab_pin.sym} 1460 1590 0 0 {name=l183 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 1560 0 0 {name=l184 sig_type=std_logic lab=vss}
T {switch, 50 mV drop at 250 uA with body effect} 1480 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MNDUMP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l185 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1780 1560 0 0 {name=l186 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 1820 1590 0 0 {name=l187 sig_type=std_logic lab=b}
C {lab_pin.sym} 1820 1560 0 0 {name=l188 sig_type=std_logic lab=vss}
T {same as MNOUT} 1840 1600 0 0 0.15 0.15 {}
C {capa.sym} 2160 1560 0 0 {name=CW2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2160 1530 0 0 {name=l189 sig_type=std_logic lab=out}
C {lab_pin.sym} 2160 1590 0 0 {name=l190 sig_type=std_logic lab=vss}
T {estimated wire load} 2200 1600 0 0 0.15 0.15 {}
C {capa.sym} 2520 1560 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2520 1530 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2520 1590 0 0 {name=l192 sig_type=std_logic lab=vss}
T {estimated wire load} 2560 1600 0 0 0.15 0.15 {}
T {REPLICA} -60 1710 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPRSRC l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l194 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1850 0 0 {name=l195 sig_type=std_logic lab=rasw}
C {lab_pin.sym} 20 1820 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {quarter of MPSRC} 40 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=MPRSW l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l197 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 340 1820 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1850 0 0 {name=l199 sig_type=std_logic lab=rep}
C {lab_pin.sym} 380 1820 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {quarter of MPOUT, always on} 400 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=MNRSW l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l201 sig_type=std_logic lab=rep}
C {lab_pin.sym} 700 1820 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1850 0 0 {name=l203 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 740 1820 0 0 {name=l204 sig_type=std_logic lab=vss}
T {quarter of MNOUT, always on} 760 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=MNRSINK l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l205 sig_type=std_logic lab=rbsw}
C {lab_pin.sym} 1060 1820 0 0 {name=l206 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1100 1850 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1820 0 0 {name=l208 sig_type=std_logic lab=vss}
T {quarter of MNSINK} 1120 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1820 0 0 {name=CM model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1790 0 0 {name=l209 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 1850 0 0 {name=l210 sig_type=std_logic lab=rep}
T {1 pF Miller cap around MPRSRC} 1480 1860 0 0 0.15 0.15 {}
T {REPLICA AMPLIFIER} -60 1970 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l211 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 2080 0 0 {name=l212 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 2110 0 0 {name=l213 sig_type=std_logic lab=qt}
C {lab_pin.sym} 20 2080 0 0 {name=l214 sig_type=std_logic lab=vss}
T {nMOS pair, wide for low Vgs at out 0.9 V} 40 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=MNA2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l215 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 2080 0 0 {name=l216 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 2110 0 0 {name=l217 sig_type=std_logic lab=qt}
C {lab_pin.sym} 380 2080 0 0 {name=l218 sig_type=std_logic lab=vss}
T {same as MNA1} 400 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=MNA3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l219 sig_type=std_logic lab=qt}
C {lab_pin.sym} 700 2080 0 0 {name=l220 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 2110 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2080 0 0 {name=l222 sig_type=std_logic lab=vss}
T {10 uA tail} 760 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2080 0 0 {name=MPA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2080 0 0 {name=l224 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1100 2110 0 0 {name=l225 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1100 2080 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {wide load keeps MNA1 saturated at out 0.9 V} 1120 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2080 0 0 {name=MPA2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=l228 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1460 2110 0 0 {name=l229 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 2080 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {same as MPA1} 1480 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MPA3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l231 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1780 2080 0 0 {name=l232 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 2110 0 0 {name=l233 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1820 2080 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {pMOS pair, takes over below out 0.5 V} 1840 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2080 0 0 {name=MPA4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2050 0 0 {name=l235 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2140 2080 0 0 {name=l236 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 2110 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 2080 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {same as MPA3} 2200 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2080 0 0 {name=MPA5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2050 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 2080 0 0 {name=l240 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2540 2110 0 0 {name=l241 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2540 2080 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {10 uA tail} 2560 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNA4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l243 sig_type=std_logic lab=qc}
C {lab_pin.sym} -20 2340 0 0 {name=l244 sig_type=std_logic lab=qc}
C {lab_pin.sym} 20 2370 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l246 sig_type=std_logic lab=vss}
T {mirror load} 40 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2340 0 0 {name=MNA5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l247 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 2340 0 0 {name=l248 sig_type=std_logic lab=qc}
C {lab_pin.sym} 380 2370 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2340 0 0 {name=l250 sig_type=std_logic lab=vss}
T {same as MNA4} 400 2380 0 0 0.15 0.15 {}
T {DUMP BUFFER} -60 2490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNF1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l251 sig_type=std_logic lab=qd}
C {lab_pin.sym} -20 2600 0 0 {name=l252 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 2630 0 0 {name=l253 sig_type=std_logic lab=qu}
C {lab_pin.sym} 20 2600 0 0 {name=l254 sig_type=std_logic lab=vss}
T {nMOS pair, wide for low Vgs at out 0.9 V} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MNF2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 0 {name=l255 sig_type=std_logic lab=dump}
C {lab_pin.sym} 340 2600 0 0 {name=l256 sig_type=std_logic lab=dump}
C {lab_pin.sym} 380 2630 0 0 {name=l257 sig_type=std_logic lab=qu}
C {lab_pin.sym} 380 2600 0 0 {name=l258 sig_type=std_logic lab=vss}
T {same as MNF1} 400 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MNF3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l259 sig_type=std_logic lab=qu}
C {lab_pin.sym} 700 2600 0 0 {name=l260 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 2630 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2600 0 0 {name=l262 sig_type=std_logic lab=vss}
T {20 uA tail for slew} 760 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2600 0 0 {name=MPF1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2600 0 0 {name=l264 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1100 2630 0 0 {name=l265 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1100 2600 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {wide load keeps MNF1 saturated at out 0.9 V} 1120 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2600 0 0 {name=MPF2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2600 0 0 {name=l268 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1460 2630 0 0 {name=l269 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1460 2600 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {same as MPF1} 1480 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MPF3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l271 sig_type=std_logic lab=qv}
C {lab_pin.sym} 1780 2600 0 0 {name=l272 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 2630 0 0 {name=l273 sig_type=std_logic lab=qe}
C {lab_pin.sym} 1820 2600 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {pMOS pair, takes over below out 0.5 V} 1840 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2600 0 0 {name=MPF4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2570 0 0 {name=l275 sig_type=std_logic lab=qv}
C {lab_pin.sym} 2140 2600 0 0 {name=l276 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2180 2630 0 0 {name=l277 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2180 2600 0 0 {name=l278 sig_type=std_logic lab=vdd}
T {same as MPF3} 2200 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2600 0 0 {name=MPF5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2570 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 2600 0 0 {name=l280 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2540 2630 0 0 {name=l281 sig_type=std_logic lab=qv}
C {lab_pin.sym} 2540 2600 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {20 uA tail for slew} 2560 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNF4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l283 sig_type=std_logic lab=qe}
C {lab_pin.sym} -20 2860 0 0 {name=l284 sig_type=std_logic lab=qe}
C {lab_pin.sym} 20 2890 0 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l286 sig_type=std_logic lab=vss}
T {mirror load} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2860 0 0 {name=MNF5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 0 {name=l287 sig_type=std_logic lab=dump}
C {lab_pin.sym} 340 2860 0 0 {name=l288 sig_type=std_logic lab=qe}
C {lab_pin.sym} 380 2890 0 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2860 0 0 {name=l290 sig_type=std_logic lab=vss}
T {same as MNF4} 400 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 2860 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l291 sig_type=std_logic lab=dump}
C {lab_pin.sym} 720 2890 0 0 {name=l292 sig_type=std_logic lab=vss}
T {2 pF holds dump through a 1 ns one-sided pulse} 760 2900 0 0 0.15 0.15 {}
T {PRESET BUFFER} -60 3010 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MNBI1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l301 sig_type=std_logic lab=bd}
C {lab_pin.sym} -20 3120 0 0 {name=l302 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 3150 0 0 {name=l303 sig_type=std_logic lab=bs}
C {lab_pin.sym} 20 3120 0 0 {name=l304 sig_type=std_logic lab=vss}
T {nMOS pair, wide so its tail keeps headroom at 0.6 V in} 40 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3120 0 0 {name=MNBI2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3090 0 0 {name=l305 sig_type=std_logic lab=pre}
C {lab_pin.sym} 340 3120 0 0 {name=l306 sig_type=std_logic lab=pre}
C {lab_pin.sym} 380 3150 0 0 {name=l307 sig_type=std_logic lab=bs}
C {lab_pin.sym} 380 3120 0 0 {name=l308 sig_type=std_logic lab=vss}
T {same as MNBI1, follower feedback} 400 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3120 0 0 {name=MNBS l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 0 {name=l309 sig_type=std_logic lab=bs}
C {lab_pin.sym} 700 3120 0 0 {name=l310 sig_type=std_logic lab=preset}
C {lab_pin.sym} 740 3150 0 0 {name=l311 sig_type=std_logic lab=bt}
C {lab_pin.sym} 740 3120 0 0 {name=l312 sig_type=std_logic lab=vss}
T {tail switch, on only during preset} 760 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3120 0 0 {name=MNBT l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3090 0 0 {name=l313 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1060 3120 0 0 {name=l314 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 3150 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3120 0 0 {name=l316 sig_type=std_logic lab=vss}
T {400 uA tail slews 80 pF by 0.6 V in 0.12 us} 1120 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3120 0 0 {name=MPBL1 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3120 0 0 {name=l318 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1460 3150 0 0 {name=l319 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1460 3120 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {mirror load} 1480 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3120 0 0 {name=MPBL2 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3120 0 0 {name=l322 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1820 3150 0 0 {name=l323 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1820 3120 0 0 {name=l324 sig_type=std_logic lab=vdd}
T {same as MPBL1} 1840 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3120 0 0 {name=MPBR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 3090 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 3120 0 0 {name=l326 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2180 3150 0 0 {name=l327 sig_type=std_logic lab=bd}
C {lab_pin.sym} 2180 3120 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {parks the load off while the tail is off} 2200 3160 0 0 0.15 0.15 {}
T {PRESET} -60 3270 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l329 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3380 0 0 {name=l330 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 3410 0 0 {name=l331 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 3380 0 0 {name=l332 sig_type=std_logic lab=vss}
T {about 1 k with MPP} 40 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3380 0 0 {name=MPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3350 0 0 {name=l333 sig_type=std_logic lab=pre}
C {lab_pin.sym} 340 3380 0 0 {name=l334 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 380 3410 0 0 {name=l335 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 3380 0 0 {name=l336 sig_type=std_logic lab=vdd}
T {same as MNP} 400 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3380 0 0 {name=MNPH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3350 0 0 {name=l337 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 3380 0 0 {name=l338 sig_type=std_logic lab=preset}
C {lab_pin.sym} 740 3410 0 0 {name=l339 sig_type=std_logic lab=pre}
C {lab_pin.sym} 740 3380 0 0 {name=l340 sig_type=std_logic lab=vss}
T {drives C1 directly, R1 C1 alone would take 2 us} 760 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3380 0 0 {name=MPPH l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3350 0 0 {name=l341 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 3380 0 0 {name=l342 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1100 3410 0 0 {name=l343 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1100 3380 0 0 {name=l344 sig_type=std_logic lab=vdd}
T {same as MNPH} 1120 3420 0 0 0.15 0.15 {}
C {capa.sym} 1440 3380 0 0 {name=CW4 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1440 3350 0 0 {name=l345 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 3410 0 0 {name=l346 sig_type=std_logic lab=vss}
T {estimated wire load, route to C1} 1480 3420 0 0 0.15 0.15 {}
T {LEG SWITCHES} -60 3530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPSEN l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l408 sig_type=std_logic lab=asw}
C {lab_pin.sym} -20 3640 0 0 {name=l409 sig_type=std_logic lab=legs_enb}
C {lab_pin.sym} 20 3670 0 0 {name=l410 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 3640 0 0 {name=l411 sig_type=std_logic lab=vdd}
T {opens the source leg in standby, as MPOUT, because a wider switch loads node a and moved the net charge} 40 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3640 0 0 {name=MNSEN l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3610 0 0 {name=l412 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 3640 0 0 {name=l413 sig_type=std_logic lab=legs_en}
C {lab_pin.sym} 380 3670 0 0 {name=l414 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 380 3640 0 0 {name=l415 sig_type=std_logic lab=vss}
T {opens the sink leg in standby, twice MNOUT} 400 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3640 0 0 {name=MPRSEN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3610 0 0 {name=l416 sig_type=std_logic lab=rasw}
C {lab_pin.sym} 700 3640 0 0 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3670 0 0 {name=l418 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 740 3640 0 0 {name=l419 sig_type=std_logic lab=vdd}
T {quarter of MPSEN, always on, so the replica sees the same drop} 760 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3640 0 0 {name=MNRSEN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3610 0 0 {name=l420 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1060 3640 0 0 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3670 0 0 {name=l422 sig_type=std_logic lab=rbsw}
C {lab_pin.sym} 1100 3640 0 0 {name=l423 sig_type=std_logic lab=vss}
T {quarter of MNSEN, always on} 1120 3680 0 0 0.15 0.15 {}
