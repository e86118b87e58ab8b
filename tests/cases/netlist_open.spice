.subckt ilfd outp gp cm vss
X0 outp gp cm vss sg13_hv_nmos w=24u l=0.45u
