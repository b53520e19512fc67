* Macro with its bench drivers and 10 fF loads, driven from the deck's clk_src, rst_src, pd_src and cal_src

* bench supply for the stimulus drivers
Vbench vbench 0 {vdd}

Xdrv_clk clk clk_src vbench 0 sg13g2_buf_1
Xdrv_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1
Xdrv_cal cal_start cal_src vbench 0 sg13g2_buf_1

* modes at their defaults, sense 00 and recover low
Vmodes modes_src 0 0
Xdrv_sense0 sense0 modes_src vbench 0 sg13g2_buf_1
Xdrv_sense1 sense1 modes_src vbench 0 sg13g2_buf_1
Xdrv_recover recover modes_src vbench 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n pd cal_start sense0 sense1 recover
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3 rds_top

* pd is high at the start of every macro bench, so the operating point holds the switched rail at 0 V
.ic v(xtop.vdd_sw)=0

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
Ctrim0 trim0 0 10f
Ctrim1 trim1 0 10f
Ctrim2 trim2 0 10f
Ctrim3 trim3 0 10f
