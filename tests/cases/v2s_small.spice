* small, converted from v2s_small.v
.subckt small a_0 a_1 b y q VDD VSS
Xg1 n1 a_0 a_1 VDD VSS sg13g2_nand2_1
Xg2 y n1 VDD VSS sg13g2_inv_1
Xr q b n1 one VDD VSS sg13g2_dfrbpq_1
Xt one VDD VSS sg13g2_tiehi
.ends small
