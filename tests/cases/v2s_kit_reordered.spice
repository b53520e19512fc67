* Kit cells with their pins deliberately out of the kit's order
.subckt sg13g2_nand2_1 A B Y VDD VSS
.ends
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 D CLK RESET_B Q VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
