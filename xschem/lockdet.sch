v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The kit computes junction areas from w and ng when as and ad are left 0.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=up}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clr}
C {opin.sym} -300 200 0 0 {name=p6 lab=phase_bad}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDu1 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=dlu1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNDu1 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=dlu1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {delay stage, long channel} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPDu2 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=dlu2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=dlu1}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNDu2 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=dlu2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=dlu1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {delay stage, long channel} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPDu3 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=dlu3}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=dlu2}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNDu3 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=dlu3}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=dlu2}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {delay stage, long channel} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPDu4 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=dlu4}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=dlu3}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MNDu4 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=dlu4}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=dlu3}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=vss}
T {delay stage, long channel} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MPEu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=ckbu}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=dlu4}
C {lab_pin.sym} 860 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
T {squares the delayed edge, the sampler misses data behind a slow clock} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MNEu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=ckbu}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=dlu4}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=vss}
T {edge squaring stage} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MPEu2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l41 lab=cku}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=ckbu}
C {lab_pin.sym} 1700 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
T {clock driver for three sampler gates} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MNEu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=cku}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=ckbu}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
T {clock driver} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MS1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=sau}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=up}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {sampler input, wide so x settles before the clock edge} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MS2u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l53 lab=xu}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=cku}
C {lab_pin.sym} 440 410 0 1 {name=l55 lab=sau}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vdd}
T {sampler input clock device, same as its series partner} 480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MS3u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=xu}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=up}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vss}
T {sampler input pull-down, light load on up} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MS4u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l61 lab=yu}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=cku}
C {lab_pin.sym} 1280 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
T {sampler precharge} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MS5u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=yu}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=xu}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=sbu}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=vss}
T {sampler evaluate} 1740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MS6u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=sbu}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=cku}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=vss}
T {sampler evaluate clock device} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MS7u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=qbu}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=yu}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vdd}
T {sampler output pull-up} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MS8u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=qbu}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=cku}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=scu}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
T {sampler output clock device} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MS9u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=scu}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=yu}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=vss}
T {sampler output pull-down} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MPFu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=flagu}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=qbu}
C {lab_pin.sym} 1280 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=vdd}
T {flag inverter, minimum drive} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MNFu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=flagu}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=qbu}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=vss}
T {flag inverter} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MPDd1 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l93 lab=dld1}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 2120 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNDd1 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=dld1}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=fb}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
T {delay stage, long channel} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MPDd2 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l101 lab=dld2}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=dld1}
C {lab_pin.sym} 440 850 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 480 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MNDd2 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=dld2}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=dld1}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=vss}
T {delay stage, long channel} 900 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MPDd3 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l109 lab=dld3}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=dld2}
C {lab_pin.sym} 1280 850 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 1320 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=MNDd3 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=dld3}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=dld2}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=vss}
T {delay stage, long channel} 1740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MPDd4 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l117 lab=dld4}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=dld3}
C {lab_pin.sym} 2120 850 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vdd}
T {four long-channel stages place the sample 50 ps past the reset pulse} 2160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNDd4 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=dld4}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=dld3}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vss}
T {delay stage, long channel} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MPEd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l125 lab=ckbd}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=dld4}
C {lab_pin.sym} 440 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=vdd}
T {squares the delayed edge, the sampler misses data behind a slow clock} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MNEd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l129 lab=ckbd}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=dld4}
C {lab_pin.sym} 860 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=vss}
T {edge squaring stage} 900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MPEd2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l133 lab=ckd}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=ckbd}
C {lab_pin.sym} 1280 1070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=vdd}
T {clock driver for three sampler gates} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MNEd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 lab=ckd}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=ckbd}
C {lab_pin.sym} 1700 1130 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=vss}
T {clock driver} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MS1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l141 lab=sad}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 2120 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=vdd}
T {sampler input, wide so x settles before the clock edge} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MS2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l145 lab=xd}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=ckd}
C {lab_pin.sym} 20 1290 0 1 {name=l147 lab=sad}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vdd}
T {sampler input clock device, same as its series partner} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1320 0 0 {name=MS3d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=xd}
C {lab_pin.sym} 400 1320 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 440 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 440 1320 0 1 {name=l152 lab=vss}
T {sampler input pull-down, light load on dn} 480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=MS4d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1350 0 1 {name=l153 lab=yd}
C {lab_pin.sym} 820 1320 0 0 {name=l154 lab=ckd}
C {lab_pin.sym} 860 1290 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 860 1320 0 1 {name=l156 lab=vdd}
T {sampler precharge} 900 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=MS5d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 lab=yd}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 lab=xd}
C {lab_pin.sym} 1280 1350 0 1 {name=l159 lab=sbd}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 lab=vss}
T {sampler evaluate} 1320 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1320 0 0 {name=MS6d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l161 lab=sbd}
C {lab_pin.sym} 1660 1320 0 0 {name=l162 lab=ckd}
C {lab_pin.sym} 1700 1350 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1700 1320 0 1 {name=l164 lab=vss}
T {sampler evaluate clock device} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=MS7d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 1 {name=l165 lab=qbd}
C {lab_pin.sym} 2080 1320 0 0 {name=l166 lab=yd}
C {lab_pin.sym} 2120 1290 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 1320 0 1 {name=l168 lab=vdd}
T {sampler output pull-up} 2160 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MS8d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=qbd}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=ckd}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=scd}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=vss}
T {sampler output clock device} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1540 0 0 {name=MS9d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l173 lab=scd}
C {lab_pin.sym} 400 1540 0 0 {name=l174 lab=yd}
C {lab_pin.sym} 440 1570 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l176 lab=vss}
T {sampler output pull-down} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1540 0 0 {name=MPFd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l177 lab=flagd}
C {lab_pin.sym} 820 1540 0 0 {name=l178 lab=qbd}
C {lab_pin.sym} 860 1510 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 860 1540 0 1 {name=l180 lab=vdd}
T {flag inverter, minimum drive} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1540 0 0 {name=MNFd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l181 lab=flagd}
C {lab_pin.sym} 1240 1540 0 0 {name=l182 lab=qbd}
C {lab_pin.sym} 1280 1570 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1280 1540 0 1 {name=l184 lab=vss}
T {flag inverter} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1540 0 0 {name=ML1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l185 lab=la}
C {lab_pin.sym} 1660 1540 0 0 {name=l186 lab=flagu}
C {lab_pin.sym} 1700 1510 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1700 1540 0 1 {name=l188 lab=vdd}
T {NOR3 stack, relaxed speed} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=ML2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l189 lab=lb}
C {lab_pin.sym} 2080 1540 0 0 {name=l190 lab=flagd}
C {lab_pin.sym} 2120 1510 0 1 {name=l191 lab=la}
C {lab_pin.sym} 2120 1540 0 1 {name=l192 lab=vdd}
T {NOR3 stack} 2160 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=ML3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l193 lab=setb}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=hold}
C {lab_pin.sym} 20 1730 0 1 {name=l195 lab=lb}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=vdd}
T {NOR3 stack} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l197 lab=setb}
C {lab_pin.sym} 400 1760 0 0 {name=l198 lab=flagu}
C {lab_pin.sym} 440 1790 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 440 1760 0 1 {name=l200 lab=vss}
T {NOR3 pull-down, minimum} 480 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l201 lab=setb}
C {lab_pin.sym} 820 1760 0 0 {name=l202 lab=flagd}
C {lab_pin.sym} 860 1790 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 860 1760 0 1 {name=l204 lab=vss}
T {NOR3 pull-down, minimum} 900 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l205 lab=setb}
C {lab_pin.sym} 1240 1760 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 1280 1790 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1280 1760 0 1 {name=l208 lab=vss}
T {NOR3 pull-down, minimum} 1320 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l209 lab=lc}
C {lab_pin.sym} 1660 1760 0 0 {name=l210 lab=clr}
C {lab_pin.sym} 1700 1730 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1700 1760 0 1 {name=l212 lab=vdd}
T {NOR2 stack} 1740 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l213 lab=hold}
C {lab_pin.sym} 2080 1760 0 0 {name=l214 lab=setb}
C {lab_pin.sym} 2120 1730 0 1 {name=l215 lab=lc}
C {lab_pin.sym} 2120 1760 0 1 {name=l216 lab=vdd}
T {NOR2 stack} 2160 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=hold}
C {lab_pin.sym} -20 1980 0 0 {name=l218 lab=clr}
C {lab_pin.sym} 20 2010 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l220 lab=vss}
T {clear pull-down, minimum} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1980 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l221 lab=hold}
C {lab_pin.sym} 400 1980 0 0 {name=l222 lab=setb}
C {lab_pin.sym} 440 2010 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 440 1980 0 1 {name=l224 lab=vss}
T {NOR2 pull-down, minimum} 480 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2010 0 1 {name=l225 lab=phase_bad}
C {lab_pin.sym} 820 1980 0 0 {name=l226 lab=setb}
C {lab_pin.sym} 860 1950 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 860 1980 0 1 {name=l228 lab=vdd}
T {output to the logic, minimum drive} 900 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1980 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l229 lab=phase_bad}
C {lab_pin.sym} 1240 1980 0 0 {name=l230 lab=setb}
C {lab_pin.sym} 1280 2010 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l232 lab=vss}
T {output inverter} 1320 2020 0 0 0.2 0.2 {}
