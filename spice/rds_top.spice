* Rebound droop sensor macro
* The controller and encoder subcircuits come from the synthesised netlists or the co-simulation
* wrapper, which the deck includes beside this file.

.subckt rds_top vdd vss clk rst_n pd cal_start
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3

* input buffers
Xbuf_rst rst_n_i rst_n vdd vss sg13g2_buf_1
Xbuf_pd pd_i pd vdd vss sg13g2_buf_1
Xbuf_cal cal_start_i cal_start vdd vss sg13g2_buf_1

* clk goes straight into one NAND2 with pdb, so nothing toggles in power-down
Xinv_pd pdb_i pd_i vdd vss sg13g2_inv_1
Xclk_gate clk_ctrl clk pdb_i vdd vss sg13g2_nand2_1

* analog core
Xcore vdd vss pd_i trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* logic
Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 ready
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over vdd vss rds_encoder
Xctrl clk_ctrl rst_n_i pd_i cal_start_i therm3 therm4
+ trim0 trim1 trim2 trim3 ready cal_ok vdd vss rds_ctrl

.ends rds_top
