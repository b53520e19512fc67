* Wrapper of the d_cosim port tests

.subckt cosim_case clk qb0 qb1 qb2 bank0_0 bank0_1 trim0 trim1 ready vdd vss

Abridge_in [clk_buf qb2_buf qb1_buf qb0_buf bank0_1_buf bank0_0_buf]
+ [d_clk d_qb2 d_qb1 d_qb0 d_bank0_1 d_bank0_0] case_adc

Artl [d_clk d_qb2 d_qb1 d_qb0 d_bank0_1 d_bank0_0]
+ [d_trim1 d_trim0 d_ready] case_rtl

Abridge_out [d_trim1 d_trim0 d_ready]
+ [trim1_bridge trim0_bridge ready_bridge] case_dac

.ends cosim_case
