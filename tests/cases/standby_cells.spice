* pin orders of four kit cells, bodies left out
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
