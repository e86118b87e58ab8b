v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd25}
C {iopin.sym} -400 280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
T {PAIR AND LOADS} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=basep}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Nx=8, carries the whole 8 mA when switched} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=basen}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=emit}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1} 400 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=10e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=outp}
T {about 120 ohm with contacts, so 0.3 V zero-peak survives the tree at slow} 760 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R2 w=10e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=outn}
T {matches R1} 1120 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1 w=6.83e-6 l=6.83e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1440 30 0 0 {name=l14 sig_type=std_logic lab=basep}
T {70 fF from the tank, own base bias} 1480 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 w=6.83e-6 l=6.83e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 30 0 0 {name=l16 sig_type=std_logic lab=basen}
T {matches C1} 1840 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R3 w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l17 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 0 310 0 0 {name=l18 sig_type=std_logic lab=basep}
T {3 k base feed} 40 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 280 0 0 {name=R4 w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 250 0 0 {name=l19 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 360 310 0 0 {name=l20 sig_type=std_logic lab=basen}
T {matches R3} 400 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 280 0 0 {name=R5 w=0.5e-6 l=9.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 250 0 0 {name=l21 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 720 310 0 0 {name=l22 sig_type=std_logic lab=vbase}
T {bases at 0.67 vdd25, leaves the cascode and tail 0.8 V, 0.48 um shorter for the header above it} 760 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 280 0 0 {name=R6 w=0.5e-6 l=18.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 250 0 0 {name=l23 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1080 310 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lower leg, 160 uA so the base current barely moves the bias, to vss so that the bases fall to 0 V in standby} 1120 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 280 0 0 {name=C3 w=20.00e-6 l=20.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 250 0 0 {name=l25 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1440 310 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bias decoupling} 1480 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 280 0 0 {name=M4 l=0.45u w=40u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 250 0 0 {name=l43 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1780 280 0 0 {name=l44 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1820 310 0 0 {name=l45 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1820 280 0 0 {name=l46 sig_type=std_logic lab=vdd25}
T {header of the base divider, off in standby so that the bases and emitters fall to 0 V and the lv switch M3 sees no more than its 1.32 V} 1840 230 0 0 0.15 0.15 {}
T {STANDBY LEVEL SHIFTER} -40 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M5 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1090 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1150 0 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {inverter for the shifter's second input, small, drives two gates} 40 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1120 0 0 {name=M6 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 380 1090 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 1120 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 1150 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1120 0 0 {name=l54 sig_type=std_logic lab=vss}
T {matches M5} 400 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1120 0 0 {name=M7 l=0.45u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 1090 0 0 {name=l55 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 700 1120 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1150 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l58 sig_type=std_logic lab=vss}
T {level shifter to vdd25 for the header, four times M9 so that 1.14 V at ss flips it} 760 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1120 0 0 {name=M8 l=0.45u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 1090 0 0 {name=l59 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 1060 1120 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 1150 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1120 0 0 {name=l62 sig_type=std_logic lab=vss}
T {matches M7} 1120 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1120 0 0 {name=M9 l=0.45u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 1090 0 0 {name=l63 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1420 1120 0 0 {name=l64 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 1460 1150 0 0 {name=l65 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1460 1120 0 0 {name=l66 sig_type=std_logic lab=vdd25}
T {cross-coupled load, small, no static current} 1480 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1120 0 0 {name=M10 l=0.45u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 1090 0 0 {name=l67 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1780 1120 0 0 {name=l68 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1820 1150 0 0 {name=l69 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 1820 1120 0 0 {name=l70 sig_type=std_logic lab=vdd25}
T {matches M9} 1840 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1120 0 0 {name=M11 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2180 1090 0 0 {name=l71 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2140 1120 0 0 {name=l72 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 2180 1150 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1120 0 0 {name=l74 sig_type=std_logic lab=vss}
T {pulls the emitters to 0 V in standby, where M3 leaves them floating with the bases at 0 V, so no reverse bias on the HBTs' base-emitter junctions} 2200 1070 0 0 0.15 0.15 {}
T {TAIL} -40 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M1 l=1u w=4u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 530 0 0 {name=l27 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 560 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 590 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l30 sig_type=std_logic lab=vss}
T {diode, l=1u keeps ib above 0.45 V at fast} 40 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=M2 l=1u w=660u ng=660 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 380 530 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 560 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 590 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l34 sig_type=std_logic lab=vss}
T {660 fingers against 4 in M1 for 8 mA} 400 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=M3 l=0.13u w=200u ng=40 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 530 0 0 {name=l35 sig_type=std_logic lab=emit}
C {lab_pin.sym} 700 560 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 590 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 560 0 0 {name=l38 sig_type=std_logic lab=vss}
T {en switch, lv is enough because the emitters sit below 0.9 V} 760 510 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 730 0 0 0.4 0.4 {}
C {capa.sym} 0 840 0 0 {name=Cw1 value=5f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 810 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 870 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output wiring} 40 790 0 0 0.15 0.15 {}
C {capa.sym} 360 840 0 0 {name=Cw2 value=5f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 360 810 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 870 0 0 {name=l42 sig_type=std_logic lab=vss}
T {output wiring} 400 790 0 0 0.15 0.15 {}
T {MOS junction areas come from w and ng (as and ad are left at 0)} -400 -200 0 0 0.3 0.3 {}
