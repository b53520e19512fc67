* Power-down current of the macro with the synthesised controller, clk running at 50 MHz

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/build/synth/rds_ctrl.spice
.include $ROOT/spice/rds_top.spice

Vrail rail 0 {vdd}
Rrail rail vdd 1
Vbench vbench 0 {vdd}

* pd high throughout, reset released early
Vclk clk_src 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
Vrst rst_src 0 PWL(0 0 30n 0 30.2n {vdd})
Vpd pd_src 0 {vdd}
Vcal cal_src 0 0
Xdrv_clk clk clk_src vbench 0 sg13g2_buf_1
Xdrv_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1
Xdrv_cal cal_start cal_src vbench 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n pd cal_start
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3 rds_top

C0 therm0 0 10f
C1 therm1 0 10f
C2 therm2 0 10f
C3 therm3 0 10f
C4 therm4 0 10f
C5 therm5 0 10f
C6 therm6 0 10f
C7 code0 0 10f
C8 code1 0 10f
C9 code2 0 10f
C10 droop 0 10f
C11 over 0 10f
C12 ready 0 10f
C13 cal_ok 0 10f
C14 trim0 0 10f
C15 trim1 0 10f
C16 trim2 0 10f
C17 trim3 0 10f

.control
save vdd vrail#branch ready
tran 1n 400n
* average over ten clock periods once reset has settled
meas tran i_avg avg i(vrail) from=200n to=400n
let pd_ua = -i_avg*1e6
echo "pd_ua = $&pd_ua"
.endc
.end
