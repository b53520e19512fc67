* Rebound droop sensor macro
* rds_logic comes from spice/rds_logic.spice with the synthesised netlists, or from the co-simulation
* wrapper, and rds_header from its schematic, which the deck includes beside this file.

.subckt rds_top vdd vss clk rst_n pd cal_start
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3

* input buffers, always on
Xbuf_rst rst_n_i rst_n vdd vss sg13g2_buf_1
Xbuf_pd pd_i pd vdd vss sg13g2_buf_1
Xbuf_cal cal_start_i cal_start vdd vss sg13g2_buf_1

* clk goes straight into one NAND2 with pdb, so nothing toggles in power-down
Xinv_pd pdb_i pd_i vdd vss sg13g2_inv_1
Xclk_gate clk_ctrl clk pdb_i vdd vss sg13g2_nand2_1

* switched rail of rds_ctrl and rds_encoder, off while pd is high
Xheader vdd vss pd_i vdd_sw rds_header

* analog core
Xcore vdd vss pd_i core_trim0 core_trim1 core_trim2 core_trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* logic of both domains, rds_ctrl and rds_encoder on vdd_sw
Xlogic clk_ctrl rst_n_i pdb_i cal_start_i qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ core_trim0 core_trim1 core_trim2 core_trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 droop over ready cal_ok trim0 trim1 trim2 trim3 vdd vdd_sw vss rds_logic

.ends rds_top
