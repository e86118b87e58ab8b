v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vss}
T {The kit computes junction areas from w and ng when as and ad are left at 0.} -600 -720 0 0 0.2 0.2 {}
T {ZERO} -60 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=24.64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
T {6.4 k incl. heads, w as the pump reference} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1a model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 pF, four make C1 = 40 pF} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1b model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {10 pF, four make C1 = 40 pF} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1c model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1080 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 pF, four make C1 = 40 pF} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1d model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1440 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {10 pF, four make C1 = 40 pF} 1480 40 0 0 0.15 0.15 {}
T {POLES} -60 150 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C2 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l11 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 290 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 pF} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=R3 w=1e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 230 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 360 290 0 0 {name=l14 sig_type=std_logic lab=vctrl}
T {1 k incl. heads} 400 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C3 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 290 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.7 pF, varactor node adds about 0.3 pF} 760 300 0 0 0.15 0.15 {}
