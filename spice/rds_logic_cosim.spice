* Logic of both domains as RTL in Icarus through one d_cosim, for whole-macro benches

.subckt rds_logic clk rst_n pdb cal_start sense0 sense1 recover qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ core_trim0 core_trim1 core_trim2 core_trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 droop over ready trim0 trim1 trim2 trim3
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok vdd vdd_sw vss

* Kit buffers between the analog nets and the bridges, all on vdd. The RTL has no rail, so vdd_sw
* carries only the header's own load here, and rds_keep's clamps stand for the domain being off.
Xin_clk clk_buf clk vdd vss sg13g2_buf_1
Xin_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
Xin_pdb pdb_buf pdb vdd vss sg13g2_buf_1
Xin_cal_start cal_start_buf cal_start vdd vss sg13g2_buf_1
Xin_sense0 sense0_buf sense0 vdd vss sg13g2_buf_1
Xin_sense1 sense1_buf sense1 vdd vss sg13g2_buf_1
Xin_recover recover_buf recover vdd vss sg13g2_buf_1
Xin_qb0 qb0_buf qb0 vdd vss sg13g2_buf_1
Xin_qb1 qb1_buf qb1 vdd vss sg13g2_buf_1
Xin_qb2 qb2_buf qb2 vdd vss sg13g2_buf_1
Xin_qb3 qb3_buf qb3 vdd vss sg13g2_buf_1
Xin_qb4 qb4_buf qb4 vdd vss sg13g2_buf_1
Xin_qb5 qb5_buf qb5 vdd vss sg13g2_buf_1
Xin_qb6 qb6_buf qb6 vdd vss sg13g2_buf_1
Xin_bank0_0 bank0_0_buf bank0_0 vdd vss sg13g2_buf_1
Xin_bank0_1 bank0_1_buf bank0_1 vdd vss sg13g2_buf_1
Xin_bank0_2 bank0_2_buf bank0_2 vdd vss sg13g2_buf_1
Xin_bank0_3 bank0_3_buf bank0_3 vdd vss sg13g2_buf_1
Xin_bank0_4 bank0_4_buf bank0_4 vdd vss sg13g2_buf_1
Xin_bank0_5 bank0_5_buf bank0_5 vdd vss sg13g2_buf_1
Xin_bank0_6 bank0_6_buf bank0_6 vdd vss sg13g2_buf_1
Xin_bank0_7 bank0_7_buf bank0_7 vdd vss sg13g2_buf_1
Xin_bank1_0 bank1_0_buf bank1_0 vdd vss sg13g2_buf_1
Xin_bank1_1 bank1_1_buf bank1_1 vdd vss sg13g2_buf_1
Xin_bank1_2 bank1_2_buf bank1_2 vdd vss sg13g2_buf_1
Xin_bank1_3 bank1_3_buf bank1_3 vdd vss sg13g2_buf_1
Xin_bank1_4 bank1_4_buf bank1_4 vdd vss sg13g2_buf_1
Xin_bank1_5 bank1_5_buf bank1_5 vdd vss sg13g2_buf_1
Xin_bank1_6 bank1_6_buf bank1_6 vdd vss sg13g2_buf_1
Xin_bank1_7 bank1_7_buf bank1_7 vdd vss sg13g2_buf_1
Xin_select select_buf select vdd vss sg13g2_buf_1
Xin_cal_ok cal_ok_buf cal_ok vdd vss sg13g2_buf_1

Abridge_in [clk_buf rst_n_buf pdb_buf cal_start_buf sense1_buf sense0_buf recover_buf qb6_buf qb5_buf
+ qb4_buf qb3_buf qb2_buf qb1_buf qb0_buf bank0_7_buf bank0_6_buf bank0_5_buf bank0_4_buf bank0_3_buf
+ bank0_2_buf bank0_1_buf bank0_0_buf bank1_7_buf bank1_6_buf bank1_5_buf bank1_4_buf bank1_3_buf
+ bank1_2_buf bank1_1_buf bank1_0_buf select_buf cal_ok_buf]
+ [d_clk d_rst_n d_pdb d_cal_start d_sense1 d_sense0 d_recover d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0
+ d_bank0_7 d_bank0_6 d_bank0_5 d_bank0_4 d_bank0_3 d_bank0_2 d_bank0_1 d_bank0_0 d_bank1_7 d_bank1_6
+ d_bank1_5 d_bank1_4 d_bank1_3 d_bank1_2 d_bank1_1 d_bank1_0 d_select d_cal_ok] rds_logic_adc

* Inputs and outputs in the order of the module's ports, vectors most significant bit first
Artl [d_clk d_rst_n d_pdb d_cal_start d_sense1 d_sense0 d_recover d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1
+ d_qb0 d_bank0_7 d_bank0_6 d_bank0_5 d_bank0_4 d_bank0_3 d_bank0_2 d_bank0_1 d_bank0_0 d_bank1_7
+ d_bank1_6 d_bank1_5 d_bank1_4 d_bank1_3 d_bank1_2 d_bank1_1 d_bank1_0 d_select d_cal_ok]
+ [d_core_trim3 d_core_trim2 d_core_trim1 d_core_trim0 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2
+ d_therm1 d_therm0 d_code2 d_code1 d_code0 d_droop d_over d_ready d_trim3 d_trim2 d_trim1 d_trim0
+ d_bank0_gate_n d_bank1_gate_n d_select_gate_n d_cal_ok_gate_n d_bank_data7 d_bank_data6 d_bank_data5
+ d_bank_data4 d_bank_data3 d_bank_data2 d_bank_data1 d_bank_data0 d_select_data d_awake d_bank_reset_n
+ d_cal_ok_reset_n] rds_logic_rtl

Abridge_out [d_core_trim3 d_core_trim2 d_core_trim1 d_core_trim0 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0 d_code2 d_code1 d_code0 d_droop d_over d_ready d_trim3 d_trim2 d_trim1
+ d_trim0 d_bank0_gate_n d_bank1_gate_n d_select_gate_n d_cal_ok_gate_n d_bank_data7 d_bank_data6
+ d_bank_data5 d_bank_data4 d_bank_data3 d_bank_data2 d_bank_data1 d_bank_data0 d_select_data d_awake
+ d_bank_reset_n d_cal_ok_reset_n]
+ [core_trim3_bridge core_trim2_bridge core_trim1_bridge core_trim0_bridge therm6_bridge therm5_bridge
+ therm4_bridge therm3_bridge therm2_bridge therm1_bridge therm0_bridge code2_bridge code1_bridge
+ code0_bridge droop_bridge over_bridge ready_bridge trim3_bridge trim2_bridge trim1_bridge trim0_bridge
+ bank0_gate_n_bridge bank1_gate_n_bridge select_gate_n_bridge cal_ok_gate_n_bridge bank_data7_bridge
+ bank_data6_bridge bank_data5_bridge bank_data4_bridge bank_data3_bridge bank_data2_bridge
+ bank_data1_bridge bank_data0_bridge select_data_bridge awake_bridge bank_reset_n_bridge
+ cal_ok_reset_n_bridge] rds_logic_dac

Xout_core_trim0 core_trim0 core_trim0_bridge vdd vss sg13g2_buf_1
Xout_core_trim1 core_trim1 core_trim1_bridge vdd vss sg13g2_buf_1
Xout_core_trim2 core_trim2 core_trim2_bridge vdd vss sg13g2_buf_1
Xout_core_trim3 core_trim3 core_trim3_bridge vdd vss sg13g2_buf_1
Xout_therm0 therm0 therm0_bridge vdd vss sg13g2_buf_1
Xout_therm1 therm1 therm1_bridge vdd vss sg13g2_buf_1
Xout_therm2 therm2 therm2_bridge vdd vss sg13g2_buf_1
Xout_therm3 therm3 therm3_bridge vdd vss sg13g2_buf_1
Xout_therm4 therm4 therm4_bridge vdd vss sg13g2_buf_1
Xout_therm5 therm5 therm5_bridge vdd vss sg13g2_buf_1
Xout_therm6 therm6 therm6_bridge vdd vss sg13g2_buf_1
Xout_code0 code0 code0_bridge vdd vss sg13g2_buf_1
Xout_code1 code1 code1_bridge vdd vss sg13g2_buf_1
Xout_code2 code2 code2_bridge vdd vss sg13g2_buf_1
Xout_droop droop droop_bridge vdd vss sg13g2_buf_1
Xout_over over over_bridge vdd vss sg13g2_buf_1
Xout_ready ready ready_bridge vdd vss sg13g2_buf_1
Xout_trim0 trim0 trim0_bridge vdd vss sg13g2_buf_1
Xout_trim1 trim1 trim1_bridge vdd vss sg13g2_buf_1
Xout_trim2 trim2 trim2_bridge vdd vss sg13g2_buf_1
Xout_trim3 trim3 trim3_bridge vdd vss sg13g2_buf_1
Xout_bank0_gate_n bank0_gate_n bank0_gate_n_bridge vdd vss sg13g2_buf_1
Xout_bank1_gate_n bank1_gate_n bank1_gate_n_bridge vdd vss sg13g2_buf_1
Xout_select_gate_n select_gate_n select_gate_n_bridge vdd vss sg13g2_buf_1
Xout_cal_ok_gate_n cal_ok_gate_n cal_ok_gate_n_bridge vdd vss sg13g2_buf_1
Xout_bank_data0 bank_data0 bank_data0_bridge vdd vss sg13g2_buf_1
Xout_bank_data1 bank_data1 bank_data1_bridge vdd vss sg13g2_buf_1
Xout_bank_data2 bank_data2 bank_data2_bridge vdd vss sg13g2_buf_1
Xout_bank_data3 bank_data3 bank_data3_bridge vdd vss sg13g2_buf_1
Xout_bank_data4 bank_data4 bank_data4_bridge vdd vss sg13g2_buf_1
Xout_bank_data5 bank_data5 bank_data5_bridge vdd vss sg13g2_buf_1
Xout_bank_data6 bank_data6 bank_data6_bridge vdd vss sg13g2_buf_1
Xout_bank_data7 bank_data7 bank_data7_bridge vdd vss sg13g2_buf_1
Xout_select_data select_data select_data_bridge vdd vss sg13g2_buf_1
Xout_awake awake awake_bridge vdd vss sg13g2_buf_1
Xout_bank_reset_n bank_reset_n bank_reset_n_bridge vdd vss sg13g2_buf_1
Xout_cal_ok_reset_n cal_ok_reset_n cal_ok_reset_n_bridge vdd vss sg13g2_buf_1

* Thresholds at half the supply and 50 ps through each bridge. Every output leaves Icarus the deck's
* ctrl_delay after its cause, since a delay longer than the step ceiling lets d_cosim hand its outputs
* over without cutting ngspice's step.
.model rds_logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model rds_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model rds_logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rds_logic.vvp"]
+ delay={ctrl_delay})
.ends rds_logic
