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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mcut l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=cutm}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=cutm}
N -20 0 -40 0 {lab=pd}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {cut on pd, stacked with Mcut2 for pd leakage} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=Ru0 w=0.70e-6 l=5.32e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 700 -30 700 -50 {lab=top}
C {lab_pin.sym} 700 -50 3 0 {name=l5 sig_type=std_logic lab=top}
N 700 30 700 50 {lab=ua}
C {lab_pin.sym} 700 50 1 0 {name=l6 sig_type=std_logic lab=ua}
T {bit 0 up segment, 1 of the unit, n-well on vdd} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Msu0 l=0.13u w=7.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -30 1420 -50 {lab=top}
C {lab_pin.sym} 1420 -50 3 0 {name=l7 sig_type=std_logic lab=top}
N 1420 30 1420 50 {lab=ua}
C {lab_pin.sym} 1420 50 1 0 {name=l8 sig_type=std_logic lab=ua}
N 1380 0 1360 0 {lab=trimb0}
C {lab_pin.sym} 1360 0 0 0 {name=l9 sig_type=std_logic lab=trimb0}
N 1420 0 1440 0 {lab=vdd}
C {lab_pin.sym} 1440 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {shorts it for bit 0 high} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=Ru1 w=0.70e-6 l=10.76e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 2100 -30 2100 -50 {lab=ua}
C {lab_pin.sym} 2100 -50 3 0 {name=l11 sig_type=std_logic lab=ua}
N 2100 30 2100 50 {lab=ub}
C {lab_pin.sym} 2100 50 1 0 {name=l12 sig_type=std_logic lab=ub}
T {bit 1 up segment, 2 of the unit, n-well on vdd} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Msu1 l=0.13u w=3.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 -30 2820 -50 {lab=ua}
C {lab_pin.sym} 2820 -50 3 0 {name=l13 sig_type=std_logic lab=ua}
N 2820 30 2820 50 {lab=ub}
C {lab_pin.sym} 2820 50 1 0 {name=l14 sig_type=std_logic lab=ub}
N 2780 0 2760 0 {lab=trimb1}
C {lab_pin.sym} 2760 0 0 0 {name=l15 sig_type=std_logic lab=trimb1}
N 2820 0 2840 0 {lab=vdd}
C {lab_pin.sym} 2840 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {shorts it for bit 1 high} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3500 0 0 0 {name=Ru2 w=0.70e-6 l=21.63e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 3500 -30 3500 -50 {lab=ub}
C {lab_pin.sym} 3500 -50 3 0 {name=l17 sig_type=std_logic lab=ub}
N 3500 30 3500 50 {lab=uc}
C {lab_pin.sym} 3500 50 1 0 {name=l18 sig_type=std_logic lab=uc}
T {bit 2 up segment, 4 of the unit, n-well on vdd} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Msu2 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 170 20 150 {lab=ub}
C {lab_pin.sym} 20 150 3 0 {name=l19 sig_type=std_logic lab=ub}
N 20 230 20 250 {lab=uc}
C {lab_pin.sym} 20 250 1 0 {name=l20 sig_type=std_logic lab=uc}
N -20 200 -40 200 {lab=trimb2}
C {lab_pin.sym} -40 200 0 0 {name=l21 sig_type=std_logic lab=trimb2}
N 20 200 40 200 {lab=vdd}
C {lab_pin.sym} 40 200 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {shorts it for bit 2 high} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 200 0 0 {name=Ru3 w=0.70e-6 l=43.37e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 700 170 700 150 {lab=uc}
C {lab_pin.sym} 700 150 3 0 {name=l23 sig_type=std_logic lab=uc}
N 700 230 700 250 {lab=ud}
C {lab_pin.sym} 700 250 1 0 {name=l24 sig_type=std_logic lab=ud}
T {bit 3 up segment, 8 of the unit, n-well on vdd} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Msu3 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 170 1420 150 {lab=uc}
C {lab_pin.sym} 1420 150 3 0 {name=l25 sig_type=std_logic lab=uc}
N 1420 230 1420 250 {lab=ud}
C {lab_pin.sym} 1420 250 1 0 {name=l26 sig_type=std_logic lab=ud}
N 1380 200 1360 200 {lab=trimb3}
C {lab_pin.sym} 1360 200 0 0 {name=l27 sig_type=std_logic lab=trimb3}
N 1420 200 1440 200 {lab=vdd}
C {lab_pin.sym} 1440 200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {shorts it for bit 3 high} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 200 0 0 {name=Rc w=0.70e-6 l=5.32e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 2100 170 2100 150 {lab=ud}
C {lab_pin.sym} 2100 150 3 0 {name=l29 sig_type=std_logic lab=ud}
N 2100 230 2100 250 {lab=ue}
C {lab_pin.sym} 2100 250 1 0 {name=l30 sig_type=std_logic lab=ue}
T {one unit, centres code 8 on VDD/2, n-well on vdd} 2160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 200 0 0 {name=Rt1 w=0.70e-6 l=61.81e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 2800 170 2800 150 {lab=ue}
C {lab_pin.sym} 2800 150 3 0 {name=l31 sig_type=std_logic lab=ue}
N 2800 230 2800 250 {lab=upper1}
C {lab_pin.sym} 2800 250 1 0 {name=l32 sig_type=std_logic lab=upper1}
T {upper half bar, n-well on vdd} 2860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3500 200 0 0 {name=Rt2 w=0.70e-6 l=61.81e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 3500 170 3500 150 {lab=upper1}
C {lab_pin.sym} 3500 150 3 0 {name=l33 sig_type=std_logic lab=upper1}
N 3500 230 3500 250 {lab=upper2}
C {lab_pin.sym} 3500 250 1 0 {name=l34 sig_type=std_logic lab=upper2}
T {upper half bar, n-well on vdd} 3560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=Rt3 w=0.70e-6 l=61.81e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 0 370 0 350 {lab=upper2}
C {lab_pin.sym} 0 350 3 0 {name=l35 sig_type=std_logic lab=upper2}
N 0 430 0 450 {lab=upper3}
C {lab_pin.sym} 0 450 1 0 {name=l36 sig_type=std_logic lab=upper3}
T {upper half bar, n-well on vdd} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=Rt4 w=0.70e-6 l=61.81e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
N 700 370 700 350 {lab=upper3}
C {lab_pin.sym} 700 350 3 0 {name=l37 sig_type=std_logic lab=upper3}
N 700 430 700 450 {lab=mid}
C {lab_pin.sym} 700 450 1 0 {name=l38 sig_type=std_logic lab=mid}
T {upper half bar, n-well on vdd} 760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=Rb1 w=0.70e-6 l=61.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 370 1400 350 {lab=mid}
C {lab_pin.sym} 1400 350 3 0 {name=l39 sig_type=std_logic lab=mid}
N 1400 430 1400 450 {lab=lower1}
C {lab_pin.sym} 1400 450 1 0 {name=l40 sig_type=std_logic lab=lower1}
T {lower half bar} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 400 0 0 {name=Rb2 w=0.70e-6 l=61.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2100 370 2100 350 {lab=lower1}
C {lab_pin.sym} 2100 350 3 0 {name=l41 sig_type=std_logic lab=lower1}
N 2100 430 2100 450 {lab=lower2}
C {lab_pin.sym} 2100 450 1 0 {name=l42 sig_type=std_logic lab=lower2}
T {lower half bar} 2160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 400 0 0 {name=Rb3 w=0.70e-6 l=61.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2800 370 2800 350 {lab=lower2}
C {lab_pin.sym} 2800 350 3 0 {name=l43 sig_type=std_logic lab=lower2}
N 2800 430 2800 450 {lab=lower3}
C {lab_pin.sym} 2800 450 1 0 {name=l44 sig_type=std_logic lab=lower3}
T {lower half bar} 2860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3500 400 0 0 {name=Rb4 w=0.70e-6 l=61.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 3500 370 3500 350 {lab=lower3}
C {lab_pin.sym} 3500 350 3 0 {name=l45 sig_type=std_logic lab=lower3}
N 3500 430 3500 450 {lab=da}
C {lab_pin.sym} 3500 450 1 0 {name=l46 sig_type=std_logic lab=da}
T {lower half bar} 3560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=Rd3 w=0.70e-6 l=43.37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 570 0 550 {lab=da}
C {lab_pin.sym} 0 550 3 0 {name=l47 sig_type=std_logic lab=da}
N 0 630 0 650 {lab=db}
C {lab_pin.sym} 0 650 1 0 {name=l48 sig_type=std_logic lab=db}
T {bit 3 down segment, 8 of the unit} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Msd3 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 570 720 550 {lab=da}
C {lab_pin.sym} 720 550 3 0 {name=l49 sig_type=std_logic lab=da}
N 720 630 720 650 {lab=db}
C {lab_pin.sym} 720 650 1 0 {name=l50 sig_type=std_logic lab=db}
N 680 600 660 600 {lab=trimb3}
C {lab_pin.sym} 660 600 0 0 {name=l51 sig_type=std_logic lab=trimb3}
N 720 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 2 0 {name=l52 sig_type=std_logic lab=vss}
T {shorts it for bit 3 low} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 600 0 0 {name=Rd2 w=0.70e-6 l=21.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 570 1400 550 {lab=db}
C {lab_pin.sym} 1400 550 3 0 {name=l53 sig_type=std_logic lab=db}
N 1400 630 1400 650 {lab=dc}
C {lab_pin.sym} 1400 650 1 0 {name=l54 sig_type=std_logic lab=dc}
T {bit 2 down segment, 4 of the unit} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Msd2 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 570 2120 550 {lab=db}
C {lab_pin.sym} 2120 550 3 0 {name=l55 sig_type=std_logic lab=db}
N 2120 630 2120 650 {lab=dc}
C {lab_pin.sym} 2120 650 1 0 {name=l56 sig_type=std_logic lab=dc}
N 2080 600 2060 600 {lab=trimb2}
C {lab_pin.sym} 2060 600 0 0 {name=l57 sig_type=std_logic lab=trimb2}
N 2120 600 2140 600 {lab=vss}
C {lab_pin.sym} 2140 600 2 0 {name=l58 sig_type=std_logic lab=vss}
T {shorts it for bit 2 low} 2160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 600 0 0 {name=Rd1 w=0.70e-6 l=10.76e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2800 570 2800 550 {lab=dc}
C {lab_pin.sym} 2800 550 3 0 {name=l59 sig_type=std_logic lab=dc}
N 2800 630 2800 650 {lab=dd}
C {lab_pin.sym} 2800 650 1 0 {name=l60 sig_type=std_logic lab=dd}
T {bit 1 down segment, 2 of the unit} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=Msd1 l=0.13u w=1.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 570 3520 550 {lab=dc}
C {lab_pin.sym} 3520 550 3 0 {name=l61 sig_type=std_logic lab=dc}
N 3520 630 3520 650 {lab=dd}
C {lab_pin.sym} 3520 650 1 0 {name=l62 sig_type=std_logic lab=dd}
N 3480 600 3460 600 {lab=trimb1}
C {lab_pin.sym} 3460 600 0 0 {name=l63 sig_type=std_logic lab=trimb1}
N 3520 600 3540 600 {lab=vss}
C {lab_pin.sym} 3540 600 2 0 {name=l64 sig_type=std_logic lab=vss}
T {shorts it for bit 1 low} 3560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=Rd0 w=0.70e-6 l=5.32e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 770 0 750 {lab=dd}
C {lab_pin.sym} 0 750 3 0 {name=l65 sig_type=std_logic lab=dd}
N 0 830 0 850 {lab=vss}
C {lab_pin.sym} 0 850 1 0 {name=l66 sig_type=std_logic lab=vss}
T {bit 0 down segment, 1 of the unit} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=Msd0 l=0.13u w=2.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 770 720 750 {lab=dd}
C {lab_pin.sym} 720 750 3 0 {name=l67 sig_type=std_logic lab=dd}
N 720 830 720 850 {lab=vss}
C {lab_pin.sym} 720 850 1 0 {name=l68 sig_type=std_logic lab=vss}
N 680 800 660 800 {lab=trimb0}
C {lab_pin.sym} 660 800 0 0 {name=l69 sig_type=std_logic lab=trimb0}
N 720 800 740 800 {lab=vss}
C {lab_pin.sym} 740 800 2 0 {name=l70 sig_type=std_logic lab=vss}
T {shorts it for bit 0 low} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=Mpm l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 770 1420 750 {lab=mid}
C {lab_pin.sym} 1420 750 3 0 {name=l71 sig_type=std_logic lab=mid}
N 1420 830 1420 850 {lab=vss}
C {lab_pin.sym} 1420 850 1 0 {name=l72 sig_type=std_logic lab=vss}
N 1380 800 1360 800 {lab=pd}
C {lab_pin.sym} 1360 800 0 0 {name=l73 sig_type=std_logic lab=pd}
N 1420 800 1440 800 {lab=vss}
C {lab_pin.sym} 1440 800 2 0 {name=l74 sig_type=std_logic lab=vss}
T {parks the VDD/2 node on pd} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Mpt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 770 2120 750 {lab=tap}
C {lab_pin.sym} 2120 750 3 0 {name=l75 sig_type=std_logic lab=tap}
N 2120 830 2120 850 {lab=vss}
C {lab_pin.sym} 2120 850 1 0 {name=l76 sig_type=std_logic lab=vss}
N 2080 800 2060 800 {lab=pd}
C {lab_pin.sym} 2060 800 0 0 {name=l77 sig_type=std_logic lab=pd}
N 2120 800 2140 800 {lab=vss}
C {lab_pin.sym} 2140 800 2 0 {name=l78 sig_type=std_logic lab=vss}
T {parks the tap on pd} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=Cmu model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
N 2800 770 2800 750 {lab=mid}
C {lab_pin.sym} 2800 750 3 0 {name=l79 sig_type=std_logic lab=mid}
N 2800 830 2800 850 {lab=vdd}
C {lab_pin.sym} 2800 850 1 0 {name=l80 sig_type=std_logic lab=vdd}
T {VDD/2 node to vdd, top plate on the node, matched to Cmd, sized for 85 ns settling at slow} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 800 0 0 {name=Cmd model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
N 3500 770 3500 750 {lab=mid}
C {lab_pin.sym} 3500 750 3 0 {name=l81 sig_type=std_logic lab=mid}
N 3500 830 3500 850 {lab=vss}
C {lab_pin.sym} 3500 850 1 0 {name=l82 sig_type=std_logic lab=vss}
T {VDD/2 node to vss} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mbal l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 970 20 950 {lab=vdd}
C {lab_pin.sym} 20 950 3 0 {name=l83 sig_type=std_logic lab=vdd}
N 20 1030 20 1050 {lab=vdd}
C {lab_pin.sym} 20 1050 1 0 {name=l84 sig_type=std_logic lab=vdd}
N -20 1000 -40 1000 {lab=mid}
C {lab_pin.sym} -40 1000 0 0 {name=l85 sig_type=std_logic lab=mid}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {gate load to vdd, balances the master NMOS gate} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1000 0 0 {name=Cwm model=cparasitic C=6f spiceprefix=X}
N 700 970 700 950 {lab=mid}
C {lab_pin.sym} 700 950 3 0 {name=l87 sig_type=std_logic lab=mid}
N 700 1030 700 1050 {lab=vss}
C {lab_pin.sym} 700 1050 1 0 {name=l88 sig_type=std_logic lab=vss}
T {VDD/2 node wiring to vss, 5.9 fF extracted} 760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=Mmp l=1.4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 970 1420 950 {lab=vdd}
C {lab_pin.sym} 1420 950 3 0 {name=l89 sig_type=std_logic lab=vdd}
N 1420 1030 1420 1050 {lab=vc}
C {lab_pin.sym} 1420 1050 1 0 {name=l90 sig_type=std_logic lab=vc}
N 1380 1000 1360 1000 {lab=mid}
C {lab_pin.sym} 1360 1000 0 0 {name=l91 sig_type=std_logic lab=mid}
N 1420 1000 1440 1000 {lab=vdd}
C {lab_pin.sym} 1440 1000 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {master, copy of the slave} 1460 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=Mmn l=7u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 970 2120 950 {lab=vc}
C {lab_pin.sym} 2120 950 3 0 {name=l93 sig_type=std_logic lab=vc}
N 2120 1030 2120 1050 {lab=mcs}
C {lab_pin.sym} 2120 1050 1 0 {name=l94 sig_type=std_logic lab=mcs}
N 2080 1000 2060 1000 {lab=mid}
C {lab_pin.sym} 2060 1000 0 0 {name=l95 sig_type=std_logic lab=mid}
N 2120 1000 2140 1000 {lab=vss}
C {lab_pin.sym} 2140 1000 2 0 {name=l96 sig_type=std_logic lab=vss}
T {master, copy of the slave} 2160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=Mmcp l=1.4u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 970 2820 950 {lab=vdd}
C {lab_pin.sym} 2820 950 3 0 {name=l97 sig_type=std_logic lab=vdd}
N 2820 1030 2820 1050 {lab=vc}
C {lab_pin.sym} 2820 1050 1 0 {name=l98 sig_type=std_logic lab=vc}
N 2780 1000 2760 1000 {lab=vc}
C {lab_pin.sym} 2760 1000 0 0 {name=l99 sig_type=std_logic lab=vc}
N 2820 1000 2840 1000 {lab=vdd}
C {lab_pin.sym} 2840 1000 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {self-bias half, sets the correcting voltage} 2860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=Mmcn l=7u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 970 3520 950 {lab=vc}
C {lab_pin.sym} 3520 950 3 0 {name=l101 sig_type=std_logic lab=vc}
N 3520 1030 3520 1050 {lab=mcs}
C {lab_pin.sym} 3520 1050 1 0 {name=l102 sig_type=std_logic lab=mcs}
N 3480 1000 3460 1000 {lab=vc}
C {lab_pin.sym} 3460 1000 0 0 {name=l103 sig_type=std_logic lab=vc}
N 3520 1000 3540 1000 {lab=vss}
C {lab_pin.sym} 3540 1000 2 0 {name=l104 sig_type=std_logic lab=vss}
T {self-bias half} 3560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mmcc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 20 1150 {lab=mcs}
C {lab_pin.sym} 20 1150 3 0 {name=l105 sig_type=std_logic lab=mcs}
N 20 1230 20 1250 {lab=mcs2}
C {lab_pin.sym} 20 1250 1 0 {name=l106 sig_type=std_logic lab=mcs2}
N -20 1200 -40 1200 {lab=pdb}
C {lab_pin.sym} -40 1200 0 0 {name=l107 sig_type=std_logic lab=pdb}
N 20 1200 40 1200 {lab=vss}
C {lab_pin.sym} 40 1200 2 0 {name=l108 sig_type=std_logic lab=vss}
T {breaks both master branches on pd, stacked with Mmcc2 for leakage} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1200 0 0 {name=Cvu model=cap_cmim w=2.5e-6 l=2.5e-6 m=3 spiceprefix=X}
N 700 1170 700 1150 {lab=vc}
C {lab_pin.sym} 700 1150 3 0 {name=l109 sig_type=std_logic lab=vc}
N 700 1230 700 1250 {lab=vdd}
C {lab_pin.sym} 700 1250 1 0 {name=l110 sig_type=std_logic lab=vdd}
T {master output to vdd, three units of Cvd, top plate on the node} 760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=Cvd model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 1400 1170 1400 1150 {lab=vc}
C {lab_pin.sym} 1400 1150 3 0 {name=l111 sig_type=std_logic lab=vc}
N 1400 1230 1400 1250 {lab=vss}
C {lab_pin.sym} 1400 1250 1 0 {name=l112 sig_type=std_logic lab=vss}
T {master output to vss, one unit. The 3:1 split lets vc follow a fast step by nearly its DC slope of 0.7, so the threshold takes about half the step at once} 1460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=Cwv model=cparasitic C=4f spiceprefix=X}
N 2100 1170 2100 1150 {lab=vc}
C {lab_pin.sym} 2100 1150 3 0 {name=l113 sig_type=std_logic lab=vc}
N 2100 1230 2100 1250 {lab=vss}
C {lab_pin.sym} 2100 1250 1 0 {name=l114 sig_type=std_logic lab=vss}
T {master output wiring to vss, 3.8 fF extracted} 2160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=Msp l=1.4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 1170 2820 1150 {lab=vdd}
C {lab_pin.sym} 2820 1150 3 0 {name=l115 sig_type=std_logic lab=vdd}
N 2820 1230 2820 1250 {lab=so}
C {lab_pin.sym} 2820 1250 1 0 {name=l116 sig_type=std_logic lab=so}
N 2780 1200 2760 1200 {lab=tap}
C {lab_pin.sym} 2760 1200 0 0 {name=l117 sig_type=std_logic lab=tap}
N 2820 1200 2840 1200 {lab=vdd}
C {lab_pin.sym} 2840 1200 2 0 {name=l118 sig_type=std_logic lab=vdd}
T {slave, 1 um2 of gate keeps the kick under 0.02} 2860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=Msn l=7u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 1170 3520 1150 {lab=so}
C {lab_pin.sym} 3520 1150 3 0 {name=l119 sig_type=std_logic lab=so}
N 3520 1230 3520 1250 {lab=scs}
C {lab_pin.sym} 3520 1250 1 0 {name=l120 sig_type=std_logic lab=scs}
N 3480 1200 3460 1200 {lab=tap}
C {lab_pin.sym} 3460 1200 0 0 {name=l121 sig_type=std_logic lab=tap}
N 3520 1200 3540 1200 {lab=vss}
C {lab_pin.sym} 3540 1200 2 0 {name=l122 sig_type=std_logic lab=vss}
T {slave, matching area here} 3560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mscp l=1.4u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1370 20 1350 {lab=vdd}
C {lab_pin.sym} 20 1350 3 0 {name=l123 sig_type=std_logic lab=vdd}
N 20 1430 20 1450 {lab=so}
C {lab_pin.sym} 20 1450 1 0 {name=l124 sig_type=std_logic lab=so}
N -20 1400 -40 1400 {lab=vc}
C {lab_pin.sym} -40 1400 0 0 {name=l125 sig_type=std_logic lab=vc}
N 20 1400 40 1400 {lab=vdd}
C {lab_pin.sym} 40 1400 2 0 {name=l126 sig_type=std_logic lab=vdd}
T {correction, copy of the master self-bias} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=Mscn l=7u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1370 720 1350 {lab=so}
C {lab_pin.sym} 720 1350 3 0 {name=l127 sig_type=std_logic lab=so}
N 720 1430 720 1450 {lab=scs}
C {lab_pin.sym} 720 1450 1 0 {name=l128 sig_type=std_logic lab=scs}
N 680 1400 660 1400 {lab=vc}
C {lab_pin.sym} 660 1400 0 0 {name=l129 sig_type=std_logic lab=vc}
N 720 1400 740 1400 {lab=vss}
C {lab_pin.sym} 740 1400 2 0 {name=l130 sig_type=std_logic lab=vss}
T {correction, copy of the master self-bias} 760 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mscc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1370 1420 1350 {lab=scs}
C {lab_pin.sym} 1420 1350 3 0 {name=l131 sig_type=std_logic lab=scs}
N 1420 1430 1420 1450 {lab=scs2}
C {lab_pin.sym} 1420 1450 1 0 {name=l132 sig_type=std_logic lab=scs2}
N 1380 1400 1360 1400 {lab=pdb}
C {lab_pin.sym} 1360 1400 0 0 {name=l133 sig_type=std_logic lab=pdb}
N 1420 1400 1440 1400 {lab=vss}
C {lab_pin.sym} 1440 1400 2 0 {name=l134 sig_type=std_logic lab=vss}
T {copy of the master break, stacked with Mscc2} 1460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=Cwt model=cparasitic C=2f spiceprefix=X}
N 2100 1370 2100 1350 {lab=tap}
C {lab_pin.sym} 2100 1350 3 0 {name=l135 sig_type=std_logic lab=tap}
N 2100 1430 2100 1450 {lab=vss}
C {lab_pin.sym} 2100 1450 1 0 {name=l136 sig_type=std_logic lab=vss}
T {tap input wiring, about 40 um} 2160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1400 0 0 {name=Cws model=cparasitic C=1f spiceprefix=X}
N 2800 1370 2800 1350 {lab=so}
C {lab_pin.sym} 2800 1350 3 0 {name=l137 sig_type=std_logic lab=so}
N 2800 1430 2800 1450 {lab=vss}
C {lab_pin.sym} 2800 1450 1 0 {name=l138 sig_type=std_logic lab=vss}
T {slave output wiring, about 20 um} 2860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1400 0 0 {name=Mb1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 1370 3520 1350 {lab=vdd}
C {lab_pin.sym} 3520 1350 3 0 {name=l139 sig_type=std_logic lab=vdd}
N 3520 1430 3520 1450 {lab=b1}
C {lab_pin.sym} 3520 1450 1 0 {name=l140 sig_type=std_logic lab=b1}
N 3480 1400 3460 1400 {lab=so}
C {lab_pin.sym} 3460 1400 0 0 {name=l141 sig_type=std_logic lab=so}
N 3520 1400 3540 1400 {lab=vdd}
C {lab_pin.sym} 3540 1400 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {short, so it loads the slave output little} 3560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mb1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1570 20 1550 {lab=b1}
C {lab_pin.sym} 20 1550 3 0 {name=l143 sig_type=std_logic lab=b1}
N 20 1630 20 1650 {lab=vss}
C {lab_pin.sym} 20 1650 1 0 {name=l144 sig_type=std_logic lab=vss}
N -20 1600 -40 1600 {lab=so}
C {lab_pin.sym} -40 1600 0 0 {name=l145 sig_type=std_logic lab=so}
N 20 1600 40 1600 {lab=vss}
C {lab_pin.sym} 40 1600 2 0 {name=l146 sig_type=std_logic lab=vss}
T {short, so it loads the slave output little} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=Mb2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1570 720 1550 {lab=vdd}
C {lab_pin.sym} 720 1550 3 0 {name=l147 sig_type=std_logic lab=vdd}
N 720 1630 720 1650 {lab=qb}
C {lab_pin.sym} 720 1650 1 0 {name=l148 sig_type=std_logic lab=qb}
N 680 1600 660 1600 {lab=b1}
C {lab_pin.sym} 660 1600 0 0 {name=l149 sig_type=std_logic lab=b1}
N 720 1600 740 1600 {lab=vdd}
C {lab_pin.sym} 740 1600 2 0 {name=l150 sig_type=std_logic lab=vdd}
T {drives the output load} 760 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=Mb2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1570 1420 1550 {lab=qb}
C {lab_pin.sym} 1420 1550 3 0 {name=l151 sig_type=std_logic lab=qb}
N 1420 1630 1420 1650 {lab=vss}
C {lab_pin.sym} 1420 1650 1 0 {name=l152 sig_type=std_logic lab=vss}
N 1380 1600 1360 1600 {lab=b1}
C {lab_pin.sym} 1360 1600 0 0 {name=l153 sig_type=std_logic lab=b1}
N 1420 1600 1440 1600 {lab=vss}
C {lab_pin.sym} 1440 1600 2 0 {name=l154 sig_type=std_logic lab=vss}
T {drives the output load} 1460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mcut2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1770 20 1750 {lab=cutm}
C {lab_pin.sym} 20 1750 3 0 {name=l200 sig_type=std_logic lab=cutm}
N 20 1830 20 1850 {lab=top}
C {lab_pin.sym} 20 1850 1 0 {name=l201 sig_type=std_logic lab=top}
N -20 1800 -40 1800 {lab=pd}
C {lab_pin.sym} -40 1800 0 0 {name=l202 sig_type=std_logic lab=pd}
N 20 1800 40 1800 {lab=vdd}
C {lab_pin.sym} 40 1800 2 0 {name=l203 sig_type=std_logic lab=vdd}
T {second half of the cut stack} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=Mmcc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1770 720 1750 {lab=mcs2}
C {lab_pin.sym} 720 1750 3 0 {name=l204 sig_type=std_logic lab=mcs2}
N 720 1830 720 1850 {lab=vss}
C {lab_pin.sym} 720 1850 1 0 {name=l205 sig_type=std_logic lab=vss}
N 680 1800 660 1800 {lab=pdb}
C {lab_pin.sym} 660 1800 0 0 {name=l206 sig_type=std_logic lab=pdb}
N 720 1800 740 1800 {lab=vss}
C {lab_pin.sym} 740 1800 2 0 {name=l207 sig_type=std_logic lab=vss}
T {second half of the master break} 760 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=Mscc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1770 1420 1750 {lab=scs2}
C {lab_pin.sym} 1420 1750 3 0 {name=l208 sig_type=std_logic lab=scs2}
N 1420 1830 1420 1850 {lab=vss}
C {lab_pin.sym} 1420 1850 1 0 {name=l209 sig_type=std_logic lab=vss}
N 1380 1800 1360 1800 {lab=pdb}
C {lab_pin.sym} 1360 1800 0 0 {name=l210 sig_type=std_logic lab=pdb}
N 1420 1800 1440 1800 {lab=vss}
C {lab_pin.sym} 1440 1800 2 0 {name=l211 sig_type=std_logic lab=vss}
T {second half of the slave break} 1460 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=Cwmu model=cparasitic C=3f spiceprefix=X}
N 2100 1770 2100 1750 {lab=mid}
C {lab_pin.sym} 2100 1750 3 0 {name=l220 sig_type=std_logic lab=mid}
N 2100 1830 2100 1850 {lab=vdd}
C {lab_pin.sym} 2100 1850 1 0 {name=l221 sig_type=std_logic lab=vdd}
T {VDD/2 node wiring to vdd, 2.9 fF extracted} 2160 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=Cwvu model=cparasitic C=3f spiceprefix=X}
N 2800 1770 2800 1750 {lab=vc}
C {lab_pin.sym} 2800 1750 3 0 {name=l222 sig_type=std_logic lab=vc}
N 2800 1830 2800 1850 {lab=vdd}
C {lab_pin.sym} 2800 1850 1 0 {name=l223 sig_type=std_logic lab=vdd}
T {master output wiring to vdd, 3.1 fF extracted} 2860 1790 0 0 0.2 0.2 {}
T {The upper half of the string sits in an n-well on vdd, so its substrate capacitance mirrors the lower half's and the VDD/2 node takes half of a fast step.} -400 -900 0 0 0.3 0.3 {}
T {Switch widths scale inversely with their segments, so every on-resistance is the same share of its segment and the 16 steps stay equal.} -400 -860 0 0 0.3 0.3 {}
T {Raising the code shorts upper segments and opens their lower twins, so the string total stays constant and the step is VDD times a resistance ratio.} -400 -820 0 0 0.3 0.3 {}
