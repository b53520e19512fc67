v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -320 80 -320 {}
L 4 80 -320 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -320 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=vdd dir=inout}
L 4 -100 -300 -80 -300 {}
T {vdd} -75 -306 0 0 0.2 0.2 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=vss dir=inout}
L 4 -100 -260 -80 -260 {}
T {vss} -75 -266 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=bank0_gate_n dir=in}
L 4 -100 -220 -80 -220 {}
T {bank0_gate_n} -75 -226 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=bank1_gate_n dir=in}
L 4 -100 -180 -80 -180 {}
T {bank1_gate_n} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=select_gate_n dir=in}
L 4 -100 -140 -80 -140 {}
T {select_gate_n} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=cal_ok_gate_n dir=in}
L 4 -100 -100 -80 -100 {}
T {cal_ok_gate_n} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bank_data0 dir=in}
L 4 -100 -60 -80 -60 {}
T {bank_data0} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bank_data1 dir=in}
L 4 -100 -20 -80 -20 {}
T {bank_data1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=bank_data2 dir=in}
L 4 -100 20 -80 20 {}
T {bank_data2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bank_data3 dir=in}
L 4 -100 60 -80 60 {}
T {bank_data3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=select_data dir=in}
L 4 -100 100 -80 100 {}
T {select_data} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cal_ok_data dir=in}
L 4 -100 140 -80 140 {}
T {cal_ok_data} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=bank_reset_n dir=in}
L 4 -100 180 -80 180 {}
T {bank_reset_n} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=select_reset_n dir=in}
L 4 -100 220 -80 220 {}
T {select_reset_n} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=cal_ok_reset_n dir=in}
L 4 -100 260 -80 260 {}
T {cal_ok_reset_n} -75 254 0 0 0.2 0.2 {}
B 5 97.5 -302.5 102.5 -297.5 {name=bank0_0 dir=out}
L 4 80 -300 100 -300 {}
T {bank0_0} 75 -306 0 1 0.2 0.2 {}
B 5 97.5 -262.5 102.5 -257.5 {name=bank0_1 dir=out}
L 4 80 -260 100 -260 {}
T {bank0_1} 75 -266 0 1 0.2 0.2 {}
B 5 97.5 -222.5 102.5 -217.5 {name=bank0_2 dir=out}
L 4 80 -220 100 -220 {}
T {bank0_2} 75 -226 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=bank0_3 dir=out}
L 4 80 -180 100 -180 {}
T {bank0_3} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=bank1_0 dir=out}
L 4 80 -140 100 -140 {}
T {bank1_0} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=bank1_1 dir=out}
L 4 80 -100 100 -100 {}
T {bank1_1} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bank1_2 dir=out}
L 4 80 -60 100 -60 {}
T {bank1_2} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bank1_3 dir=out}
L 4 80 -20 100 -20 {}
T {bank1_3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=select dir=out}
L 4 80 20 100 20 {}
T {select} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=cal_ok dir=out}
L 4 80 60 100 60 {}
T {cal_ok} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 -350 0 0 0.25 0.25 {}
T {@name} -60 325 0 0 0.25 0.25 {}
