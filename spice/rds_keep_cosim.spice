* rds_keep as RTL in Icarus through d_cosim, for whole-macro benches
.subckt rds_keep clk rst_n pdb qb_0 qb_1 qb_2 qb_3 qb_4 qb_5 qb_6 bank0_load bank1_load
+ bank_data_n_0 bank_data_n_1 bank_data_n_2 bank_data_n_3 select_load select_data_n cal_ok_set cal_ok_clear
+ core_trim_n_0 core_trim_n_1 core_trim_n_2 core_trim_n_3 ready_n code_n_0 code_n_1 code_n_2 droop_n over_n
+ awake select trim_0 trim_1 trim_2 trim_3 core_trim_0 core_trim_1 core_trim_2 core_trim_3
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 code_0 code_1 code_2 droop over ready cal_ok
+ VDD VSS

* Kit buffers between the analog nets and the bridges, on the always-on rail (vdd in rds_top)
Xin_clk clk_buf clk VDD VSS sg13g2_buf_1
Xin_rst_n rst_n_buf rst_n VDD VSS sg13g2_buf_1
Xin_pdb pdb_buf pdb VDD VSS sg13g2_buf_1
Xin_qb_0 qb_0_buf qb_0 VDD VSS sg13g2_buf_1
Xin_qb_1 qb_1_buf qb_1 VDD VSS sg13g2_buf_1
Xin_qb_2 qb_2_buf qb_2 VDD VSS sg13g2_buf_1
Xin_qb_3 qb_3_buf qb_3 VDD VSS sg13g2_buf_1
Xin_qb_4 qb_4_buf qb_4 VDD VSS sg13g2_buf_1
Xin_qb_5 qb_5_buf qb_5 VDD VSS sg13g2_buf_1
Xin_qb_6 qb_6_buf qb_6 VDD VSS sg13g2_buf_1
Xin_bank0_load bank0_load_buf bank0_load VDD VSS sg13g2_buf_1
Xin_bank1_load bank1_load_buf bank1_load VDD VSS sg13g2_buf_1
Xin_bank_data_n_0 bank_data_n_0_buf bank_data_n_0 VDD VSS sg13g2_buf_1
Xin_bank_data_n_1 bank_data_n_1_buf bank_data_n_1 VDD VSS sg13g2_buf_1
Xin_bank_data_n_2 bank_data_n_2_buf bank_data_n_2 VDD VSS sg13g2_buf_1
Xin_bank_data_n_3 bank_data_n_3_buf bank_data_n_3 VDD VSS sg13g2_buf_1
Xin_select_load select_load_buf select_load VDD VSS sg13g2_buf_1
Xin_select_data_n select_data_n_buf select_data_n VDD VSS sg13g2_buf_1
Xin_cal_ok_set cal_ok_set_buf cal_ok_set VDD VSS sg13g2_buf_1
Xin_cal_ok_clear cal_ok_clear_buf cal_ok_clear VDD VSS sg13g2_buf_1
Xin_core_trim_n_0 core_trim_n_0_buf core_trim_n_0 VDD VSS sg13g2_buf_1
Xin_core_trim_n_1 core_trim_n_1_buf core_trim_n_1 VDD VSS sg13g2_buf_1
Xin_core_trim_n_2 core_trim_n_2_buf core_trim_n_2 VDD VSS sg13g2_buf_1
Xin_core_trim_n_3 core_trim_n_3_buf core_trim_n_3 VDD VSS sg13g2_buf_1
Xin_ready_n ready_n_buf ready_n VDD VSS sg13g2_buf_1
Xin_code_n_0 code_n_0_buf code_n_0 VDD VSS sg13g2_buf_1
Xin_code_n_1 code_n_1_buf code_n_1 VDD VSS sg13g2_buf_1
Xin_code_n_2 code_n_2_buf code_n_2 VDD VSS sg13g2_buf_1
Xin_droop_n droop_n_buf droop_n VDD VSS sg13g2_buf_1
Xin_over_n over_n_buf over_n VDD VSS sg13g2_buf_1

Abridge_in [clk_buf rst_n_buf pdb_buf qb_6_buf qb_5_buf qb_4_buf qb_3_buf qb_2_buf qb_1_buf qb_0_buf
+ bank0_load_buf bank1_load_buf bank_data_n_3_buf bank_data_n_2_buf bank_data_n_1_buf bank_data_n_0_buf
+ select_load_buf select_data_n_buf cal_ok_set_buf cal_ok_clear_buf
+ core_trim_n_3_buf core_trim_n_2_buf core_trim_n_1_buf core_trim_n_0_buf ready_n_buf
+ code_n_2_buf code_n_1_buf code_n_0_buf droop_n_buf over_n_buf]
+ [d_clk d_rst_n d_pdb d_qb_6 d_qb_5 d_qb_4 d_qb_3 d_qb_2 d_qb_1 d_qb_0
+ d_bank0_load d_bank1_load d_bank_data_n_3 d_bank_data_n_2 d_bank_data_n_1 d_bank_data_n_0
+ d_select_load d_select_data_n d_cal_ok_set d_cal_ok_clear
+ d_core_trim_n_3 d_core_trim_n_2 d_core_trim_n_1 d_core_trim_n_0 d_ready_n
+ d_code_n_2 d_code_n_1 d_code_n_0 d_droop_n d_over_n] rds_keep_adc

* Inputs and outputs in the order of the module's ports, vectors most significant bit first
Artl [d_clk d_rst_n d_pdb d_qb_6 d_qb_5 d_qb_4 d_qb_3 d_qb_2 d_qb_1 d_qb_0
+ d_bank0_load d_bank1_load d_bank_data_n_3 d_bank_data_n_2 d_bank_data_n_1 d_bank_data_n_0
+ d_select_load d_select_data_n d_cal_ok_set d_cal_ok_clear
+ d_core_trim_n_3 d_core_trim_n_2 d_core_trim_n_1 d_core_trim_n_0 d_ready_n
+ d_code_n_2 d_code_n_1 d_code_n_0 d_droop_n d_over_n]
+ [d_awake d_select d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_core_trim_3 d_core_trim_2 d_core_trim_1 d_core_trim_0
+ d_therm_6 d_therm_5 d_therm_4 d_therm_3 d_therm_2 d_therm_1 d_therm_0 d_code_2 d_code_1 d_code_0
+ d_droop d_over d_ready d_cal_ok] rds_keep_rtl

Abridge_out [d_awake d_select d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_core_trim_3 d_core_trim_2 d_core_trim_1
+ d_core_trim_0 d_therm_6 d_therm_5 d_therm_4 d_therm_3 d_therm_2 d_therm_1 d_therm_0 d_code_2 d_code_1 d_code_0
+ d_droop d_over d_ready d_cal_ok]
+ [awake_bridge select_bridge trim_3_bridge trim_2_bridge trim_1_bridge trim_0_bridge
+ core_trim_3_bridge core_trim_2_bridge core_trim_1_bridge core_trim_0_bridge
+ therm_6_bridge therm_5_bridge therm_4_bridge therm_3_bridge therm_2_bridge therm_1_bridge therm_0_bridge
+ code_2_bridge code_1_bridge code_0_bridge droop_bridge over_bridge ready_bridge cal_ok_bridge] rds_keep_dac

Xout_awake awake awake_bridge VDD VSS sg13g2_buf_1
Xout_select select select_bridge VDD VSS sg13g2_buf_1
Xout_trim_0 trim_0 trim_0_bridge VDD VSS sg13g2_buf_1
Xout_trim_1 trim_1 trim_1_bridge VDD VSS sg13g2_buf_1
Xout_trim_2 trim_2 trim_2_bridge VDD VSS sg13g2_buf_1
Xout_trim_3 trim_3 trim_3_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_0 core_trim_0 core_trim_0_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_1 core_trim_1 core_trim_1_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_2 core_trim_2 core_trim_2_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_3 core_trim_3 core_trim_3_bridge VDD VSS sg13g2_buf_1
Xout_therm_0 therm_0 therm_0_bridge VDD VSS sg13g2_buf_1
Xout_therm_1 therm_1 therm_1_bridge VDD VSS sg13g2_buf_1
Xout_therm_2 therm_2 therm_2_bridge VDD VSS sg13g2_buf_1
Xout_therm_3 therm_3 therm_3_bridge VDD VSS sg13g2_buf_1
Xout_therm_4 therm_4 therm_4_bridge VDD VSS sg13g2_buf_1
Xout_therm_5 therm_5 therm_5_bridge VDD VSS sg13g2_buf_1
Xout_therm_6 therm_6 therm_6_bridge VDD VSS sg13g2_buf_1
Xout_code_0 code_0 code_0_bridge VDD VSS sg13g2_buf_1
Xout_code_1 code_1 code_1_bridge VDD VSS sg13g2_buf_1
Xout_code_2 code_2 code_2_bridge VDD VSS sg13g2_buf_1
Xout_droop droop droop_bridge VDD VSS sg13g2_buf_1
Xout_over over over_bridge VDD VSS sg13g2_buf_1
Xout_ready ready ready_bridge VDD VSS sg13g2_buf_1
Xout_cal_ok cal_ok cal_ok_bridge VDD VSS sg13g2_buf_1

.model rds_keep_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model rds_keep_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model rds_keep_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rds_keep.vvp"] delay=20p)
.ends rds_keep
