* Trim code and pd from a bench supply, and the complements on the cell's own rail as inside rds_core

Vbench vbench 0 {vdd}
Vs0 s0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vpd_src pd_src 0 0
Xdrive0 trim0 s0 vbench 0 sg13g2_buf_1
Xdrive1 trim1 s1 vbench 0 sg13g2_buf_1
Xdrive2 trim2 s2 vbench 0 sg13g2_buf_1
Xdrive3 trim3 s3 vbench 0 sg13g2_buf_1
Xdrive_pd pd pd_src vbench 0 sg13g2_buf_1

.subckt model_complements vdd pd trim0 trim1 trim2 trim3 pdb trimb0 trimb1 trimb2 trimb3
Xpdb pdb pd vdd 0 sg13g2_inv_1
Xtrimb0 trimb0 trim0 vdd 0 sg13g2_inv_1
Xtrimb1 trimb1 trim1 vdd 0 sg13g2_inv_1
Xtrimb2 trimb2 trim2 vdd 0 sg13g2_inv_1
Xtrimb3 trimb3 trim3 vdd 0 sg13g2_inv_1
.ends model_complements
