* rds_ctrl as RTL in Icarus through d_cosim, for whole-macro benches
.subckt rds_ctrl clk rst_n cal_start qb3 qb4 trim_0 trim_1 trim_2 trim_3 select
+ core_trim_n_0 core_trim_n_1 core_trim_n_2 core_trim_n_3 ready_n bank0_load bank1_load
+ bank_data_n_0 bank_data_n_1 bank_data_n_2 bank_data_n_3 select_load select_data_n
+ cal_ok_set cal_ok_clear VDD VSS

* Kit buffers between the analog nets and the bridges, on the subcircuit's rail (vdd_sw in rds_top)
Xin_clk clk_buf clk VDD VSS sg13g2_buf_1
Xin_rst_n rst_n_buf rst_n VDD VSS sg13g2_buf_1
Xin_cal_start cal_start_buf cal_start VDD VSS sg13g2_buf_1
Xin_qb3 qb3_buf qb3 VDD VSS sg13g2_buf_1
Xin_qb4 qb4_buf qb4 VDD VSS sg13g2_buf_1
Xin_trim_0 trim_0_buf trim_0 VDD VSS sg13g2_buf_1
Xin_trim_1 trim_1_buf trim_1 VDD VSS sg13g2_buf_1
Xin_trim_2 trim_2_buf trim_2 VDD VSS sg13g2_buf_1
Xin_trim_3 trim_3_buf trim_3 VDD VSS sg13g2_buf_1
Xin_select select_buf select VDD VSS sg13g2_buf_1

Abridge_in [clk_buf rst_n_buf cal_start_buf qb3_buf qb4_buf trim_3_buf trim_2_buf trim_1_buf trim_0_buf
+ select_buf]
+ [d_clk d_rst_n d_cal_start d_qb3 d_qb4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_select] rds_ctrl_adc

* Inputs and outputs in the order of the module's ports, vectors most significant bit first
Artl [d_clk d_rst_n d_cal_start d_qb3 d_qb4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_select]
+ [d_core_trim_n_3 d_core_trim_n_2 d_core_trim_n_1 d_core_trim_n_0 d_ready_n d_bank0_load d_bank1_load
+ d_bank_data_n_3 d_bank_data_n_2 d_bank_data_n_1 d_bank_data_n_0 d_select_load d_select_data_n
+ d_cal_ok_set d_cal_ok_clear] rds_ctrl_rtl

Abridge_out [d_core_trim_n_0 d_core_trim_n_1 d_core_trim_n_2 d_core_trim_n_3 d_ready_n d_bank0_load
+ d_bank1_load d_bank_data_n_0 d_bank_data_n_1 d_bank_data_n_2 d_bank_data_n_3 d_select_load
+ d_select_data_n d_cal_ok_set d_cal_ok_clear]
+ [core_trim_n_0_bridge core_trim_n_1_bridge core_trim_n_2_bridge core_trim_n_3_bridge ready_n_bridge
+ bank0_load_bridge bank1_load_bridge bank_data_n_0_bridge bank_data_n_1_bridge bank_data_n_2_bridge
+ bank_data_n_3_bridge select_load_bridge select_data_n_bridge cal_ok_set_bridge cal_ok_clear_bridge]
+ rds_ctrl_dac

Xout_core_trim_n_0 core_trim_n_0 core_trim_n_0_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_n_1 core_trim_n_1 core_trim_n_1_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_n_2 core_trim_n_2 core_trim_n_2_bridge VDD VSS sg13g2_buf_1
Xout_core_trim_n_3 core_trim_n_3 core_trim_n_3_bridge VDD VSS sg13g2_buf_1
Xout_ready_n ready_n ready_n_bridge VDD VSS sg13g2_buf_1
Xout_bank0_load bank0_load bank0_load_bridge VDD VSS sg13g2_buf_1
Xout_bank1_load bank1_load bank1_load_bridge VDD VSS sg13g2_buf_1
Xout_bank_data_n_0 bank_data_n_0 bank_data_n_0_bridge VDD VSS sg13g2_buf_1
Xout_bank_data_n_1 bank_data_n_1 bank_data_n_1_bridge VDD VSS sg13g2_buf_1
Xout_bank_data_n_2 bank_data_n_2 bank_data_n_2_bridge VDD VSS sg13g2_buf_1
Xout_bank_data_n_3 bank_data_n_3 bank_data_n_3_bridge VDD VSS sg13g2_buf_1
Xout_select_load select_load select_load_bridge VDD VSS sg13g2_buf_1
Xout_select_data_n select_data_n select_data_n_bridge VDD VSS sg13g2_buf_1
Xout_cal_ok_set cal_ok_set cal_ok_set_bridge VDD VSS sg13g2_buf_1
Xout_cal_ok_clear cal_ok_clear cal_ok_clear_bridge VDD VSS sg13g2_buf_1

* Thresholds at half the supply and 50 ps through each bridge. The registers' delay is the deck's
* ctrl_delay, since a delay longer than the step ceiling lets d_cosim hand its outputs over without
* cutting ngspice's step. rst_n comes
* from rds_keep's synchroniser and is low from time zero while pd is high, so the RTL sees no edge on
* it. The synchroniser only releases after two clocks, and rds_ctrl's registers reset on those.
.model rds_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model rds_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model rds_ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rds_ctrl.vvp"]
+ delay={ctrl_delay})
.ends rds_ctrl
