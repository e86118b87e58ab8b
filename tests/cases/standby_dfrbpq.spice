* node names of the kit flop's output stage, devices abridged
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
XN12 net2 net5 net11 VSS sg13_lv_nmos
XN15 Q net1 VSS VSS sg13_lv_nmos
XN14 net1 net5 VSS VSS sg13_lv_nmos
.ends     
