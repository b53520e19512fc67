* Logic of both power domains from the synthesised netlists, which the deck includes beside this file

.subckt rds_logic clk rst_n pdb cal_start sense0 sense1 recover qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ core_trim0 core_trim1 core_trim2 core_trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 droop over ready trim0 trim1 trim2 trim3
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok vdd vdd_sw vss

* always-on strobes, data and resets of rds_retain, power-up synchroniser, kept-trim multiplexer and clamps
Xkeep clk rst_n pdb qb0 qb1 qb2 qb3 qb4 qb5 qb6 bank0_load bank1_load
+ bank_data_n0 bank_data_n1 bank_data_n2 bank_data_n3 bank_data_n4 bank_data_n5 bank_data_n6 bank_data_n7
+ select_load select_data_n cal_ok_set cal_ok_clear
+ core_trim_n0 core_trim_n1 core_trim_n2 core_trim_n3 ready_n code_n0 code_n1 code_n2 droop_n over_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank1_0 bank1_1 bank1_2 bank1_3 select
+ awake trim0 trim1 trim2 trim3 core_trim0 core_trim1 core_trim2 core_trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 droop over ready
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data bank_reset_n cal_ok_reset_n vdd vss rds_keep

* switched domain
* awake reaches every flop of rds_ctrl and rds_recover through one buffer on vdd_sw, so that the
* synchroniser's flop only drives the clamps and shuts them before the switched domain's reset arrives
Xbuf_release ctrl_rst_n awake vdd_sw vss sg13g2_buf_2
Xctrl clk ctrl_rst_n cal_start sense0 sense1 qb3 qb4 trim0 trim1 trim2 trim3
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok
+ core_trim_n0 core_trim_n1 core_trim_n2 core_trim_n3 ready_n bank0_load bank1_load
+ bank_data_n0 bank_data_n1 bank_data_n2 bank_data_n3 bank_data_n4 bank_data_n5 bank_data_n6 bank_data_n7
+ select_load select_data_n cal_ok_set cal_ok_clear vdd_sw vss rds_ctrl
Xrecover clk ctrl_rst_n recover ready qb3 qb4 hold vdd_sw vss rds_recover
Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 ready hold code_n0 code_n1 code_n2 droop_n over_n
+ vdd_sw vss rds_encoder

.ends rds_logic
