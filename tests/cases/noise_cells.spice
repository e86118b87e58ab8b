* two-stage chain for the stage parser
.subckt chain in out en vdd vss
XM1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM2 mid in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 n1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM5 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 q out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cw1 out vss 2f m=1
.ends
