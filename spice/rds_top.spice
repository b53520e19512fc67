* Rebound droop sensor macro
* rds_logic comes from spice/rds_logic.spice with the synthesised netlists, or from the co-simulation
* wrapper, and rds_header and rds_retain from their schematics or layout, which the deck includes beside
* this file.

.subckt rds_top vdd vss clk rst_n pd cal_start sense0 sense1 recover
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3

* input buffers, always on
Xbuf_rst rst_n_i rst_n vdd vss sg13g2_buf_1
Xbuf_pd pd_i pd vdd vss sg13g2_buf_1
Xbuf_cal cal_start_i cal_start vdd vss sg13g2_buf_1
Xbuf_sense0 sense0_i sense0 vdd vss sg13g2_buf_1
Xbuf_sense1 sense1_i sense1 vdd vss sg13g2_buf_1
Xbuf_recover recover_i recover vdd vss sg13g2_buf_1

* clk goes straight into one NAND2 with pdb, so nothing toggles in power-down
Xinv_pd pdb_i pd_i vdd vss sg13g2_inv_1
Xclk_gate clk_ctrl clk pdb_i vdd vss sg13g2_nand2_1

* switched rail of rds_ctrl, rds_recover and rds_encoder, off while pd is high
Xheader vdd vss pd_i vdd_sw rds_header

* analog core
Xcore vdd vss pd_i core_trim0 core_trim1 core_trim2 core_trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* logic of both domains, rds_ctrl, rds_recover and rds_encoder on vdd_sw
Xlogic clk_ctrl rst_n_i pdb_i cal_start_i sense0_i sense1_i recover_i qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ core_trim0 core_trim1 core_trim2 core_trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 droop over ready trim0 trim1 trim2 trim3
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7
+ select cal_ok vdd vdd_sw vss rds_logic

* kept bits, always on; cal_ok's data is awake, which is high whenever its strobe can open
Xretain vdd vss bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n rst_n_i cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok rds_retain

.ends rds_top
