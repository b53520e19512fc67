v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=tap}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pdb}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=trimb0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=trimb1}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=trimb2}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=trimb3}
C {opin.sym} -400 -80 0 0 {name=p14 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mcut l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -230 20 -250 {lab=vdd}
C {lab_pin.sym} 20 -250 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 20 -170 20 -150 {lab=top}
C {lab_pin.sym} 20 -150 1 0 {name=l19 sig_type=std_logic lab=top}
N -20 -200 -40 -200 {lab=pd}
C {lab_pin.sym} -40 -200 0 0 {name=l21 sig_type=std_logic lab=pd}
N 20 -200 40 -200 {lab=vdd}
C {lab_pin.sym} 40 -200 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {cut on pd, wide so its drop is under 1 mV} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtop l=2u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=top}
C {lab_pin.sym} 20 -50 3 0 {name=l27 sig_type=std_logic lab=top}
N 20 30 20 50 {lab=mid}
C {lab_pin.sym} 20 50 1 0 {name=l29 sig_type=std_logic lab=mid}
N -20 0 -40 0 {lab=mid}
C {lab_pin.sym} -40 0 0 0 {name=l31 sig_type=std_logic lab=mid}
N 20 0 40 0 {lab=top}
C {lab_pin.sym} 40 0 2 0 {name=l33 sig_type=std_logic lab=top}
T {divider upper half, wider than the lower one to centre code 8} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mbot l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 170 20 150 {lab=mid}
C {lab_pin.sym} 20 150 3 0 {name=l37 sig_type=std_logic lab=mid}
N 20 230 20 250 {lab=vss}
C {lab_pin.sym} 20 250 1 0 {name=l39 sig_type=std_logic lab=vss}
N -20 200 -40 200 {lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l41 sig_type=std_logic lab=vss}
N 20 200 40 200 {lab=mid}
C {lab_pin.sym} 40 200 2 0 {name=l43 sig_type=std_logic lab=mid}
T {divider lower half, well on its source so no body effect} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Msu0 l=0.5u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 720 -250 {lab=top}
C {lab_pin.sym} 720 -250 3 0 {name=l47 sig_type=std_logic lab=top}
N 720 -170 720 -150 {lab=u0}
C {lab_pin.sym} 720 -150 1 0 {name=l49 sig_type=std_logic lab=u0}
N 680 -200 660 -200 {lab=trimb0}
C {lab_pin.sym} 660 -200 0 0 {name=l51 sig_type=std_logic lab=trimb0}
N 720 -200 740 -200 {lab=top}
C {lab_pin.sym} 740 -200 2 0 {name=l53 sig_type=std_logic lab=top}
T {bit 0 up switch, short so its leg node follows vdd within 1 ns} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mdu0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -30 720 -50 {lab=u0}
C {lab_pin.sym} 720 -50 3 0 {name=l57 sig_type=std_logic lab=u0}
N 720 30 720 50 {lab=mid}
C {lab_pin.sym} 720 50 1 0 {name=l59 sig_type=std_logic lab=mid}
N 680 0 660 0 {lab=mid}
C {lab_pin.sym} 660 0 0 0 {name=l61 sig_type=std_logic lab=mid}
N 720 0 740 0 {lab=u0}
C {lab_pin.sym} 740 0 2 0 {name=l63 sig_type=std_logic lab=u0}
T {bit 0 up leg, 1 units, W/L binary} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Mdd0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 170 720 150 {lab=mid}
C {lab_pin.sym} 720 150 3 0 {name=l67 sig_type=std_logic lab=mid}
N 720 230 720 250 {lab=d0}
C {lab_pin.sym} 720 250 1 0 {name=l69 sig_type=std_logic lab=d0}
N 680 200 660 200 {lab=d0}
C {lab_pin.sym} 660 200 0 0 {name=l71 sig_type=std_logic lab=d0}
N 720 200 740 200 {lab=mid}
C {lab_pin.sym} 740 200 2 0 {name=l73 sig_type=std_logic lab=mid}
T {bit 0 down leg, 1 units} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=Msd0 l=1u w=0.19u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 370 720 350 {lab=d0}
C {lab_pin.sym} 720 350 3 0 {name=l77 sig_type=std_logic lab=d0}
N 720 430 720 450 {lab=vss}
C {lab_pin.sym} 720 450 1 0 {name=l79 sig_type=std_logic lab=vss}
N 680 400 660 400 {lab=trimb0}
C {lab_pin.sym} 660 400 0 0 {name=l81 sig_type=std_logic lab=trimb0}
N 720 400 740 400 {lab=vss}
C {lab_pin.sym} 740 400 2 0 {name=l83 sig_type=std_logic lab=vss}
T {bit 0 down switch, short so its leg node follows vss} 760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Msu1 l=0.5u w=0.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -230 1420 -250 {lab=top}
C {lab_pin.sym} 1420 -250 3 0 {name=l87 sig_type=std_logic lab=top}
N 1420 -170 1420 -150 {lab=u1}
C {lab_pin.sym} 1420 -150 1 0 {name=l89 sig_type=std_logic lab=u1}
N 1380 -200 1360 -200 {lab=trimb1}
C {lab_pin.sym} 1360 -200 0 0 {name=l91 sig_type=std_logic lab=trimb1}
N 1420 -200 1440 -200 {lab=top}
C {lab_pin.sym} 1440 -200 2 0 {name=l93 sig_type=std_logic lab=top}
T {bit 1 up switch, short so its leg node follows vdd within 1 ns} 1460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mdu1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -30 1420 -50 {lab=u1}
C {lab_pin.sym} 1420 -50 3 0 {name=l97 sig_type=std_logic lab=u1}
N 1420 30 1420 50 {lab=mid}
C {lab_pin.sym} 1420 50 1 0 {name=l99 sig_type=std_logic lab=mid}
N 1380 0 1360 0 {lab=mid}
C {lab_pin.sym} 1360 0 0 0 {name=l101 sig_type=std_logic lab=mid}
N 1420 0 1440 0 {lab=u1}
C {lab_pin.sym} 1440 0 2 0 {name=l103 sig_type=std_logic lab=u1}
T {bit 1 up leg, 2 units, W/L binary} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mdd1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 170 1420 150 {lab=mid}
C {lab_pin.sym} 1420 150 3 0 {name=l107 sig_type=std_logic lab=mid}
N 1420 230 1420 250 {lab=d1}
C {lab_pin.sym} 1420 250 1 0 {name=l109 sig_type=std_logic lab=d1}
N 1380 200 1360 200 {lab=d1}
C {lab_pin.sym} 1360 200 0 0 {name=l111 sig_type=std_logic lab=d1}
N 1420 200 1440 200 {lab=mid}
C {lab_pin.sym} 1440 200 2 0 {name=l113 sig_type=std_logic lab=mid}
T {bit 1 down leg, 2 units} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Msd1 l=1u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 370 1420 350 {lab=d1}
C {lab_pin.sym} 1420 350 3 0 {name=l117 sig_type=std_logic lab=d1}
N 1420 430 1420 450 {lab=vss}
C {lab_pin.sym} 1420 450 1 0 {name=l119 sig_type=std_logic lab=vss}
N 1380 400 1360 400 {lab=trimb1}
C {lab_pin.sym} 1360 400 0 0 {name=l121 sig_type=std_logic lab=trimb1}
N 1420 400 1440 400 {lab=vss}
C {lab_pin.sym} 1440 400 2 0 {name=l123 sig_type=std_logic lab=vss}
T {bit 1 down switch, short so its leg node follows vss} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=Msu2 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -230 2120 -250 {lab=top}
C {lab_pin.sym} 2120 -250 3 0 {name=l127 sig_type=std_logic lab=top}
N 2120 -170 2120 -150 {lab=u2}
C {lab_pin.sym} 2120 -150 1 0 {name=l129 sig_type=std_logic lab=u2}
N 2080 -200 2060 -200 {lab=trimb2}
C {lab_pin.sym} 2060 -200 0 0 {name=l131 sig_type=std_logic lab=trimb2}
N 2120 -200 2140 -200 {lab=top}
C {lab_pin.sym} 2140 -200 2 0 {name=l133 sig_type=std_logic lab=top}
T {bit 2 up switch, short so its leg node follows vdd within 1 ns} 2160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mdu2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -30 2120 -50 {lab=u2}
C {lab_pin.sym} 2120 -50 3 0 {name=l137 sig_type=std_logic lab=u2}
N 2120 30 2120 50 {lab=mid}
C {lab_pin.sym} 2120 50 1 0 {name=l139 sig_type=std_logic lab=mid}
N 2080 0 2060 0 {lab=mid}
C {lab_pin.sym} 2060 0 0 0 {name=l141 sig_type=std_logic lab=mid}
N 2120 0 2140 0 {lab=u2}
C {lab_pin.sym} 2140 0 2 0 {name=l143 sig_type=std_logic lab=u2}
T {bit 2 up leg, 4 units, W/L binary} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mdd2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 170 2120 150 {lab=mid}
C {lab_pin.sym} 2120 150 3 0 {name=l147 sig_type=std_logic lab=mid}
N 2120 230 2120 250 {lab=d2}
C {lab_pin.sym} 2120 250 1 0 {name=l149 sig_type=std_logic lab=d2}
N 2080 200 2060 200 {lab=d2}
C {lab_pin.sym} 2060 200 0 0 {name=l151 sig_type=std_logic lab=d2}
N 2120 200 2140 200 {lab=mid}
C {lab_pin.sym} 2140 200 2 0 {name=l153 sig_type=std_logic lab=mid}
T {bit 2 down leg, 4 units} 2160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Msd2 l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 370 2120 350 {lab=d2}
C {lab_pin.sym} 2120 350 3 0 {name=l157 sig_type=std_logic lab=d2}
N 2120 430 2120 450 {lab=vss}
C {lab_pin.sym} 2120 450 1 0 {name=l159 sig_type=std_logic lab=vss}
N 2080 400 2060 400 {lab=trimb2}
C {lab_pin.sym} 2060 400 0 0 {name=l161 sig_type=std_logic lab=trimb2}
N 2120 400 2140 400 {lab=vss}
C {lab_pin.sym} 2140 400 2 0 {name=l163 sig_type=std_logic lab=vss}
T {bit 2 down switch, short so its leg node follows vss} 2160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=Msu3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 -230 2820 -250 {lab=top}
C {lab_pin.sym} 2820 -250 3 0 {name=l167 sig_type=std_logic lab=top}
N 2820 -170 2820 -150 {lab=u3}
C {lab_pin.sym} 2820 -150 1 0 {name=l169 sig_type=std_logic lab=u3}
N 2780 -200 2760 -200 {lab=trimb3}
C {lab_pin.sym} 2760 -200 0 0 {name=l171 sig_type=std_logic lab=trimb3}
N 2820 -200 2840 -200 {lab=top}
C {lab_pin.sym} 2840 -200 2 0 {name=l173 sig_type=std_logic lab=top}
T {bit 3 up switch, short so its leg node follows vdd within 1 ns} 2860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mdu3 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 -30 2820 -50 {lab=u3}
C {lab_pin.sym} 2820 -50 3 0 {name=l177 sig_type=std_logic lab=u3}
N 2820 30 2820 50 {lab=mid}
C {lab_pin.sym} 2820 50 1 0 {name=l179 sig_type=std_logic lab=mid}
N 2780 0 2760 0 {lab=mid}
C {lab_pin.sym} 2760 0 0 0 {name=l181 sig_type=std_logic lab=mid}
N 2820 0 2840 0 {lab=u3}
C {lab_pin.sym} 2840 0 2 0 {name=l183 sig_type=std_logic lab=u3}
T {bit 3 up leg, 8 units, W/L binary} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=Mdd3 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 170 2820 150 {lab=mid}
C {lab_pin.sym} 2820 150 3 0 {name=l187 sig_type=std_logic lab=mid}
N 2820 230 2820 250 {lab=d3}
C {lab_pin.sym} 2820 250 1 0 {name=l189 sig_type=std_logic lab=d3}
N 2780 200 2760 200 {lab=d3}
C {lab_pin.sym} 2760 200 0 0 {name=l191 sig_type=std_logic lab=d3}
N 2820 200 2840 200 {lab=mid}
C {lab_pin.sym} 2840 200 2 0 {name=l193 sig_type=std_logic lab=mid}
T {bit 3 down leg, 8 units} 2860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=Msd3 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 370 2820 350 {lab=d3}
C {lab_pin.sym} 2820 350 3 0 {name=l197 sig_type=std_logic lab=d3}
N 2820 430 2820 450 {lab=vss}
C {lab_pin.sym} 2820 450 1 0 {name=l199 sig_type=std_logic lab=vss}
N 2780 400 2760 400 {lab=trimb3}
C {lab_pin.sym} 2760 400 0 0 {name=l201 sig_type=std_logic lab=trimb3}
N 2820 400 2840 400 {lab=vss}
C {lab_pin.sym} 2840 400 2 0 {name=l203 sig_type=std_logic lab=vss}
T {bit 3 down switch, short so its leg node follows vss} 2860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mpm l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 570 20 550 {lab=mid}
C {lab_pin.sym} 20 550 3 0 {name=l207 sig_type=std_logic lab=mid}
N 20 630 20 650 {lab=vss}
C {lab_pin.sym} 20 650 1 0 {name=l209 sig_type=std_logic lab=vss}
N -20 600 -40 600 {lab=pd}
C {lab_pin.sym} -40 600 0 0 {name=l211 sig_type=std_logic lab=pd}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 2 0 {name=l213 sig_type=std_logic lab=vss}
T {parks the VDD/2 node on pd} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mpt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 770 20 750 {lab=tap}
C {lab_pin.sym} 20 750 3 0 {name=l217 sig_type=std_logic lab=tap}
N 20 830 20 850 {lab=vss}
C {lab_pin.sym} 20 850 1 0 {name=l219 sig_type=std_logic lab=vss}
N -20 800 -40 800 {lab=pd}
C {lab_pin.sym} -40 800 0 0 {name=l221 sig_type=std_logic lab=pd}
N 20 800 40 800 {lab=vss}
C {lab_pin.sym} 40 800 2 0 {name=l223 sig_type=std_logic lab=vss}
T {parks the tap on pd} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=Cmu model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 700 670 700 650 {lab=vdd}
C {lab_pin.sym} 700 650 3 0 {name=l227 sig_type=std_logic lab=vdd}
N 700 730 700 750 {lab=mid}
C {lab_pin.sym} 700 750 1 0 {name=l229 sig_type=std_logic lab=mid}
T {VDD/2 node to vdd, 97 fF, matched to Cmd so the node takes half a fast step} 720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=Cmd model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1400 670 1400 650 {lab=mid}
C {lab_pin.sym} 1400 650 3 0 {name=l233 sig_type=std_logic lab=mid}
N 1400 730 1400 750 {lab=vss}
C {lab_pin.sym} 1400 750 1 0 {name=l235 sig_type=std_logic lab=vss}
T {VDD/2 node to vss, 97 fF} 1420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 700 0 0 {name=Cwm model=cparasitic C=3f spiceprefix=X}
N 2100 670 2100 650 {lab=mid}
C {lab_pin.sym} 2100 650 3 0 {name=l239 sig_type=std_logic lab=mid}
N 2100 730 2100 750 {lab=vss}
C {lab_pin.sym} 2100 750 1 0 {name=l241 sig_type=std_logic lab=vss}
T {VDD/2 node wiring, about 60 um} 2120 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mmp l=1.4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1170 20 1150 {lab=vdd}
C {lab_pin.sym} 20 1150 3 0 {name=l245 sig_type=std_logic lab=vdd}
N 20 1230 20 1250 {lab=vc}
C {lab_pin.sym} 20 1250 1 0 {name=l247 sig_type=std_logic lab=vc}
N -20 1200 -40 1200 {lab=mid}
C {lab_pin.sym} -40 1200 0 0 {name=l249 sig_type=std_logic lab=mid}
N 20 1200 40 1200 {lab=vdd}
C {lab_pin.sym} 40 1200 2 0 {name=l251 sig_type=std_logic lab=vdd}
T {master, copy of the slave} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mmn l=7u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1370 20 1350 {lab=vc}
C {lab_pin.sym} 20 1350 3 0 {name=l255 sig_type=std_logic lab=vc}
N 20 1430 20 1450 {lab=vss}
C {lab_pin.sym} 20 1450 1 0 {name=l257 sig_type=std_logic lab=vss}
N -20 1400 -40 1400 {lab=mid}
C {lab_pin.sym} -40 1400 0 0 {name=l259 sig_type=std_logic lab=mid}
N 20 1400 40 1400 {lab=vss}
C {lab_pin.sym} 40 1400 2 0 {name=l261 sig_type=std_logic lab=vss}
T {master, copy of the slave} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=Mmcp l=1.4u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1170 720 1150 {lab=vdd}
C {lab_pin.sym} 720 1150 3 0 {name=l265 sig_type=std_logic lab=vdd}
N 720 1230 720 1250 {lab=vc}
C {lab_pin.sym} 720 1250 1 0 {name=l267 sig_type=std_logic lab=vc}
N 680 1200 660 1200 {lab=vc}
C {lab_pin.sym} 660 1200 0 0 {name=l269 sig_type=std_logic lab=vc}
N 720 1200 740 1200 {lab=vdd}
C {lab_pin.sym} 740 1200 2 0 {name=l271 sig_type=std_logic lab=vdd}
T {self-bias half, sets the correcting voltage} 760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=Mmcn l=7u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1370 720 1350 {lab=vc}
C {lab_pin.sym} 720 1350 3 0 {name=l275 sig_type=std_logic lab=vc}
N 720 1430 720 1450 {lab=mcs}
C {lab_pin.sym} 720 1450 1 0 {name=l277 sig_type=std_logic lab=mcs}
N 680 1400 660 1400 {lab=vc}
C {lab_pin.sym} 660 1400 0 0 {name=l279 sig_type=std_logic lab=vc}
N 720 1400 740 1400 {lab=vss}
C {lab_pin.sym} 740 1400 2 0 {name=l281 sig_type=std_logic lab=vss}
T {self-bias half} 760 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=Mmcc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1570 720 1550 {lab=mcs}
C {lab_pin.sym} 720 1550 3 0 {name=l285 sig_type=std_logic lab=mcs}
N 720 1630 720 1650 {lab=vss}
C {lab_pin.sym} 720 1650 1 0 {name=l287 sig_type=std_logic lab=vss}
N 680 1600 660 1600 {lab=pdb}
C {lab_pin.sym} 660 1600 0 0 {name=l289 sig_type=std_logic lab=pdb}
N 720 1600 740 1600 {lab=vss}
C {lab_pin.sym} 740 1600 2 0 {name=l291 sig_type=std_logic lab=vss}
T {breaks the master current on pd} 760 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=Cvu model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
N 1400 1170 1400 1150 {lab=vdd}
C {lab_pin.sym} 1400 1150 3 0 {name=l295 sig_type=std_logic lab=vdd}
N 1400 1230 1400 1250 {lab=vc}
C {lab_pin.sym} 1400 1250 1 0 {name=l297 sig_type=std_logic lab=vc}
T {master output to vdd, 19 fF, matched to Cvd} 1420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=Cvd model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
N 1400 1370 1400 1350 {lab=vc}
C {lab_pin.sym} 1400 1350 3 0 {name=l301 sig_type=std_logic lab=vc}
N 1400 1430 1400 1450 {lab=vss}
C {lab_pin.sym} 1400 1450 1 0 {name=l303 sig_type=std_logic lab=vss}
T {master output to vss, 19 fF} 1420 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=Cwv model=cparasitic C=2f spiceprefix=X}
N 2100 1270 2100 1250 {lab=vc}
C {lab_pin.sym} 2100 1250 3 0 {name=l307 sig_type=std_logic lab=vc}
N 2100 1330 2100 1350 {lab=vss}
C {lab_pin.sym} 2100 1350 1 0 {name=l309 sig_type=std_logic lab=vss}
T {master output wiring, about 40 um} 2120 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Msp l=1.4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1970 20 1950 {lab=vdd}
C {lab_pin.sym} 20 1950 3 0 {name=l313 sig_type=std_logic lab=vdd}
N 20 2030 20 2050 {lab=so}
C {lab_pin.sym} 20 2050 1 0 {name=l315 sig_type=std_logic lab=so}
N -20 2000 -40 2000 {lab=tap}
C {lab_pin.sym} -40 2000 0 0 {name=l317 sig_type=std_logic lab=tap}
N 20 2000 40 2000 {lab=vdd}
C {lab_pin.sym} 40 2000 2 0 {name=l319 sig_type=std_logic lab=vdd}
T {slave, 1 um2 of gate keeps the kick under 0.02} 60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Msn l=7u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2170 20 2150 {lab=so}
C {lab_pin.sym} 20 2150 3 0 {name=l323 sig_type=std_logic lab=so}
N 20 2230 20 2250 {lab=vss}
C {lab_pin.sym} 20 2250 1 0 {name=l325 sig_type=std_logic lab=vss}
N -20 2200 -40 2200 {lab=tap}
C {lab_pin.sym} -40 2200 0 0 {name=l327 sig_type=std_logic lab=tap}
N 20 2200 40 2200 {lab=vss}
C {lab_pin.sym} 40 2200 2 0 {name=l329 sig_type=std_logic lab=vss}
T {slave, matching area here, W/L for 1.5 uA at tt} 60 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2000 0 0 {name=Mscp l=1.4u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1970 720 1950 {lab=vdd}
C {lab_pin.sym} 720 1950 3 0 {name=l333 sig_type=std_logic lab=vdd}
N 720 2030 720 2050 {lab=so}
C {lab_pin.sym} 720 2050 1 0 {name=l335 sig_type=std_logic lab=so}
N 680 2000 660 2000 {lab=vc}
C {lab_pin.sym} 660 2000 0 0 {name=l337 sig_type=std_logic lab=vc}
N 720 2000 740 2000 {lab=vdd}
C {lab_pin.sym} 740 2000 2 0 {name=l339 sig_type=std_logic lab=vdd}
T {correction, copy of the master self-bias} 760 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=Mscn l=7u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 2170 720 2150 {lab=so}
C {lab_pin.sym} 720 2150 3 0 {name=l343 sig_type=std_logic lab=so}
N 720 2230 720 2250 {lab=scs}
C {lab_pin.sym} 720 2250 1 0 {name=l345 sig_type=std_logic lab=scs}
N 680 2200 660 2200 {lab=vc}
C {lab_pin.sym} 660 2200 0 0 {name=l347 sig_type=std_logic lab=vc}
N 720 2200 740 2200 {lab=vss}
C {lab_pin.sym} 740 2200 2 0 {name=l349 sig_type=std_logic lab=vss}
T {correction, copy of the master self-bias} 760 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mscc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 2370 720 2350 {lab=scs}
C {lab_pin.sym} 720 2350 3 0 {name=l353 sig_type=std_logic lab=scs}
N 720 2430 720 2450 {lab=vss}
C {lab_pin.sym} 720 2450 1 0 {name=l355 sig_type=std_logic lab=vss}
N 680 2400 660 2400 {lab=pdb}
C {lab_pin.sym} 660 2400 0 0 {name=l357 sig_type=std_logic lab=pdb}
N 720 2400 740 2400 {lab=vss}
C {lab_pin.sym} 740 2400 2 0 {name=l359 sig_type=std_logic lab=vss}
T {copy of the master break} 760 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2000 0 0 {name=Cwt model=cparasitic C=2f spiceprefix=X}
N 1400 1970 1400 1950 {lab=tap}
C {lab_pin.sym} 1400 1950 3 0 {name=l363 sig_type=std_logic lab=tap}
N 1400 2030 1400 2050 {lab=vss}
C {lab_pin.sym} 1400 2050 1 0 {name=l365 sig_type=std_logic lab=vss}
T {tap input wiring, about 40 um} 1420 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2200 0 0 {name=Cws model=cparasitic C=1f spiceprefix=X}
N 1400 2170 1400 2150 {lab=so}
C {lab_pin.sym} 1400 2150 3 0 {name=l369 sig_type=std_logic lab=so}
N 1400 2230 1400 2250 {lab=vss}
C {lab_pin.sym} 1400 2250 1 0 {name=l371 sig_type=std_logic lab=vss}
T {slave output wiring, about 20 um} 1420 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=Mb1p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2770 20 2750 {lab=vdd}
C {lab_pin.sym} 20 2750 3 0 {name=l375 sig_type=std_logic lab=vdd}
N 20 2830 20 2850 {lab=b1}
C {lab_pin.sym} 20 2850 1 0 {name=l377 sig_type=std_logic lab=b1}
N -20 2800 -40 2800 {lab=so}
C {lab_pin.sym} -40 2800 0 0 {name=l379 sig_type=std_logic lab=so}
N 20 2800 40 2800 {lab=vdd}
C {lab_pin.sym} 40 2800 2 0 {name=l381 sig_type=std_logic lab=vdd}
T {long, limits crowbar while so sits off the rail} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mb1n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2970 20 2950 {lab=b1}
C {lab_pin.sym} 20 2950 3 0 {name=l385 sig_type=std_logic lab=b1}
N 20 3030 20 3050 {lab=vss}
C {lab_pin.sym} 20 3050 1 0 {name=l387 sig_type=std_logic lab=vss}
N -20 3000 -40 3000 {lab=so}
C {lab_pin.sym} -40 3000 0 0 {name=l389 sig_type=std_logic lab=so}
N 20 3000 40 3000 {lab=vss}
C {lab_pin.sym} 40 3000 2 0 {name=l391 sig_type=std_logic lab=vss}
T {long, limits crowbar while so sits off the rail} 60 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2800 0 0 {name=Mb2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 2770 720 2750 {lab=vdd}
C {lab_pin.sym} 720 2750 3 0 {name=l395 sig_type=std_logic lab=vdd}
N 720 2830 720 2850 {lab=qb}
C {lab_pin.sym} 720 2850 1 0 {name=l397 sig_type=std_logic lab=qb}
N 680 2800 660 2800 {lab=b1}
C {lab_pin.sym} 660 2800 0 0 {name=l399 sig_type=std_logic lab=b1}
N 720 2800 740 2800 {lab=vdd}
C {lab_pin.sym} 740 2800 2 0 {name=l401 sig_type=std_logic lab=vdd}
T {drives the output load} 760 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=Mb2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 2970 720 2950 {lab=qb}
C {lab_pin.sym} 720 2950 3 0 {name=l405 sig_type=std_logic lab=qb}
N 720 3030 720 3050 {lab=vss}
C {lab_pin.sym} 720 3050 1 0 {name=l407 sig_type=std_logic lab=vss}
N 680 3000 660 3000 {lab=b1}
C {lab_pin.sym} 660 3000 0 0 {name=l409 sig_type=std_logic lab=b1}
N 720 3000 740 3000 {lab=vss}
C {lab_pin.sym} 740 3000 2 0 {name=l411 sig_type=std_logic lab=vss}
T {drives the output load} 760 2990 0 0 0.2 0.2 {}
