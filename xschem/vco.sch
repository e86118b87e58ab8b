v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=band0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=band1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=band2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=band3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -400 290 0 0 {name=p13 lab=ib_var}
C {iopin.sym} -400 305 0 0 {name=p14 lab=ib_tune}
C {iopin.sym} -400 320 0 0 {name=p9 lab=en}
C {iopin.sym} -400 340 0 0 {name=p15 lab=bias_en}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd25}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {CORE} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=basep}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Nx=4, carries the whole 4 mA tail at each swing peak} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=basen}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=emit}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1} 400 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1 w=10.00e-6 l=10.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=basep}
T {150 fF, large against the base input so the base sees most of the swing} 760 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C2 w=10.00e-6 l=10.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=basen}
T {matches C1} 1120 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1440 30 0 0 {name=l14 sig_type=std_logic lab=basep}
T {3 k, isolates the base from the bias decoupling} 1480 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2 w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l15 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1800 30 0 0 {name=l16 sig_type=std_logic lab=basen}
T {matches R1} 1840 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R3 w=1.0e-6 l=14.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l17 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 0 310 0 0 {name=l18 sig_type=std_logic lab=vbase}
T {bases at 0.83 vdd25 to hold the peak Vce near 1.6 V, 0.75 um shorter for the header above it} 40 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 280 0 0 {name=R4 w=0.5e-6 l=37.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 250 0 0 {name=l19 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 360 310 0 0 {name=l20 sig_type=std_logic lab=vss}
T {lower leg, 100 uA in the divider, to vss so that the bases fall to 0 V in standby} 400 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 280 0 0 {name=C3 w=20.00e-6 l=20.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l21 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 720 310 0 0 {name=l22 sig_type=std_logic lab=vss}
T {600 fF, shorts the base bias at 15 GHz} 760 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 280 0 0 {name=C4 w=6.75e-6 l=6.75e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 310 0 0 {name=l24 sig_type=std_logic lab=outn}
T {68 fF fixed, centres the range with the ILFD injectors and the compensation group as load} 1120 230 0 0 0.15 0.15 {}
T {TAIL} -40 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M1 l=1u w=4u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 530 0 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 560 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 590 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l28 sig_type=std_logic lab=vss}
T {diode, l=1u keeps ib above 0.45 V at fast} 40 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=M2 l=1u w=324u ng=324 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 380 530 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 560 0 0 {name=l30 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 380 590 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l32 sig_type=std_logic lab=vss}
T {324 fingers against 4 in M1, 5.1 mA from 63 uA, gate on the filtered ibf. 8% above 300 for more ILFD drive, as far as the peak Vce at fast and band 0 allows} 400 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 560 0 0 {name=M3 l=0.45u w=1800u ng=360 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 530 0 0 {name=l33 sig_type=std_logic lab=emit}
C {lab_pin.sym} 700 560 0 0 {name=l34 sig_type=std_logic lab=ens}
C {lab_pin.sym} 740 590 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 560 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wide so the enable alone biases it, keeps M2 below 1.32 V, off in standby} 760 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 560 0 0 {name=M4 l=1u w=22u ng=22 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 530 0 0 {name=l361 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1060 560 0 0 {name=l362 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1100 590 0 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 560 0 0 {name=l364 sig_type=std_logic lab=vss}
T {0.34 mA more for bands 8 to 15, scaled with M2, where the tank is lossier, kept small because the swing step at band 8 shifts the band step into it, gate on ibf} 1120 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=M5 l=0.13u w=20u ng=10 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 530 0 0 {name=l365 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 560 0 0 {name=l366 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1460 590 0 0 {name=l367 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1460 560 0 0 {name=l368 sig_type=std_logic lab=vss}
T {switches M4 with band3} 1480 510 0 0 0.15 0.15 {}
T {VARACTORS} -40 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 840 0 0 {name=MV1 l=0.5u w=4.5u ng=4 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 20 810 0 0 {name=l37 sig_type=std_logic lab=varp1}
C {lab_pin.sym} -20 840 0 0 {name=l38 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 870 0 0 {name=l39 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 20 840 0 0 {name=l40 sig_type=std_logic lab=vss}
T {group 1, 4.5/0.5 um. The long channel has a threshold about 0.19 V below group 2's, so its C-V step lies above group 2's and holds KVCO at the top of the lock window} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 840 0 0 {name=CV1 w=5.00e-6 l=5.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 810 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 870 0 0 {name=l42 sig_type=std_logic lab=varp1}
T {38 fF, small against the group's depletion capacitance, so its channels stay within 1.32 V at vctrl 0.9 V} 400 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 840 0 0 {name=RV1 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 810 0 0 {name=l43 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 720 870 0 0 {name=l44 sig_type=std_logic lab=vctrl}
T {4 k from vctrl puts the pole near 100 MHz, and the p and n sides cancel at vctrl} 760 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1080 840 0 0 {name=MW1 l=0.5u w=4.5u ng=4 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 1100 810 0 0 {name=l45 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 1060 840 0 0 {name=l46 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1100 870 0 0 {name=l47 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 1100 840 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matches MV1} 1120 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 840 0 0 {name=CW1 w=5.00e-6 l=5.00e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 810 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 870 0 0 {name=l50 sig_type=std_logic lab=varn1}
T {matches CV1} 1480 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=RW1 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 0 {name=l51 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 1800 870 0 0 {name=l52 sig_type=std_logic lab=vctrl}
T {matches RV1} 1840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1120 0 0 {name=MV2 l=0.13u w=50u ng=50 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 20 1090 0 0 {name=l53 sig_type=std_logic lab=varp2}
C {lab_pin.sym} -20 1120 0 0 {name=l54 sig_type=std_logic lab=vtune2}
C {lab_pin.sym} 20 1150 0 0 {name=l55 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 20 1120 0 0 {name=l56 sig_type=std_logic lab=vss}
T {group 2, 50 um, gate on vtune2 so that its step lies below group 1's} 40 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1120 0 0 {name=CV2 w=10.80e-6 l=10.80e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 1090 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 1150 0 0 {name=l58 sig_type=std_logic lab=varp2}
T {175 fF. With the wider varactor about 0.65 of the swing reaches the channels, so they stay within 1.32 V at vctrl 0.9 V} 400 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1120 0 0 {name=RV2 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1090 0 0 {name=l59 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 720 1150 0 0 {name=l60 sig_type=std_logic lab=vctrl}
T {4 k from vctrl puts the pole near 100 MHz, and the p and n sides cancel at vctrl} 760 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1080 1120 0 0 {name=MW2 l=0.13u w=50u ng=50 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 1100 1090 0 0 {name=l61 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 1060 1120 0 0 {name=l62 sig_type=std_logic lab=vtune2}
C {lab_pin.sym} 1100 1150 0 0 {name=l63 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 1100 1120 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches MV2} 1120 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1120 0 0 {name=CW2 w=10.80e-6 l=10.80e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1090 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 1150 0 0 {name=l66 sig_type=std_logic lab=varn2}
T {matches CV2} 1480 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1120 0 0 {name=RW2 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1090 0 0 {name=l67 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 1800 1150 0 0 {name=l68 sig_type=std_logic lab=vctrl}
T {matches RV2} 1840 1070 0 0 0.15 0.15 {}
T {VARACTOR REFERENCES} -40 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MR1 l=2u w=16u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l301 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} -20 1400 0 0 {name=l302 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 20 1430 0 0 {name=l303 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 20 1400 0 0 {name=l304 sig_type=std_logic lab=vdd25}
T {diode for the flat current from the bias block} 40 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1400 0 0 {name=MR2 l=2u w=16u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 380 1370 0 0 {name=l305 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 340 1400 0 0 {name=l306 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 380 1430 0 0 {name=l307 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 380 1400 0 0 {name=l308 sig_type=std_logic lab=vdd25}
T {1:1, fed from vdd25 so the references can sit above vdd} 400 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=RT w=0.5e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l309 sig_type=std_logic lab=ntrack}
C {lab_pin.sym} 720 1430 0 0 {name=l310 sig_type=std_logic lab=vmid}
T {with MD and RTS above it, vtune near 1.2 V at 25 C, shortened by the length of RTS} 760 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 1400 0 0 {name=RB w=0.5e-6 l=21.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l311 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1080 1430 0 0 {name=l312 sig_type=std_logic lab=vss}
T {vmid at 0.4 V for the compensation group} 1120 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1400 0 0 {name=CL0 w=50e-6 l=50e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 0 {name=l313 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1440 1430 0 0 {name=l314 sig_type=std_logic lab=vss}
T {3.7 pF, keeps the ladder's noise below the loop bandwidth} 1480 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CL1 w=50e-6 l=50e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l315 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1800 1430 0 0 {name=l316 sig_type=std_logic lab=vss}
T {matches CL0} 1840 1350 0 0 0.15 0.15 {}
T {TEMPERATURE COMPENSATION} 2160 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1400 0 0 {name=MR3 l=2u w=16u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2220 1370 0 0 {name=l317 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2180 1400 0 0 {name=l318 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 2220 1430 0 0 {name=l319 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 2220 1400 0 0 {name=l320 sig_type=std_logic lab=vdd25}
T {diode for the falling current from the bias block} 2240 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1400 0 0 {name=MR4 l=2u w=16u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2580 1370 0 0 {name=l321 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2540 1400 0 0 {name=l322 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 2580 1430 0 0 {name=l323 sig_type=std_logic lab=vcomp}
C {lab_pin.sym} 2580 1400 0 0 {name=l324 sig_type=std_logic lab=vdd25}
T {matches MR2} 2600 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2920 1400 0 0 {name=RTC w=0.5e-6 l=52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1370 0 0 {name=l325 sig_type=std_logic lab=vcomp}
C {lab_pin.sym} 2920 1430 0 0 {name=l326 sig_type=std_logic lab=ncomp}
T {vcomp near 1.1 V at 25 C, falling about 1.8 mV/K} 2960 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3280 1400 0 0 {name=CL2 w=50e-6 l=50e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3280 1370 0 0 {name=l327 sig_type=std_logic lab=vcomp}
C {lab_pin.sym} 3280 1430 0 0 {name=l328 sig_type=std_logic lab=vss}
T {matches CL0} 3320 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 840 0 0 {name=MV3 l=0.13u w=30u ng=30 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 2220 810 0 0 {name=l329 sig_type=std_logic lab=varp3}
C {lab_pin.sym} 2180 840 0 0 {name=l330 sig_type=std_logic lab=vcomp}
C {lab_pin.sym} 2220 870 0 0 {name=l331 sig_type=std_logic lab=varp3}
C {lab_pin.sym} 2220 840 0 0 {name=l332 sig_type=std_logic lab=vss}
T {group 3, sized so that vcomp cancels the tank drift} 2240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 840 0 0 {name=CV3 w=15.76e-6 l=15.76e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2560 810 0 0 {name=l333 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2560 870 0 0 {name=l334 sig_type=std_logic lab=varp3}
T {373 fF} 2600 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2920 840 0 0 {name=RV3 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 810 0 0 {name=l335 sig_type=std_logic lab=varp3}
C {lab_pin.sym} 2920 870 0 0 {name=l336 sig_type=std_logic lab=vmid}
T {4 k like the tuning feeds, for their low noise} 2960 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 1120 0 0 {name=MW3 l=0.13u w=30u ng=30 model=sg13_lv_nmos spiceprefix=X rfmode=1 m=1}
C {lab_pin.sym} 2220 1090 0 0 {name=l337 sig_type=std_logic lab=varn3}
C {lab_pin.sym} 2180 1120 0 0 {name=l338 sig_type=std_logic lab=vcomp}
C {lab_pin.sym} 2220 1150 0 0 {name=l339 sig_type=std_logic lab=varn3}
C {lab_pin.sym} 2220 1120 0 0 {name=l340 sig_type=std_logic lab=vss}
T {matches MV3} 2240 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 1120 0 0 {name=CW3 w=15.76e-6 l=15.76e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2560 1090 0 0 {name=l341 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2560 1150 0 0 {name=l342 sig_type=std_logic lab=varn3}
T {matches CV3} 2600 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2920 1120 0 0 {name=RW3 w=1.0e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 1090 0 0 {name=l343 sig_type=std_logic lab=varn3}
C {lab_pin.sym} 2920 1150 0 0 {name=l344 sig_type=std_logic lab=vmid}
T {matches RV3} 2960 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1400 0 0 {name=MD l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3660 1370 0 0 {name=l370 sig_type=std_logic lab=vtune2}
C {lab_pin.sym} 3620 1400 0 0 {name=l371 sig_type=std_logic lab=vtune2}
C {lab_pin.sym} 3660 1430 0 0 {name=l372 sig_type=std_logic lab=ntrack}
C {lab_pin.sym} 3660 1400 0 0 {name=l373 sig_type=std_logic lab=vss}
T {diode of the varactors' own device and source voltage, so vtune follows their threshold over process and temperature} 3680 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1400 0 0 {name=MD2 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 4020 1370 0 0 {name=l374 sig_type=std_logic lab=ncomp}
C {lab_pin.sym} 3980 1400 0 0 {name=l375 sig_type=std_logic lab=ncomp}
C {lab_pin.sym} 4020 1430 0 0 {name=l376 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1400 0 0 {name=l377 sig_type=std_logic lab=vss}
T {threshold diode under RTC, so the compensation group keeps its bias against its threshold at every process corner} 4040 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4360 1400 0 0 {name=RTS w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4360 1370 0 0 {name=l378 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 4360 1430 0 0 {name=l379 sig_type=std_logic lab=vtune2}
T {vtune2 0.18 V below vtune for group 2, from the ladder's own current} 4400 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4720 1400 0 0 {name=CL3 w=30e-6 l=30e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 4720 1370 0 0 {name=l380 sig_type=std_logic lab=vtune2}
C {lab_pin.sym} 4720 1430 0 0 {name=l381 sig_type=std_logic lab=vss}
T {1.35 pF, holds group 2's gates at 30 GHz} 4760 1350 0 0 0.15 0.15 {}
T {BANK SWITCH OFFSET} 2160 1570 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2200 1680 0 0 {name=RF0 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1650 0 0 {name=l345 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 2200 1710 0 0 {name=l346 sig_type=std_logic lab=bias0}
T {lifts an on switch to 0.2 V so that its gate stays within 1.32 V of the swing, on vddb so that it is off in standby} 2240 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 1960 0 0 {name=RF1 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1930 0 0 {name=l347 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 2200 1990 0 0 {name=l348 sig_type=std_logic lab=bias1}
T {matches RF0} 2240 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 2240 0 0 {name=RF2 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2210 0 0 {name=l349 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 2200 2270 0 0 {name=l350 sig_type=std_logic lab=bias2}
T {matches RF0} 2240 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 2520 0 0 {name=RF3 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2490 0 0 {name=l351 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 2200 2550 0 0 {name=l352 sig_type=std_logic lab=bias3}
T {matches RF0} 2240 2470 0 0 0.15 0.15 {}
T {BAND BANK} -40 1570 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CB0 w=2.83e-6 l=2.83e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1710 0 0 {name=l76 sig_type=std_logic lab=bankp0}
T {bit 0, 12 fF, one band step times 1} 40 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1680 0 0 {name=CC0 w=2.83e-6 l=2.83e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 1650 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 1710 0 0 {name=l78 sig_type=std_logic lab=bankn0}
T {matches CB0} 400 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MB0 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 1650 0 0 {name=l79 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} 700 1680 0 0 {name=l80 sig_type=std_logic lab=band0}
C {lab_pin.sym} 740 1710 0 0 {name=l81 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 740 1680 0 0 {name=l82 sig_type=std_logic lab=vss}
T {width scales with its capacitor} 760 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 1680 0 0 {name=RB0 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1650 0 0 {name=l83 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} 1080 1710 0 0 {name=l84 sig_type=std_logic lab=bias0}
T {20 k bias feed, small tank loss} 1120 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 1680 0 0 {name=RC0 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1650 0 0 {name=l85 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 1440 1710 0 0 {name=l86 sig_type=std_logic lab=bias0}
T {matches RB0} 1480 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1680 0 0 {name=RD0 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1650 0 0 {name=l87 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1800 1710 0 0 {name=l88 sig_type=std_logic lab=bias0}
T {halves bandb so an off switch sits at vdd/2 and its swing stays inside 0 to 1.2 V} 1840 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1960 0 0 {name=RE0 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l89 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 0 1990 0 0 {name=l90 sig_type=std_logic lab=vss}
T {lower half} 40 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1960 0 0 {name=MP0 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 380 1930 0 0 {name=l91 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 340 1960 0 0 {name=l92 sig_type=std_logic lab=band0}
C {lab_pin.sym} 380 1990 0 0 {name=l93 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 380 1960 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {small inverter on vddb, static load} 400 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1960 0 0 {name=MN0 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 1930 0 0 {name=l95 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 700 1960 0 0 {name=l96 sig_type=std_logic lab=band0}
C {lab_pin.sym} 740 1990 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1960 0 0 {name=l98 sig_type=std_logic lab=vss}
T {small inverter, static load} 760 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1960 0 0 {name=CB1 w=3.89e-6 l=3.89e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1930 0 0 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 1990 0 0 {name=l100 sig_type=std_logic lab=bankp1}
T {bit 1, trimmed so that its step matches twice bit 0 with the switch capacitance counted} 1120 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1960 0 0 {name=CC1 w=3.89e-6 l=3.89e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1930 0 0 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 1990 0 0 {name=l102 sig_type=std_logic lab=bankn1}
T {matches CB1} 1480 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1960 0 0 {name=MB1 l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 1930 0 0 {name=l103 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 1780 1960 0 0 {name=l104 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1820 1990 0 0 {name=l105 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 1820 1960 0 0 {name=l106 sig_type=std_logic lab=vss}
T {width scales with its capacitor} 1840 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=RB1 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l107 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 0 2270 0 0 {name=l108 sig_type=std_logic lab=bias1}
T {20 k bias feed, small tank loss} 40 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 2240 0 0 {name=RC1 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2210 0 0 {name=l109 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 360 2270 0 0 {name=l110 sig_type=std_logic lab=bias1}
T {matches RB1} 400 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 2240 0 0 {name=RD1 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2210 0 0 {name=l111 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 720 2270 0 0 {name=l112 sig_type=std_logic lab=bias1}
T {halves bandb so an off switch sits at vdd/2 and its swing stays inside 0 to 1.2 V} 760 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 2240 0 0 {name=RE1 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2210 0 0 {name=l113 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 1080 2270 0 0 {name=l114 sig_type=std_logic lab=vss}
T {lower half} 1120 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2240 0 0 {name=MP1 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 2210 0 0 {name=l115 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1420 2240 0 0 {name=l116 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1460 2270 0 0 {name=l117 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1460 2240 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {small inverter on vddb, static load} 1480 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2240 0 0 {name=MN1 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 2210 0 0 {name=l119 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1780 2240 0 0 {name=l120 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1820 2270 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2240 0 0 {name=l122 sig_type=std_logic lab=vss}
T {small inverter, static load} 1840 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=CB2 w=5.39e-6 l=5.39e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l123 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2550 0 0 {name=l124 sig_type=std_logic lab=bankp2}
T {bit 2, 1% under four steps of bit 0, because the ILFD load stretches its step at the top of the range at tt} 40 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 2520 0 0 {name=CC2 w=5.39e-6 l=5.39e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 2490 0 0 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 2550 0 0 {name=l126 sig_type=std_logic lab=bankn2}
T {matches CB2} 400 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2520 0 0 {name=MB2 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 2490 0 0 {name=l127 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 700 2520 0 0 {name=l128 sig_type=std_logic lab=band2}
C {lab_pin.sym} 740 2550 0 0 {name=l129 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 740 2520 0 0 {name=l130 sig_type=std_logic lab=vss}
T {width scales with its capacitor} 760 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 2520 0 0 {name=RB2 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2490 0 0 {name=l131 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 1080 2550 0 0 {name=l132 sig_type=std_logic lab=bias2}
T {20 k bias feed, small tank loss} 1120 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 2520 0 0 {name=RC2 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2490 0 0 {name=l133 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 1440 2550 0 0 {name=l134 sig_type=std_logic lab=bias2}
T {matches RB2} 1480 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2520 0 0 {name=RD2 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2490 0 0 {name=l135 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1800 2550 0 0 {name=l136 sig_type=std_logic lab=bias2}
T {halves bandb so an off switch sits at vdd/2 and its swing stays inside 0 to 1.2 V} 1840 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RE2 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l137 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 0 2830 0 0 {name=l138 sig_type=std_logic lab=vss}
T {lower half} 40 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2800 0 0 {name=MP2 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 380 2770 0 0 {name=l139 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 340 2800 0 0 {name=l140 sig_type=std_logic lab=band2}
C {lab_pin.sym} 380 2830 0 0 {name=l141 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 380 2800 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {small inverter on vddb, static load} 400 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2800 0 0 {name=MN2 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 740 2770 0 0 {name=l143 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 700 2800 0 0 {name=l144 sig_type=std_logic lab=band2}
C {lab_pin.sym} 740 2830 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2800 0 0 {name=l146 sig_type=std_logic lab=vss}
T {small inverter, static load} 760 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 2800 0 0 {name=CB3 w=7.64e-6 l=7.64e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2770 0 0 {name=l147 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 2830 0 0 {name=l148 sig_type=std_logic lab=bankp3}
T {bit 3, 1.3% under eight steps of bit 0, so that its step at fast and 0.9 V stays within 1.3 times the smallest} 1120 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2800 0 0 {name=CC3 w=7.64e-6 l=7.64e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 2770 0 0 {name=l149 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 2830 0 0 {name=l150 sig_type=std_logic lab=bankn3}
T {matches CB3} 1480 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MB3 l=0.13u w=32u ng=16 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 2770 0 0 {name=l151 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 1780 2800 0 0 {name=l152 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1820 2830 0 0 {name=l153 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 1820 2800 0 0 {name=l154 sig_type=std_logic lab=vss}
T {width scales with its capacitor} 1840 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3080 0 0 {name=RB3 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l155 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 0 3110 0 0 {name=l156 sig_type=std_logic lab=bias3}
T {20 k bias feed, small tank loss} 40 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 3080 0 0 {name=RC3 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3050 0 0 {name=l157 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 360 3110 0 0 {name=l158 sig_type=std_logic lab=bias3}
T {matches RB3} 400 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 3080 0 0 {name=RD3 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3050 0 0 {name=l159 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 720 3110 0 0 {name=l160 sig_type=std_logic lab=bias3}
T {halves bandb so an off switch sits at vdd/2 and its swing stays inside 0 to 1.2 V} 760 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 3080 0 0 {name=RE3 w=0.5e-6 l=37.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 3050 0 0 {name=l161 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 1080 3110 0 0 {name=l162 sig_type=std_logic lab=vss}
T {lower half} 1120 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3080 0 0 {name=MP3 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 3050 0 0 {name=l163 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1420 3080 0 0 {name=l164 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1460 3110 0 0 {name=l165 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 1460 3080 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {small inverter on vddb, static load} 1480 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3080 0 0 {name=MN3 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 3050 0 0 {name=l167 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 1780 3080 0 0 {name=l168 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1820 3110 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3080 0 0 {name=l170 sig_type=std_logic lab=vss}
T {small inverter, static load} 1840 3030 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 3250 0 0 0.4 0.4 {}
C {capa.sym} 0 3360 0 0 {name=Cw1 value=5f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 3330 0 0 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3390 0 0 {name=l172 sig_type=std_logic lab=vss}
T {tank wiring to the coil} 40 3310 0 0 0.15 0.15 {}
C {capa.sym} 360 3360 0 0 {name=Cw2 value=5f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 360 3330 0 0 {name=l173 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 3390 0 0 {name=l174 sig_type=std_logic lab=vss}
T {tank wiring to the coil} 400 3310 0 0 0.15 0.15 {}
C {capa.sym} 720 3360 0 0 {name=Cw3 value=3f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 720 3330 0 0 {name=l175 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 3390 0 0 {name=l176 sig_type=std_logic lab=vss}
T {emitter to cascode} 760 3310 0 0 0.15 0.15 {}
C {capa.sym} 1080 3360 0 0 {name=Cw4 value=3f m=1 footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1080 3330 0 0 {name=l177 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1080 3390 0 0 {name=l178 sig_type=std_logic lab=vss}
T {vctrl along the varactor row} 1120 3310 0 0 0.15 0.15 {}
T {ENABLE BUFFER} -40 3530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MEP1 l=0.13u w=8u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3610 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3640 0 0 {name=l402 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3670 0 0 {name=l403 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 3640 0 0 {name=l404 sig_type=std_logic lab=vdd}
T {first stage, light load on the logic's enable} 40 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3640 0 0 {name=MEN1 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 380 3610 0 0 {name=l405 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 3640 0 0 {name=l406 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 3670 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3640 0 0 {name=l408 sig_type=std_logic lab=vss}
T {matches MEP1} 400 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3640 0 0 {name=MEP2 l=0.13u w=96u ng=24 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 740 3610 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 3640 0 0 {name=l410 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 3670 0 0 {name=l411 sig_type=std_logic lab=ens}
C {lab_pin.sym} 740 3640 0 0 {name=l412 sig_type=std_logic lab=vdd}
T {drives the 4 pF gate of M3 through mid-rail within about 0.25 ns of en} 760 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3640 0 0 {name=MEN2 l=0.13u w=48u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 3610 0 0 {name=l413 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1060 3640 0 0 {name=l414 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 3670 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3640 0 0 {name=l416 sig_type=std_logic lab=vss}
T {matches MEP2} 1120 3590 0 0 0.15 0.15 {}
T {STANDBY SWITCHES} -40 3810 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3920 0 0 {name=MSB l=0.45u w=40u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3890 0 0 {name=l417 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} -20 3920 0 0 {name=l418 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 20 3950 0 0 {name=l419 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 20 3920 0 0 {name=l420 sig_type=std_logic lab=vdd25}
T {header of the base divider, off in standby so that the bases and emitters fall to 0 V, about 0.2 k on} 40 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=MLN1 l=0.45u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3970 0 0 {name=l445 sig_type=std_logic lab=sbh}
C {lab_pin.sym} -20 4000 0 0 {name=l446 sig_type=std_logic lab=ens}
C {lab_pin.sym} 20 4030 0 0 {name=l447 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l448 sig_type=std_logic lab=vss}
T {level shifter to vdd25 for the header, four times MLP1 so that 1.14 V at ss flips it} 40 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 4000 0 0 {name=MLN2 l=0.45u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 380 3970 0 0 {name=l449 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 340 4000 0 0 {name=l450 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 4030 0 0 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l452 sig_type=std_logic lab=vss}
T {matches MLN1} 400 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4000 0 0 {name=MLP1 l=0.45u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 740 3970 0 0 {name=l453 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 700 4000 0 0 {name=l454 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 740 4030 0 0 {name=l455 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 740 4000 0 0 {name=l456 sig_type=std_logic lab=vdd25}
T {cross-coupled load, small, no static current} 760 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 4000 0 0 {name=MLP2 l=0.45u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 3970 0 0 {name=l457 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1060 4000 0 0 {name=l458 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1100 4030 0 0 {name=l459 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 1100 4000 0 0 {name=l460 sig_type=std_logic lab=vdd25}
T {matches MLP1} 1120 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 4000 0 0 {name=MSE l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 3970 0 0 {name=l461 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1420 4000 0 0 {name=l462 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1460 4030 0 0 {name=l463 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 4000 0 0 {name=l464 sig_type=std_logic lab=vss}
T {pulls the emitters to 0 V in standby, where M3 leaves them floating near 1.4 V with the bases at 0 V, so no reverse bias on the HBTs' base-emitter junctions} 1480 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3920 0 0 {name=MSH l=0.13u w=20u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 380 3890 0 0 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 3920 0 0 {name=l422 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 3950 0 0 {name=l423 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 380 3920 0 0 {name=l424 sig_type=std_logic lab=vdd}
T {cuts the bank offsets and band inverters in standby, they settle within a few ns of the wake} 400 3870 0 0 0.15 0.15 {}
T {TAIL FILTER} -40 4090 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 360 4200 0 0 {name=RF w=0.5e-6 l=42e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 360 4170 0 0 {name=l429 sig_type=std_logic lab=ib}
C {lab_pin.sym} 360 4230 0 0 {name=l430 sig_type=std_logic lab=ibf}
T {250 k, corner near 26 kHz with CF, kept small because M2's gate leakage of about 3 nA flows through it} 400 4150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 4200 0 0 {name=CF w=115e-6 l=115e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 720 4170 0 0 {name=l431 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 720 4230 0 0 {name=l432 sig_type=std_logic lab=vss}
T {20 pF, large so that RF stays small for the leakage and its noise at 1 MHz stays low} 760 4150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4200 0 0 {name=MF2 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 4170 0 0 {name=l433 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 4200 0 0 {name=l434 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1100 4230 0 0 {name=l435 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1100 4200 0 0 {name=l436 sig_type=std_logic lab=vss}
T {bypasses RF while bias_en is high and en low (trim and centre), so that CF is charged before the band search} 1120 4150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4200 0 0 {name=MF3 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 4170 0 0 {name=l437 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1420 4200 0 0 {name=l438 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 4230 0 0 {name=l439 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1460 4200 0 0 {name=l440 sig_type=std_logic lab=vss}
T {second half of the bypass, opens as en rises} 1480 4150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4200 0 0 {name=MF4 l=1u w=106u ng=53 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1820 4170 0 0 {name=l441 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 4200 0 0 {name=l442 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1820 4230 0 0 {name=l443 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 4200 0 0 {name=l444 sig_type=std_logic lab=vss}
T {charge dummy, its channel forms as enb falls and takes back the charge that M2 gives its gate as its drain leaves 0 V, width set at tt so that ibf keeps its level across standby} 1840 4150 0 0 0.15 0.15 {}
T {MOS junction areas come from w and ng (as and ad are left at 0)} -400 -200 0 0 0.3 0.3 {}
T {BAND LINES} -40 4370 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 360 4480 0 0 {name=CD0 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 4450 0 0 {name=l465 sig_type=std_logic lab=band0}
C {lab_pin.sym} 360 4510 0 0 {name=l466 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 4480 0 0 {name=CD1 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 720 4450 0 0 {name=l467 sig_type=std_logic lab=band1}
C {lab_pin.sym} 720 4510 0 0 {name=l468 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 4480 0 0 {name=CD2 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1080 4450 0 0 {name=l469 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1080 4510 0 0 {name=l470 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 4480 0 0 {name=CD3 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1440 4450 0 0 {name=l471 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1440 4510 0 0 {name=l472 sig_type=std_logic lab=vss}
T {about 1 pF each, so that the switch and tail gates sit at RF ground whatever drives the code: through a logic cell's output alone the running VCO read 0.23% above its frequency with ideal code sources (fast)} 1800 4470 0 0 0.15 0.15 {}
