v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vcp}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=1e-6 l=2e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vctrl}
