v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -720 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=bank0_gate_n}
C {ipin.sym} -600 -600 0 0 {name=p4 lab=bank1_gate_n}
C {ipin.sym} -600 -560 0 0 {name=p5 lab=select_gate_n}
C {ipin.sym} -600 -520 0 0 {name=p6 lab=cal_ok_gate_n}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=bank_data0}
C {ipin.sym} -600 -440 0 0 {name=p8 lab=bank_data1}
C {ipin.sym} -600 -400 0 0 {name=p9 lab=bank_data2}
C {ipin.sym} -600 -360 0 0 {name=p10 lab=bank_data3}
C {ipin.sym} -600 -320 0 0 {name=p11 lab=bank_data4}
C {ipin.sym} -600 -280 0 0 {name=p12 lab=bank_data5}
C {ipin.sym} -600 -240 0 0 {name=p13 lab=bank_data6}
C {ipin.sym} -600 -200 0 0 {name=p14 lab=bank_data7}
C {ipin.sym} -600 -160 0 0 {name=p15 lab=select_data}
C {ipin.sym} -600 -120 0 0 {name=p16 lab=cal_ok_data}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=bank_reset_n}
C {ipin.sym} -600 -40 0 0 {name=p18 lab=select_reset_n}
C {ipin.sym} -600 0 0 0 {name=p19 lab=cal_ok_reset_n}
C {opin.sym} -600 40 0 0 {name=p20 lab=bank0_0}
C {opin.sym} -600 80 0 0 {name=p21 lab=bank0_1}
C {opin.sym} -600 120 0 0 {name=p22 lab=bank0_2}
C {opin.sym} -600 160 0 0 {name=p23 lab=bank0_3}
C {opin.sym} -600 200 0 0 {name=p24 lab=bank0_4}
C {opin.sym} -600 240 0 0 {name=p25 lab=bank0_5}
C {opin.sym} -600 280 0 0 {name=p26 lab=bank0_6}
C {opin.sym} -600 320 0 0 {name=p27 lab=bank0_7}
C {opin.sym} -600 360 0 0 {name=p28 lab=bank1_0}
C {opin.sym} -600 400 0 0 {name=p29 lab=bank1_1}
C {opin.sym} -600 440 0 0 {name=p30 lab=bank1_2}
C {opin.sym} -600 480 0 0 {name=p31 lab=bank1_3}
C {opin.sym} -600 520 0 0 {name=p32 lab=bank1_4}
C {opin.sym} -600 560 0 0 {name=p33 lab=bank1_5}
C {opin.sym} -600 600 0 0 {name=p34 lab=bank1_6}
C {opin.sym} -600 640 0 0 {name=p35 lab=bank1_7}
C {opin.sym} -600 680 0 0 {name=p36 lab=select}
C {opin.sym} -600 720 0 0 {name=p37 lab=cal_ok}
C {rds_retain_bit.sym} 0 0 0 0 {name=Xbank0_0}
N -100 -80 -120 -80 {lab=vdd}
C {lab_pin.sym} -120 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 80 -120 80 {lab=vss}
C {lab_pin.sym} -120 80 0 0 {name=l2 sig_type=std_logic lab=vss}
N -100 -40 -120 -40 {lab=bank_data0}
C {lab_pin.sym} -120 -40 0 0 {name=l3 sig_type=std_logic lab=bank_data0}
N -100 0 -120 0 {lab=bank0_gate_n}
C {lab_pin.sym} -120 0 0 0 {name=l4 sig_type=std_logic lab=bank0_gate_n}
N -100 40 -120 40 {lab=bank_reset_n}
C {lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=bank_reset_n}
N 100 0 120 0 {lab=bank0_0}
C {lab_pin.sym} 120 0 2 0 {name=l6 sig_type=std_logic lab=bank0_0}
C {rds_retain_bit.sym} 600 0 0 0 {name=Xbank0_1}
N 500 -80 480 -80 {lab=vdd}
C {lab_pin.sym} 480 -80 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 500 80 480 80 {lab=vss}
C {lab_pin.sym} 480 80 0 0 {name=l8 sig_type=std_logic lab=vss}
N 500 -40 480 -40 {lab=bank_data1}
C {lab_pin.sym} 480 -40 0 0 {name=l9 sig_type=std_logic lab=bank_data1}
N 500 0 480 0 {lab=bank0_gate_n}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=bank0_gate_n}
N 500 40 480 40 {lab=bank_reset_n}
C {lab_pin.sym} 480 40 0 0 {name=l11 sig_type=std_logic lab=bank_reset_n}
N 700 0 720 0 {lab=bank0_1}
C {lab_pin.sym} 720 0 2 0 {name=l12 sig_type=std_logic lab=bank0_1}
C {rds_retain_bit.sym} 1200 0 0 0 {name=Xbank0_2}
N 1100 -80 1080 -80 {lab=vdd}
C {lab_pin.sym} 1080 -80 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1100 80 1080 80 {lab=vss}
C {lab_pin.sym} 1080 80 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1100 -40 1080 -40 {lab=bank_data2}
C {lab_pin.sym} 1080 -40 0 0 {name=l15 sig_type=std_logic lab=bank_data2}
N 1100 0 1080 0 {lab=bank0_gate_n}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=bank0_gate_n}
N 1100 40 1080 40 {lab=bank_reset_n}
C {lab_pin.sym} 1080 40 0 0 {name=l17 sig_type=std_logic lab=bank_reset_n}
N 1300 0 1320 0 {lab=bank0_2}
C {lab_pin.sym} 1320 0 2 0 {name=l18 sig_type=std_logic lab=bank0_2}
C {rds_retain_bit.sym} 1800 0 0 0 {name=Xbank0_3}
N 1700 -80 1680 -80 {lab=vdd}
C {lab_pin.sym} 1680 -80 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1700 80 1680 80 {lab=vss}
C {lab_pin.sym} 1680 80 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1700 -40 1680 -40 {lab=bank_data3}
C {lab_pin.sym} 1680 -40 0 0 {name=l21 sig_type=std_logic lab=bank_data3}
N 1700 0 1680 0 {lab=bank0_gate_n}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=bank0_gate_n}
N 1700 40 1680 40 {lab=bank_reset_n}
C {lab_pin.sym} 1680 40 0 0 {name=l23 sig_type=std_logic lab=bank_reset_n}
N 1900 0 1920 0 {lab=bank0_3}
C {lab_pin.sym} 1920 0 2 0 {name=l24 sig_type=std_logic lab=bank0_3}
C {rds_retain_bit.sym} 2400 0 0 0 {name=Xbank0_4}
N 2300 -80 2280 -80 {lab=vdd}
C {lab_pin.sym} 2280 -80 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 2300 80 2280 80 {lab=vss}
C {lab_pin.sym} 2280 80 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2300 -40 2280 -40 {lab=bank_data4}
C {lab_pin.sym} 2280 -40 0 0 {name=l27 sig_type=std_logic lab=bank_data4}
N 2300 0 2280 0 {lab=bank0_gate_n}
C {lab_pin.sym} 2280 0 0 0 {name=l28 sig_type=std_logic lab=bank0_gate_n}
N 2300 40 2280 40 {lab=bank_reset_n}
C {lab_pin.sym} 2280 40 0 0 {name=l29 sig_type=std_logic lab=bank_reset_n}
N 2500 0 2520 0 {lab=bank0_4}
C {lab_pin.sym} 2520 0 2 0 {name=l30 sig_type=std_logic lab=bank0_4}
C {rds_retain_bit.sym} 3000 0 0 0 {name=Xbank0_5}
N 2900 -80 2880 -80 {lab=vdd}
C {lab_pin.sym} 2880 -80 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 2900 80 2880 80 {lab=vss}
C {lab_pin.sym} 2880 80 0 0 {name=l32 sig_type=std_logic lab=vss}
N 2900 -40 2880 -40 {lab=bank_data5}
C {lab_pin.sym} 2880 -40 0 0 {name=l33 sig_type=std_logic lab=bank_data5}
N 2900 0 2880 0 {lab=bank0_gate_n}
C {lab_pin.sym} 2880 0 0 0 {name=l34 sig_type=std_logic lab=bank0_gate_n}
N 2900 40 2880 40 {lab=bank_reset_n}
C {lab_pin.sym} 2880 40 0 0 {name=l35 sig_type=std_logic lab=bank_reset_n}
N 3100 0 3120 0 {lab=bank0_5}
C {lab_pin.sym} 3120 0 2 0 {name=l36 sig_type=std_logic lab=bank0_5}
C {rds_retain_bit.sym} 3600 0 0 0 {name=Xbank0_6}
N 3500 -80 3480 -80 {lab=vdd}
C {lab_pin.sym} 3480 -80 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 3500 80 3480 80 {lab=vss}
C {lab_pin.sym} 3480 80 0 0 {name=l38 sig_type=std_logic lab=vss}
N 3500 -40 3480 -40 {lab=bank_data6}
C {lab_pin.sym} 3480 -40 0 0 {name=l39 sig_type=std_logic lab=bank_data6}
N 3500 0 3480 0 {lab=bank0_gate_n}
C {lab_pin.sym} 3480 0 0 0 {name=l40 sig_type=std_logic lab=bank0_gate_n}
N 3500 40 3480 40 {lab=bank_reset_n}
C {lab_pin.sym} 3480 40 0 0 {name=l41 sig_type=std_logic lab=bank_reset_n}
N 3700 0 3720 0 {lab=bank0_6}
C {lab_pin.sym} 3720 0 2 0 {name=l42 sig_type=std_logic lab=bank0_6}
C {rds_retain_bit.sym} 4200 0 0 0 {name=Xbank0_7}
N 4100 -80 4080 -80 {lab=vdd}
C {lab_pin.sym} 4080 -80 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 4100 80 4080 80 {lab=vss}
C {lab_pin.sym} 4080 80 0 0 {name=l44 sig_type=std_logic lab=vss}
N 4100 -40 4080 -40 {lab=bank_data7}
C {lab_pin.sym} 4080 -40 0 0 {name=l45 sig_type=std_logic lab=bank_data7}
N 4100 0 4080 0 {lab=bank0_gate_n}
C {lab_pin.sym} 4080 0 0 0 {name=l46 sig_type=std_logic lab=bank0_gate_n}
N 4100 40 4080 40 {lab=bank_reset_n}
C {lab_pin.sym} 4080 40 0 0 {name=l47 sig_type=std_logic lab=bank_reset_n}
N 4300 0 4320 0 {lab=bank0_7}
C {lab_pin.sym} 4320 0 2 0 {name=l48 sig_type=std_logic lab=bank0_7}
C {rds_retain_bit.sym} 0 400 0 0 {name=Xbank1_0}
N -100 320 -120 320 {lab=vdd}
C {lab_pin.sym} -120 320 0 0 {name=l49 sig_type=std_logic lab=vdd}
N -100 480 -120 480 {lab=vss}
C {lab_pin.sym} -120 480 0 0 {name=l50 sig_type=std_logic lab=vss}
N -100 360 -120 360 {lab=bank_data0}
C {lab_pin.sym} -120 360 0 0 {name=l51 sig_type=std_logic lab=bank_data0}
N -100 400 -120 400 {lab=bank1_gate_n}
C {lab_pin.sym} -120 400 0 0 {name=l52 sig_type=std_logic lab=bank1_gate_n}
N -100 440 -120 440 {lab=bank_reset_n}
C {lab_pin.sym} -120 440 0 0 {name=l53 sig_type=std_logic lab=bank_reset_n}
N 100 400 120 400 {lab=bank1_0}
C {lab_pin.sym} 120 400 2 0 {name=l54 sig_type=std_logic lab=bank1_0}
C {rds_retain_bit.sym} 600 400 0 0 {name=Xbank1_1}
N 500 320 480 320 {lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 500 480 480 480 {lab=vss}
C {lab_pin.sym} 480 480 0 0 {name=l56 sig_type=std_logic lab=vss}
N 500 360 480 360 {lab=bank_data1}
C {lab_pin.sym} 480 360 0 0 {name=l57 sig_type=std_logic lab=bank_data1}
N 500 400 480 400 {lab=bank1_gate_n}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=bank1_gate_n}
N 500 440 480 440 {lab=bank_reset_n}
C {lab_pin.sym} 480 440 0 0 {name=l59 sig_type=std_logic lab=bank_reset_n}
N 700 400 720 400 {lab=bank1_1}
C {lab_pin.sym} 720 400 2 0 {name=l60 sig_type=std_logic lab=bank1_1}
C {rds_retain_bit.sym} 1200 400 0 0 {name=Xbank1_2}
N 1100 320 1080 320 {lab=vdd}
C {lab_pin.sym} 1080 320 0 0 {name=l61 sig_type=std_logic lab=vdd}
N 1100 480 1080 480 {lab=vss}
C {lab_pin.sym} 1080 480 0 0 {name=l62 sig_type=std_logic lab=vss}
N 1100 360 1080 360 {lab=bank_data2}
C {lab_pin.sym} 1080 360 0 0 {name=l63 sig_type=std_logic lab=bank_data2}
N 1100 400 1080 400 {lab=bank1_gate_n}
C {lab_pin.sym} 1080 400 0 0 {name=l64 sig_type=std_logic lab=bank1_gate_n}
N 1100 440 1080 440 {lab=bank_reset_n}
C {lab_pin.sym} 1080 440 0 0 {name=l65 sig_type=std_logic lab=bank_reset_n}
N 1300 400 1320 400 {lab=bank1_2}
C {lab_pin.sym} 1320 400 2 0 {name=l66 sig_type=std_logic lab=bank1_2}
C {rds_retain_bit.sym} 1800 400 0 0 {name=Xbank1_3}
N 1700 320 1680 320 {lab=vdd}
C {lab_pin.sym} 1680 320 0 0 {name=l67 sig_type=std_logic lab=vdd}
N 1700 480 1680 480 {lab=vss}
C {lab_pin.sym} 1680 480 0 0 {name=l68 sig_type=std_logic lab=vss}
N 1700 360 1680 360 {lab=bank_data3}
C {lab_pin.sym} 1680 360 0 0 {name=l69 sig_type=std_logic lab=bank_data3}
N 1700 400 1680 400 {lab=bank1_gate_n}
C {lab_pin.sym} 1680 400 0 0 {name=l70 sig_type=std_logic lab=bank1_gate_n}
N 1700 440 1680 440 {lab=bank_reset_n}
C {lab_pin.sym} 1680 440 0 0 {name=l71 sig_type=std_logic lab=bank_reset_n}
N 1900 400 1920 400 {lab=bank1_3}
C {lab_pin.sym} 1920 400 2 0 {name=l72 sig_type=std_logic lab=bank1_3}
C {rds_retain_bit.sym} 2400 400 0 0 {name=Xbank1_4}
N 2300 320 2280 320 {lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 2300 480 2280 480 {lab=vss}
C {lab_pin.sym} 2280 480 0 0 {name=l74 sig_type=std_logic lab=vss}
N 2300 360 2280 360 {lab=bank_data4}
C {lab_pin.sym} 2280 360 0 0 {name=l75 sig_type=std_logic lab=bank_data4}
N 2300 400 2280 400 {lab=bank1_gate_n}
C {lab_pin.sym} 2280 400 0 0 {name=l76 sig_type=std_logic lab=bank1_gate_n}
N 2300 440 2280 440 {lab=bank_reset_n}
C {lab_pin.sym} 2280 440 0 0 {name=l77 sig_type=std_logic lab=bank_reset_n}
N 2500 400 2520 400 {lab=bank1_4}
C {lab_pin.sym} 2520 400 2 0 {name=l78 sig_type=std_logic lab=bank1_4}
C {rds_retain_bit.sym} 3000 400 0 0 {name=Xbank1_5}
N 2900 320 2880 320 {lab=vdd}
C {lab_pin.sym} 2880 320 0 0 {name=l79 sig_type=std_logic lab=vdd}
N 2900 480 2880 480 {lab=vss}
C {lab_pin.sym} 2880 480 0 0 {name=l80 sig_type=std_logic lab=vss}
N 2900 360 2880 360 {lab=bank_data5}
C {lab_pin.sym} 2880 360 0 0 {name=l81 sig_type=std_logic lab=bank_data5}
N 2900 400 2880 400 {lab=bank1_gate_n}
C {lab_pin.sym} 2880 400 0 0 {name=l82 sig_type=std_logic lab=bank1_gate_n}
N 2900 440 2880 440 {lab=bank_reset_n}
C {lab_pin.sym} 2880 440 0 0 {name=l83 sig_type=std_logic lab=bank_reset_n}
N 3100 400 3120 400 {lab=bank1_5}
C {lab_pin.sym} 3120 400 2 0 {name=l84 sig_type=std_logic lab=bank1_5}
C {rds_retain_bit.sym} 3600 400 0 0 {name=Xbank1_6}
N 3500 320 3480 320 {lab=vdd}
C {lab_pin.sym} 3480 320 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 3500 480 3480 480 {lab=vss}
C {lab_pin.sym} 3480 480 0 0 {name=l86 sig_type=std_logic lab=vss}
N 3500 360 3480 360 {lab=bank_data6}
C {lab_pin.sym} 3480 360 0 0 {name=l87 sig_type=std_logic lab=bank_data6}
N 3500 400 3480 400 {lab=bank1_gate_n}
C {lab_pin.sym} 3480 400 0 0 {name=l88 sig_type=std_logic lab=bank1_gate_n}
N 3500 440 3480 440 {lab=bank_reset_n}
C {lab_pin.sym} 3480 440 0 0 {name=l89 sig_type=std_logic lab=bank_reset_n}
N 3700 400 3720 400 {lab=bank1_6}
C {lab_pin.sym} 3720 400 2 0 {name=l90 sig_type=std_logic lab=bank1_6}
C {rds_retain_bit.sym} 4200 400 0 0 {name=Xbank1_7}
N 4100 320 4080 320 {lab=vdd}
C {lab_pin.sym} 4080 320 0 0 {name=l91 sig_type=std_logic lab=vdd}
N 4100 480 4080 480 {lab=vss}
C {lab_pin.sym} 4080 480 0 0 {name=l92 sig_type=std_logic lab=vss}
N 4100 360 4080 360 {lab=bank_data7}
C {lab_pin.sym} 4080 360 0 0 {name=l93 sig_type=std_logic lab=bank_data7}
N 4100 400 4080 400 {lab=bank1_gate_n}
C {lab_pin.sym} 4080 400 0 0 {name=l94 sig_type=std_logic lab=bank1_gate_n}
N 4100 440 4080 440 {lab=bank_reset_n}
C {lab_pin.sym} 4080 440 0 0 {name=l95 sig_type=std_logic lab=bank_reset_n}
N 4300 400 4320 400 {lab=bank1_7}
C {lab_pin.sym} 4320 400 2 0 {name=l96 sig_type=std_logic lab=bank1_7}
C {rds_retain_bit.sym} 0 800 0 0 {name=Xselect}
N -100 720 -120 720 {lab=vdd}
C {lab_pin.sym} -120 720 0 0 {name=l97 sig_type=std_logic lab=vdd}
N -100 880 -120 880 {lab=vss}
C {lab_pin.sym} -120 880 0 0 {name=l98 sig_type=std_logic lab=vss}
N -100 760 -120 760 {lab=select_data}
C {lab_pin.sym} -120 760 0 0 {name=l99 sig_type=std_logic lab=select_data}
N -100 800 -120 800 {lab=select_gate_n}
C {lab_pin.sym} -120 800 0 0 {name=l100 sig_type=std_logic lab=select_gate_n}
N -100 840 -120 840 {lab=select_reset_n}
C {lab_pin.sym} -120 840 0 0 {name=l101 sig_type=std_logic lab=select_reset_n}
N 100 800 120 800 {lab=select}
C {lab_pin.sym} 120 800 2 0 {name=l102 sig_type=std_logic lab=select}
C {rds_retain_bit.sym} 600 800 0 0 {name=Xcal_ok}
N 500 720 480 720 {lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 500 880 480 880 {lab=vss}
C {lab_pin.sym} 480 880 0 0 {name=l104 sig_type=std_logic lab=vss}
N 500 760 480 760 {lab=cal_ok_data}
C {lab_pin.sym} 480 760 0 0 {name=l105 sig_type=std_logic lab=cal_ok_data}
N 500 800 480 800 {lab=cal_ok_gate_n}
C {lab_pin.sym} 480 800 0 0 {name=l106 sig_type=std_logic lab=cal_ok_gate_n}
N 500 840 480 840 {lab=cal_ok_reset_n}
C {lab_pin.sym} 480 840 0 0 {name=l107 sig_type=std_logic lab=cal_ok_reset_n}
N 700 800 720 800 {lab=cal_ok}
C {lab_pin.sym} 720 800 2 0 {name=l108 sig_type=std_logic lab=cal_ok}
T {Kept bits of the sensor, one retention latch each. Each bank holds its trim in bits 3:0 and its two window-edge distances in bits 7:4. Both banks share their data lines, and each group has its own strobe and reset. A bank bit 3 is stored inverted, so the reset leaves trim 8.} -600 -900 0 0 0.3 0.3 {}
