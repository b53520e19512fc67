v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd_sw}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mhead l=0.45u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=vdd_sw}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=vdd_sw}
N -20 0 -40 0 {lab=pd}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {thick oxide, about 0.37 kOhm at slow, so vdd_sw charges within one 50 MHz clock, and 2 nA off at fast} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdec0 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 270 20 250 {lab=vss}
C {lab_pin.sym} 20 250 3 0 {name=l10 sig_type=std_logic lab=vss}
N 20 330 20 350 {lab=vss}
C {lab_pin.sym} 20 350 1 0 {name=l11 sig_type=std_logic lab=vss}
N -20 300 -40 300 {lab=vdd_sw}
C {lab_pin.sym} -40 300 0 0 {name=l12 sig_type=std_logic lab=vdd_sw}
N 20 300 40 300 {lab=vss}
C {lab_pin.sym} 40 300 2 0 {name=l13 sig_type=std_logic lab=vss}
T {decoupling, 1 pF, carries the clock edges} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mdec1 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 270 720 250 {lab=vss}
C {lab_pin.sym} 720 250 3 0 {name=l14 sig_type=std_logic lab=vss}
N 720 330 720 350 {lab=vss}
C {lab_pin.sym} 720 350 1 0 {name=l15 sig_type=std_logic lab=vss}
N 680 300 660 300 {lab=vdd_sw}
C {lab_pin.sym} 660 300 0 0 {name=l16 sig_type=std_logic lab=vdd_sw}
N 720 300 740 300 {lab=vss}
C {lab_pin.sym} 740 300 2 0 {name=l17 sig_type=std_logic lab=vss}
T {decoupling, 1 pF, carries the clock edges} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mdec2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 270 1420 250 {lab=vss}
C {lab_pin.sym} 1420 250 3 0 {name=l18 sig_type=std_logic lab=vss}
N 1420 330 1420 350 {lab=vss}
C {lab_pin.sym} 1420 350 1 0 {name=l19 sig_type=std_logic lab=vss}
N 1380 300 1360 300 {lab=vdd_sw}
C {lab_pin.sym} 1360 300 0 0 {name=l20 sig_type=std_logic lab=vdd_sw}
N 1420 300 1440 300 {lab=vss}
C {lab_pin.sym} 1440 300 2 0 {name=l21 sig_type=std_logic lab=vss}
T {decoupling, 1 pF, carries the clock edges} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=Mdec3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 270 2120 250 {lab=vss}
C {lab_pin.sym} 2120 250 3 0 {name=l22 sig_type=std_logic lab=vss}
N 2120 330 2120 350 {lab=vss}
C {lab_pin.sym} 2120 350 1 0 {name=l23 sig_type=std_logic lab=vss}
N 2080 300 2060 300 {lab=vdd_sw}
C {lab_pin.sym} 2060 300 0 0 {name=l24 sig_type=std_logic lab=vdd_sw}
N 2120 300 2140 300 {lab=vss}
C {lab_pin.sym} 2140 300 2 0 {name=l25 sig_type=std_logic lab=vss}
T {decoupling, 1 pF, carries the clock edges} 2160 290 0 0 0.2 0.2 {}
T {The header carries only the average current of the switched logic. The four MOS capacitors, about 4 pF, hold vdd_sw within about 0.1 V over a clock edge of the controller, which draws about 0.35 pC an edge at slow.} -400 -600 0 0 0.3 0.3 {}
