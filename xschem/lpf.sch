v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=hold}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
T {The kit computes junction areas from w and ng when as and ad are left at 0.} -600 -720 0 0 0.2 0.2 {}
T {ZERO} -60 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=19.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=hold}
T {5.15 k incl. heads, w as the pump reference, sets about 3.2 to 4.7 MHz over the corners with KVCO 501 to 778 MHz/V} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1a model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1b model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1c model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1080 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1d model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1e model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1800 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C1f model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2160 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 2200 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C1g model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2520 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 2560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1h model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 pF, eight make C1 = 80 pF} 40 300 0 0 0.15 0.15 {}
T {POLES} -60 560 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 670 0 0 {name=C2 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 640 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 700 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1.2 pF, about the capacitance that the earlier control port put on vcp through R3, without which the loop rang at about 14 MHz at slow} 40 710 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 670 0 0 {name=R3 w=1e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 640 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 360 700 0 0 {name=l22 sig_type=std_logic lab=vctrl}
T {1 k incl. heads} 400 710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 670 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 640 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 700 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.1 pF, the VCO's feeds and varactors add about 0.4 pF behind their feed resistors} 760 710 0 0 0.15 0.15 {}
