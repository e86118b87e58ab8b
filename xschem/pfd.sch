v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The kit computes junction areas from w and ng when as and ad are left 0.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {opin.sym} -300 80 0 0 {name=p3 lab=up}
C {opin.sym} -300 120 0 0 {name=p4 lab=upb}
C {opin.sym} -300 160 0 0 {name=p5 lab=dn}
C {opin.sym} -300 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1u l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pau}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {precharge of n1u while ref is low, wide for a short recovery after reset} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2u l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=n1u}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=pau}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {opens the precharge during reset so the pull-down never fights it} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1u l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=n1u}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {reset pull-down of n1u, wide for a short reset} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3u l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=n2u}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=n1u}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {restores n2u high on reset, wide because it ends the reset pulse} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN2u l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=n2u}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=nbu}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {evaluate on the ref edge, wide for a short edge-to-output delay} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN3u l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=nbu}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=n1u}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {series evaluate device, same width as its partner} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN4u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=n3u}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=n2u}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {always-on pass gate, matches one inverter delay for up} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MP4u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l29 lab=n3u}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 440 190 0 1 {name=l31 lab=n2u}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=vdd}
T {always-on pass gate, pMOS half} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP5u l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=up}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=n3u}
C {lab_pin.sym} 860 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
T {drives up into 5 fF of pump switch gate} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN5u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=up}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=n3u}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=vss}
T {drives up into 5 fF} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MP6u l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l41 lab=n4u}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=n2u}
C {lab_pin.sym} 1700 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
T {first inverter of the upb path, sized so upb crosses with up} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MN6u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=n4u}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=n2u}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
T {same ratio as its pMOS} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP7u l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=upb}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=n4u}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {drives upb into 5 fF, same as up} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MN7u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=upb}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=n4u}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vss}
T {drives upb into 5 fF} 480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MP8u l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l57 lab=iup}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=n2u}
C {lab_pin.sym} 860 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
T {copy of up for the reset NAND alone, keeps the pump load out of the reset loop} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MN8u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=iup}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=n2u}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vss}
T {reset copy of up, light load} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MP1d l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l65 lab=pad}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 1700 410 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
T {precharge of n1d while fb is low, wide for a short recovery after reset} 1740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=MP2d l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l69 lab=n1d}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 2120 410 0 1 {name=l71 lab=pad}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=vdd}
T {opens the precharge during reset so the pull-down never fights it} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN1d l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=n1d}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {reset pull-down of n1d, wide for a short reset} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MP3d l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l77 lab=n2d}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=n1d}
C {lab_pin.sym} 440 630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=vdd}
T {restores n2d high on reset, wide because it ends the reset pulse} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MN2d l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=n2d}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=nbd}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=vss}
T {evaluate on the fb edge, wide for a short edge-to-output delay} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MN3d l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=nbd}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=n1d}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
T {series evaluate device, same width as its partner} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MN4d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=n3d}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=n2d}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=vss}
T {always-on pass gate, matches one inverter delay for dn} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MP4d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l93 lab=n3d}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2120 630 0 1 {name=l95 lab=n2d}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=vdd}
T {always-on pass gate, pMOS half} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP5d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l97 lab=dn}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=n3d}
C {lab_pin.sym} 20 850 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vdd}
T {drives dn into 5 fF of pump switch gate} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN5d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=dn}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=n3d}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=vss}
T {drives dn into 5 fF} 480 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MP6d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 1 {name=l105 lab=n4d}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=n2d}
C {lab_pin.sym} 860 850 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=vdd}
T {first inverter of the dnb path, sized so dnb crosses with dn} 900 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MN6d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=n4d}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=n2d}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=vss}
T {same ratio as its pMOS} 1320 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MP7d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 1 {name=l113 lab=dnb}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=n4d}
C {lab_pin.sym} 1700 850 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=vdd}
T {drives dnb into 5 fF, same as dn} 1740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MN7d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=dnb}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=n4d}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vss}
T {drives dnb into 5 fF} 2160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP8d l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=idn}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=n2d}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
T {copy of dn for the reset NAND alone, keeps the pump load out of the reset loop} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MN8d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l125 lab=idn}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=n2d}
C {lab_pin.sym} 440 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=vss}
T {reset copy of dn, light load} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MN8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l129 lab=rstb0}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=iup}
C {lab_pin.sym} 860 1130 0 1 {name=l131 lab=nn}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=vss}
T {NAND of the reset copies of up and dn, series nMOS wide for a fast reset} 900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MN9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 lab=nn}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=idn}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=vss}
T {second series nMOS of the NAND} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 1 {name=l137 lab=rstb0}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=iup}
C {lab_pin.sym} 1700 1070 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=vdd}
T {NAND pull-up, small to keep iup and idn light} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l141 lab=rstb0}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=idn}
C {lab_pin.sym} 2120 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=vdd}
T {NAND pull-up, same as its partner} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l145 lab=rst}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=rstb0}
C {lab_pin.sym} 20 1290 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vdd}
T {reset driver for four gates in both halves} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1320 0 0 {name=MN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=rst}
C {lab_pin.sym} 400 1320 0 0 {name=l150 lab=rstb0}
C {lab_pin.sym} 440 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 440 1320 0 1 {name=l152 lab=vss}
T {reset driver} 480 1360 0 0 0.2 0.2 {}
C {capa.sym} 840 1320 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 840 1290 0 1 {name=l153 lab=rst}
C {lab_pin.sym} 840 1350 0 1 {name=l154 lab=vss}
T {estimated wire load, reset net across both halves} 900 1360 0 0 0.2 0.2 {}
C {capa.sym} 1260 1320 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1260 1290 0 1 {name=l155 lab=up}
C {lab_pin.sym} 1260 1350 0 1 {name=l156 lab=vss}
T {estimated wire load, up to the pump} 1320 1360 0 0 0.2 0.2 {}
C {capa.sym} 1680 1320 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1680 1290 0 1 {name=l157 lab=upb}
C {lab_pin.sym} 1680 1350 0 1 {name=l158 lab=vss}
T {estimated wire load, upb to the pump} 1740 1360 0 0 0.2 0.2 {}
C {capa.sym} 2100 1320 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2100 1290 0 1 {name=l159 lab=dn}
C {lab_pin.sym} 2100 1350 0 1 {name=l160 lab=vss}
T {estimated wire load, dn to the pump} 2160 1360 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1510 0 1 {name=l161 lab=dnb}
C {lab_pin.sym} 0 1570 0 1 {name=l162 lab=vss}
T {estimated wire load, dnb to the pump} 60 1580 0 0 0.2 0.2 {}
