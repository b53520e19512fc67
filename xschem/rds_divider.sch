v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
N -600 -400 -560 -400 {lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
N -600 -360 -560 -360 {lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=pd}
N -600 -320 -560 -320 {lab=pd}
C {opin.sym} -600 -280 0 0 {name=p4 lab=tap4}
N -600 -280 -560 -280 {lab=tap4}
C {opin.sym} -600 -240 0 0 {name=p5 lab=tap5}
N -600 -240 -560 -240 {lab=tap5}
C {opin.sym} -600 -200 0 0 {name=p6 lab=tap6}
N -600 -200 -560 -200 {lab=tap6}
C {opin.sym} -600 -160 0 0 {name=p7 lab=tap7}
N -600 -160 -560 -160 {lab=tap7}
C {opin.sym} -600 -120 0 0 {name=p8 lab=tap8}
N -600 -120 -560 -120 {lab=tap8}
C {opin.sym} -600 -80 0 0 {name=p9 lab=tap9}
N -600 -80 -560 -80 {lab=tap9}
C {opin.sym} -600 -40 0 0 {name=p10 lab=tap10}
N -600 -40 -560 -40 {lab=tap10}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M1
l=0.25u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {Top switch, open on pd. 350 Ohm at ss, 1.08 V, about 2% of a segment,
and 0.25 um keeps its leakage near 15 nA at ff, 105 C} 120 -170 0 0 0.3 0.3 {}
N 0 -130 0 -170 {lab=vdd}
C {lab_pin.sym} 0 -170 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 -100 40 -100 {lab=vdd}
C {lab_pin.sym} 40 -100 2 0 {name=l2 sig_type=std_logic lab=vdd}
N -40 -100 -80 -100 {lab=pd}
C {lab_pin.sym} -80 -100 0 0 {name=l3 sig_type=std_logic lab=pd}
N 0 -70 0 -30 {lab=top}
C {lab_pin.sym} 0 -50 2 0 {name=l4 sig_type=std_logic lab=top}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R15
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 30 0 70 {lab=tap14}
N 0 50 200 50 {lab=tap14}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=C14
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 110 1 0 {name=l5 sig_type=std_logic lab=vss}
N 200 50 260 50 {lab=tap14}
C {lab_pin.sym} 260 50 2 0 {name=l6 sig_type=std_logic lab=tap14}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R14
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 130 0 170 {lab=tap13}
N 0 150 200 150 {lab=tap13}
C {sg13g2_pr/cap_cmim.sym} 200 180 0 0 {name=C13
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 210 1 0 {name=l7 sig_type=std_logic lab=vss}
N 200 150 260 150 {lab=tap13}
C {lab_pin.sym} 260 150 2 0 {name=l8 sig_type=std_logic lab=tap13}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R13
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 230 0 270 {lab=tap12}
N 0 250 200 250 {lab=tap12}
C {sg13g2_pr/cap_cmim.sym} 200 280 0 0 {name=C12
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 310 1 0 {name=l9 sig_type=std_logic lab=vss}
N 200 250 260 250 {lab=tap12}
C {lab_pin.sym} 260 250 2 0 {name=l10 sig_type=std_logic lab=tap12}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R12
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 330 0 370 {lab=tap11}
N 0 350 200 350 {lab=tap11}
C {sg13g2_pr/cap_cmim.sym} 200 380 0 0 {name=C11
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 410 1 0 {name=l11 sig_type=std_logic lab=vss}
N 200 350 260 350 {lab=tap11}
C {lab_pin.sym} 260 350 2 0 {name=l12 sig_type=std_logic lab=tap11}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R11
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 430 0 470 {lab=tap10}
N 0 450 200 450 {lab=tap10}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=C10
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 510 1 0 {name=l13 sig_type=std_logic lab=vss}
N 200 450 360 450 {lab=tap10}
C {sg13g2_pr/cap_cpara.sym} 360 480 0 0 {name=CW10
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 510 1 0 {name=l14 sig_type=std_logic lab=vss}
N 360 450 460 450 {lab=tap10}
C {lab_pin.sym} 460 450 2 0 {name=l15 sig_type=std_logic lab=tap10}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R10
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 530 0 570 {lab=tap9}
N 0 550 200 550 {lab=tap9}
C {sg13g2_pr/cap_cmim.sym} 200 580 0 0 {name=C9
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 610 1 0 {name=l16 sig_type=std_logic lab=vss}
N 200 550 360 550 {lab=tap9}
C {sg13g2_pr/cap_cpara.sym} 360 580 0 0 {name=CW9
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 610 1 0 {name=l17 sig_type=std_logic lab=vss}
N 360 550 460 550 {lab=tap9}
C {lab_pin.sym} 460 550 2 0 {name=l18 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R9
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 630 0 670 {lab=tap8}
N 0 650 200 650 {lab=tap8}
C {sg13g2_pr/cap_cmim.sym} 200 680 0 0 {name=C8
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 710 1 0 {name=l19 sig_type=std_logic lab=vss}
N 200 650 360 650 {lab=tap8}
C {sg13g2_pr/cap_cpara.sym} 360 680 0 0 {name=CW8
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 710 1 0 {name=l20 sig_type=std_logic lab=vss}
N 360 650 460 650 {lab=tap8}
C {lab_pin.sym} 460 650 2 0 {name=l21 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R8
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 730 0 770 {lab=tap7}
N 0 750 200 750 {lab=tap7}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C7
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 810 1 0 {name=l22 sig_type=std_logic lab=vss}
N 200 750 360 750 {lab=tap7}
C {sg13g2_pr/cap_cpara.sym} 360 780 0 0 {name=CW7
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 810 1 0 {name=l23 sig_type=std_logic lab=vss}
N 360 750 460 750 {lab=tap7}
C {lab_pin.sym} 460 750 2 0 {name=l24 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R7
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 830 0 870 {lab=tap6}
N 0 850 200 850 {lab=tap6}
C {sg13g2_pr/cap_cmim.sym} 200 880 0 0 {name=C6
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 910 1 0 {name=l25 sig_type=std_logic lab=vss}
N 200 850 360 850 {lab=tap6}
C {sg13g2_pr/cap_cpara.sym} 360 880 0 0 {name=CW6
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 910 1 0 {name=l26 sig_type=std_logic lab=vss}
N 360 850 460 850 {lab=tap6}
C {lab_pin.sym} 460 850 2 0 {name=l27 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R6
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 930 0 970 {lab=tap5}
N 0 950 200 950 {lab=tap5}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=C5
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1010 1 0 {name=l28 sig_type=std_logic lab=vss}
N 200 950 360 950 {lab=tap5}
C {sg13g2_pr/cap_cpara.sym} 360 980 0 0 {name=CW5
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 1010 1 0 {name=l29 sig_type=std_logic lab=vss}
N 360 950 460 950 {lab=tap5}
C {lab_pin.sym} 460 950 2 0 {name=l30 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R5
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1030 0 1070 {lab=tap4}
N 0 1050 200 1050 {lab=tap4}
C {sg13g2_pr/cap_cmim.sym} 200 1080 0 0 {name=C4
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1110 1 0 {name=l31 sig_type=std_logic lab=vss}
N 200 1050 360 1050 {lab=tap4}
C {sg13g2_pr/cap_cpara.sym} 360 1080 0 0 {name=CW4
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 360 1110 1 0 {name=l32 sig_type=std_logic lab=vss}
N 360 1050 460 1050 {lab=tap4}
C {lab_pin.sym} 460 1050 2 0 {name=l33 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R4
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1130 0 1170 {lab=tap3}
N 0 1150 200 1150 {lab=tap3}
C {sg13g2_pr/cap_cmim.sym} 200 1180 0 0 {name=C3
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1210 1 0 {name=l34 sig_type=std_logic lab=vss}
N 200 1150 260 1150 {lab=tap3}
C {lab_pin.sym} 260 1150 2 0 {name=l35 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R3
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1230 0 1270 {lab=tap2}
N 0 1250 200 1250 {lab=tap2}
C {sg13g2_pr/cap_cmim.sym} 200 1280 0 0 {name=C2
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1310 1 0 {name=l36 sig_type=std_logic lab=vss}
N 200 1250 260 1250 {lab=tap2}
C {lab_pin.sym} 260 1250 2 0 {name=l37 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R2
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1330 0 1370 {lab=tap1}
N 0 1350 200 1350 {lab=tap1}
C {sg13g2_pr/cap_cmim.sym} 200 1380 0 0 {name=C1
model=cap_cmim
w=23.04e-6
l=23.04e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1410 1 0 {name=l38 sig_type=std_logic lab=vss}
N 200 1350 260 1350 {lab=tap1}
C {lab_pin.sym} 260 1350 2 0 {name=l39 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=R1
w=2e-6
l=22.94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1430 0 1470 {lab=vss}
C {lab_pin.sym} 0 1470 1 0 {name=l40 sig_type=std_logic lab=vss}
T {16 kOhm segments, 2 um wide for matching,
240 kOhm and 5 uA at 1.2 V} -520 700 0 0 0.3 0.3 {}
T {0.8 pF tap capacitors, bottom plate to vss,
tau near 300 ns with the segments} 580 700 0 0 0.3 0.3 {}
T {CW: estimated route from tap to cell} 580 800 0 0 0.3 0.3 {}
