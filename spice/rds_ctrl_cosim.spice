* rds_ctrl as RTL in Icarus through d_cosim, for whole-macro benches
.subckt rds_ctrl clk rst_n pd cal_start tap7_high tap8_high trim_0 trim_1 trim_2 trim_3 ready cal_ok VDD VSS

* Kit buffers between the analog nets and the bridges
Xin_clk clk_buf clk VDD VSS sg13g2_buf_1
Xin_rst_n rst_n_buf rst_n VDD VSS sg13g2_buf_1
Xin_pd pd_buf pd VDD VSS sg13g2_buf_1
Xin_cal_start cal_start_buf cal_start VDD VSS sg13g2_buf_1
Xin_tap7 tap7_buf tap7_high VDD VSS sg13g2_buf_1
Xin_tap8 tap8_buf tap8_high VDD VSS sg13g2_buf_1

Abridge_in [clk_buf rst_n_buf pd_buf cal_start_buf tap7_buf tap8_buf]
+ [d_clk d_rst_n d_pd d_cal_start d_tap7 d_tap8] rds_ctrl_adc

* Inputs and outputs in the order of the module's ports, trim most significant bit first
Artl [d_clk d_rst_n d_pd d_cal_start d_tap7 d_tap8]
+ [d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_ready d_cal_ok] rds_ctrl_rtl

Abridge_out [d_trim_0 d_trim_1 d_trim_2 d_trim_3 d_ready d_cal_ok]
+ [trim_0_bridge trim_1_bridge trim_2_bridge trim_3_bridge ready_bridge cal_ok_bridge] rds_ctrl_dac

Xout_trim_0 trim_0 trim_0_bridge VDD VSS sg13g2_buf_1
Xout_trim_1 trim_1 trim_1_bridge VDD VSS sg13g2_buf_1
Xout_trim_2 trim_2 trim_2_bridge VDD VSS sg13g2_buf_1
Xout_trim_3 trim_3 trim_3_bridge VDD VSS sg13g2_buf_1
Xout_ready ready ready_bridge VDD VSS sg13g2_buf_1
Xout_cal_ok cal_ok cal_ok_bridge VDD VSS sg13g2_buf_1

* Thresholds at half the supply, 50 ps through each bridge, 100 ps for the registers
.model rds_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model rds_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model rds_ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rds_ctrl.vvp"] delay=100p)
.ends rds_ctrl
