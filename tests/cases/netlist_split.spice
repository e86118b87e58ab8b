* two cells, one written with its injector split into pieces and drain and source swapped
.subckt other outp gp cm vss
XM9 outp gp cm vss sg13_hv_nmos w=1u l=0.45u
.ends

.subckt ilfd outp outn gp cm g2 vss
X0 cm gp outp vss sg13_hv_nmos w=24u l=0.45u
X1 outp gp
+ cm vss sg13_hv_nmos w=24u l=0.45u
X2 outp g2 outn vss sg13_lv_nmos w=40u l=0.13u
* X3 outp gp cm vss sg13_hv_nmos w=1u l=0.45u
X4 outp gp vss vss sg13_hv_nmos w=1u l=0.45u
C0 outp vss 3f
.ends
