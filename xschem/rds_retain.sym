v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -380 80 -380 {}
L 4 80 -380 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -380 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=vdd dir=inout}
L 4 -100 -360 -80 -360 {}
T {vdd} -75 -366 0 0 0.2 0.2 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=vss dir=inout}
L 4 -100 -320 -80 -320 {}
T {vss} -75 -326 0 0 0.2 0.2 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=bank0_gate_n dir=in}
L 4 -100 -280 -80 -280 {}
T {bank0_gate_n} -75 -286 0 0 0.2 0.2 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=bank1_gate_n dir=in}
L 4 -100 -240 -80 -240 {}
T {bank1_gate_n} -75 -246 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=select_gate_n dir=in}
L 4 -100 -200 -80 -200 {}
T {select_gate_n} -75 -206 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=cal_ok_gate_n dir=in}
L 4 -100 -160 -80 -160 {}
T {cal_ok_gate_n} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=bank_data0 dir=in}
L 4 -100 -120 -80 -120 {}
T {bank_data0} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bank_data1 dir=in}
L 4 -100 -80 -80 -80 {}
T {bank_data1} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bank_data2 dir=in}
L 4 -100 -40 -80 -40 {}
T {bank_data2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bank_data3 dir=in}
L 4 -100 0 -80 0 {}
T {bank_data3} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bank_data4 dir=in}
L 4 -100 40 -80 40 {}
T {bank_data4} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bank_data5 dir=in}
L 4 -100 80 -80 80 {}
T {bank_data5} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bank_data6 dir=in}
L 4 -100 120 -80 120 {}
T {bank_data6} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=bank_data7 dir=in}
L 4 -100 160 -80 160 {}
T {bank_data7} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=select_data dir=in}
L 4 -100 200 -80 200 {}
T {select_data} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=cal_ok_data dir=in}
L 4 -100 240 -80 240 {}
T {cal_ok_data} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=bank_reset_n dir=in}
L 4 -100 280 -80 280 {}
T {bank_reset_n} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=select_reset_n dir=in}
L 4 -100 320 -80 320 {}
T {select_reset_n} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=cal_ok_reset_n dir=in}
L 4 -100 360 -80 360 {}
T {cal_ok_reset_n} -75 354 0 0 0.2 0.2 {}
B 5 97.5 -362.5 102.5 -357.5 {name=bank0_0 dir=out}
L 4 80 -360 100 -360 {}
T {bank0_0} 75 -366 0 1 0.2 0.2 {}
B 5 97.5 -322.5 102.5 -317.5 {name=bank0_1 dir=out}
L 4 80 -320 100 -320 {}
T {bank0_1} 75 -326 0 1 0.2 0.2 {}
B 5 97.5 -282.5 102.5 -277.5 {name=bank0_2 dir=out}
L 4 80 -280 100 -280 {}
T {bank0_2} 75 -286 0 1 0.2 0.2 {}
B 5 97.5 -242.5 102.5 -237.5 {name=bank0_3 dir=out}
L 4 80 -240 100 -240 {}
T {bank0_3} 75 -246 0 1 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=bank0_4 dir=out}
L 4 80 -200 100 -200 {}
T {bank0_4} 75 -206 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=bank0_5 dir=out}
L 4 80 -160 100 -160 {}
T {bank0_5} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=bank0_6 dir=out}
L 4 80 -120 100 -120 {}
T {bank0_6} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=bank0_7 dir=out}
L 4 80 -80 100 -80 {}
T {bank0_7} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=bank1_0 dir=out}
L 4 80 -40 100 -40 {}
T {bank1_0} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bank1_1 dir=out}
L 4 80 0 100 0 {}
T {bank1_1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=bank1_2 dir=out}
L 4 80 40 100 40 {}
T {bank1_2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=bank1_3 dir=out}
L 4 80 80 100 80 {}
T {bank1_3} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=bank1_4 dir=out}
L 4 80 120 100 120 {}
T {bank1_4} 75 114 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=bank1_5 dir=out}
L 4 80 160 100 160 {}
T {bank1_5} 75 154 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=bank1_6 dir=out}
L 4 80 200 100 200 {}
T {bank1_6} 75 194 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=bank1_7 dir=out}
L 4 80 240 100 240 {}
T {bank1_7} 75 234 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=select dir=out}
L 4 80 280 100 280 {}
T {select} 75 274 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=cal_ok dir=out}
L 4 80 320 100 320 {}
T {cal_ok} 75 314 0 1 0.2 0.2 {}
T {@symname} -60 -410 0 0 0.25 0.25 {}
T {@name} -60 385 0 0 0.25 0.25 {}
