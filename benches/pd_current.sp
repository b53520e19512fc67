* Power-down current of the macro with the synthesised logic of both domains, clk running at 50 MHz

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/build/synth/rds_keep.spice
.include $ROOT/build/synth/rds_ctrl.spice
.include $ROOT/build/synth/rds_recover.spice
.include $ROOT/spice/rds_logic.spice
.include $ROOT/spice/rds_top.spice

* split=1 runs the same blocks, each on its own supply, for each one's share of the current
.param split=0
.param split_run={split}

Vrail rail 0 {vdd}
Rrail rail vdd 1

* pd high throughout, reset released early
Vclk clk_src 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
Vrst rst_src 0 PWL(0 0 30n 0 30.2n {vdd})
Vpd pd_src 0 {vdd}
Vcal cal_src 0 0

.if (split_run == 0)
.include $ROOT/benches/top_fixture.inc
Vcore vcore 0 0
Vkeep vkeep 0 0
Vretain vretain 0 0
Vinputs vinputs 0 0
Vheader vheader 0 0
.else
* rds_top as in spice/rds_top.spice, with a 0 V source in each block's supply
Vbench vbench 0 {vdd}
Xdrv_clk clk clk_src vbench 0 sg13g2_buf_1
Xdrv_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1
Xdrv_cal cal_start cal_src vbench 0 sg13g2_buf_1
Vmodes modes_src 0 0
Xdrv_sense0 sense0 modes_src vbench 0 sg13g2_buf_1
Xdrv_sense1 sense1 modes_src vbench 0 sg13g2_buf_1
Xdrv_recover recover modes_src vbench 0 sg13g2_buf_1
Vcore vdd vcore 0
Vkeep vdd vkeep 0
Vretain vdd vretain 0
Vinputs vdd vinputs 0
Vheader vdd vheader 0
Xbuf_rst rst_n_i rst_n vinputs 0 sg13g2_buf_1
Xbuf_pd pd_i pd vinputs 0 sg13g2_buf_1
Xbuf_cal cal_start_i cal_start vinputs 0 sg13g2_buf_1
Xbuf_sense0 sense0_i sense0 vinputs 0 sg13g2_buf_1
Xbuf_sense1 sense1_i sense1 vinputs 0 sg13g2_buf_1
Xbuf_recover recover_i recover vinputs 0 sg13g2_buf_1
Xinv_pd pdb_i pd_i vinputs 0 sg13g2_inv_1
Xclk_gate clk_ctrl clk pdb_i vinputs 0 sg13g2_nand2_1
Xheader vheader 0 pd_i vdd_sw rds_header
Xcore vcore 0 pd_i core_trim0 core_trim1 core_trim2 core_trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core
* rds_keep on vkeep, rds_ctrl, rds_recover and rds_encoder on vdd_sw behind the header, rds_retain on vretain
Xlogic clk_ctrl rst_n_i pdb_i cal_start_i sense0_i sense1_i recover_i qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ core_trim0 core_trim1 core_trim2 core_trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 droop over ready trim0 trim1 trim2 trim3
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7
+ select cal_ok vkeep vdd_sw 0 rds_logic
Xretain vretain 0 bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n rst_n_i cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok rds_retain
.ic v(vdd_sw)=0
Ctherm0 therm0 0 10f
Ctherm1 therm1 0 10f
Ctherm2 therm2 0 10f
Ctherm3 therm3 0 10f
Ctherm4 therm4 0 10f
Ctherm5 therm5 0 10f
Ctherm6 therm6 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cdroop droop 0 10f
Cover over 0 10f
Cready ready 0 10f
Ccal_ok cal_ok 0 10f
Ctrim0 trim0 0 10f
Ctrim1 trim1 0 10f
Ctrim2 trim2 0 10f
Ctrim3 trim3 0 10f
.endif

.control
save vdd vrail#branch vcore#branch vkeep#branch vretain#branch vinputs#branch vheader#branch
tran 1n 400n

* average over ten clock periods once reset has settled
meas tran i_avg avg i(vrail) from=200n to=400n
meas tran i_core avg i(vcore) from=200n to=400n
meas tran i_keep avg i(vkeep) from=200n to=400n
meas tran i_retain avg i(vretain) from=200n to=400n
meas tran i_inputs avg i(vinputs) from=200n to=400n
meas tran i_header avg i(vheader) from=200n to=400n
let pd_ua = -i_avg*1e6
let core_ua = i_core*1e6
let keep_ua = i_keep*1e6
let retain_ua = i_retain*1e6
let inputs_ua = i_inputs*1e6
let header_ua = i_header*1e6
echo "pd_ua = $&pd_ua"
echo "core_ua = $&core_ua"
echo "keep_ua = $&keep_ua"
echo "retain_ua = $&retain_ua"
echo "inputs_ua = $&inputs_ua"
echo "header_ua = $&header_ua"
.endc
.end
