* Wrapper of the d_cosim port tests

.subckt cosim_case clk qb0 qb1 qb2 bank0_0 bank0_1 trim0 trim1 ready vdd vss

Xin_clk clk_buf clk vdd vss sg13g2_buf_1
Xin_qb0 qb0_buf qb0 vdd vss sg13g2_buf_1
Xin_qb1 qb1_buf qb1 vdd vss sg13g2_buf_1
Xin_qb2 qb2_buf qb2 vdd vss sg13g2_buf_1
Xin_bank0_0 bank0_0_buf bank0_0 vdd vss sg13g2_buf_1
Xin_bank0_1 bank0_1_buf bank0_1 vdd vss sg13g2_buf_1

Abridge_in [clk_buf qb2_buf qb1_buf qb0_buf bank0_1_buf bank0_0_buf]
+ [d_clk d_qb2 d_qb1 d_qb0 d_bank0_1 d_bank0_0] case_adc

Artl [d_clk d_qb2 d_qb1 d_qb0 d_bank0_1 d_bank0_0]
+ [d_trim1 d_trim0 d_ready] case_rtl

Abridge_out [d_trim1 d_trim0 d_ready]
+ [trim1_bridge trim0_bridge ready_bridge] case_dac

Xout_trim0 trim0 trim0_bridge vdd vss sg13g2_buf_1
Xout_trim1 trim1 trim1_bridge vdd vss sg13g2_buf_1
Xout_ready ready ready_bridge vdd vss sg13g2_buf_1

.ends cosim_case
