* Core with the header, the encoder on vdd_sw and the always-on clamps as in the macro, bench drivers and 10 fF loads.
* The encoder's hold input comes from the deck's own include: a tie in core_fixture.inc, or rds_recover.

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/build/synth/rds_keep.spice
.include $ROOT/benches/trim_drive.inc

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* With the encoder's new droop gate the operating point failed at some corners, with 'timestep too
* small' on a trim driver's inner node, where it had converged before. A 1 Tohm shunt at every node,
* about 1 pA at the rail, cleared each case and moved the delay of core_step at slow by 0.2 ps.
.option rshunt=1e12

* The core takes the bench's trim directly, so each transient starts from the code under test.
* The trim clamps of the always-on block are held at code 0 and drive no load.
Xcore vdd 0 pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* switched rail and the power-down inverter of the macro
* The operating point holds vdd_sw at vdd and then lets it go. Found on its own behind the header,
* it failed to converge at several corners and codes, where a 1 ohm short converged every time.
Xheader vdd 0 pd vdd_sw rds_header
.ic v(vdd_sw)={vdd}
Xinv_pd pdb pd vdd 0 sg13g2_inv_1

* Synchroniser released from the start, with reset high and the clock NAND2 output parked high.
* Releasing it with a reset and three clock edges cost about 800 time points in the first 12 ns
* of every transient.
Vrst rst_src 0 {vdd}
Vclk clk_src 0 {vdd}
Xdrv_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xdrv_clk clk_n clk_src vbench 0 sg13g2_buf_1
.ic v(xkeep.sync_0)={vdd} v(xkeep.xsync_0_reg.net5)={vdd} v(xkeep.xsync_0_reg.net4)={vdd}
+ v(xkeep.xsync_0_reg.net1)=0 v(xkeep.xsync_0_reg.net2)=0 v(xkeep.xsync_0_reg.net6)=0
.ic v(awake)={vdd} v(xkeep.xawake_reg.net5)={vdd} v(xkeep.xawake_reg.net4)={vdd}
+ v(xkeep.xawake_reg.net1)=0 v(xkeep.xawake_reg.net2)=0 v(xkeep.xawake_reg.net6)=0

* what the controller would drive from vdd_sw: ready high and no strobes
Xready_tie ready_sw vdd_sw 0 sg13g2_tiehi
Xlow_tie low_sw vdd_sw 0 sg13g2_tielo
Xhigh_tie high_sw vdd_sw 0 sg13g2_tiehi
Xready_n ready_n ready_sw vdd_sw 0 sg13g2_inv_1

Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 ready_sw hold code_n0 code_n1 code_n2 droop_n over_n vdd_sw 0 rds_encoder

Xkeep clk_n rst_n pdb qb0 qb1 qb2 qb3 qb4 qb5 qb6 low_sw low_sw
+ high_sw high_sw high_sw high_sw high_sw high_sw high_sw high_sw low_sw high_sw low_sw low_sw
+ high_sw high_sw high_sw high_sw ready_n code_n0 code_n1 code_n2 droop_n over_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank1_0 bank1_1 bank1_2 bank1_3 select
+ awake kept_trim0 kept_trim1 kept_trim2 kept_trim3 core_trim0 core_trim1 core_trim2 core_trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 droop over ready
+ bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data bank_reset_n cal_ok_reset_n vdd 0 rds_keep

* Kept bits, held in their reset state. Without a state the operating point found no solution, since
* each bit is a latch with nothing to choose its side.
.ic v(xretain.xbank0_0.x)=0 v(xretain.xbank0_0.s)={vdd} v(bank0_0)=0
.ic v(xretain.xbank0_1.x)=0 v(xretain.xbank0_1.s)={vdd} v(bank0_1)=0
.ic v(xretain.xbank0_2.x)=0 v(xretain.xbank0_2.s)={vdd} v(bank0_2)=0
.ic v(xretain.xbank0_3.x)=0 v(xretain.xbank0_3.s)={vdd} v(bank0_3)=0
.ic v(xretain.xbank1_0.x)=0 v(xretain.xbank1_0.s)={vdd} v(bank1_0)=0
.ic v(xretain.xbank1_1.x)=0 v(xretain.xbank1_1.s)={vdd} v(bank1_1)=0
.ic v(xretain.xbank1_2.x)=0 v(xretain.xbank1_2.s)={vdd} v(bank1_2)=0
.ic v(xretain.xbank1_3.x)=0 v(xretain.xbank1_3.s)={vdd} v(bank1_3)=0
.ic v(xretain.xbank0_4.x)=0 v(xretain.xbank0_4.s)={vdd} v(bank0_4)=0
.ic v(xretain.xbank0_5.x)=0 v(xretain.xbank0_5.s)={vdd} v(bank0_5)=0
.ic v(xretain.xbank0_6.x)=0 v(xretain.xbank0_6.s)={vdd} v(bank0_6)=0
.ic v(xretain.xbank0_7.x)=0 v(xretain.xbank0_7.s)={vdd} v(bank0_7)=0
.ic v(xretain.xbank1_4.x)=0 v(xretain.xbank1_4.s)={vdd} v(bank1_4)=0
.ic v(xretain.xbank1_5.x)=0 v(xretain.xbank1_5.s)={vdd} v(bank1_5)=0
.ic v(xretain.xbank1_6.x)=0 v(xretain.xbank1_6.s)={vdd} v(bank1_6)=0
.ic v(xretain.xbank1_7.x)=0 v(xretain.xbank1_7.s)={vdd} v(bank1_7)=0
.ic v(xretain.xselect.x)=0 v(xretain.xselect.s)={vdd} v(select)=0
.ic v(xretain.xcal_ok.x)=0 v(xretain.xcal_ok.s)={vdd} v(cal_ok)=0
Xretain vdd 0 bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data awake bank_reset_n rst_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok rds_retain

* 10 fF on every output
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
Ckept_trim0 kept_trim0 0 10f
Ckept_trim1 kept_trim1 0 10f
Ckept_trim2 kept_trim2 0 10f
Ckept_trim3 kept_trim3 0 10f
