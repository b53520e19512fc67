v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=gate_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=reset_n}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mgp l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=g}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=g}
N -20 0 -40 0 {lab=gate_n}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=gate_n}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {strobe inverter, thick oxide for pd leakage, tens of pA at fast} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Mgn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -30 720 -50 {lab=g}
C {lab_pin.sym} 720 -50 3 0 {name=l5 sig_type=std_logic lab=g}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 1 0 {name=l6 sig_type=std_logic lab=vss}
N 680 0 660 0 {lab=gate_n}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=gate_n}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {strobe inverter pull-down} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Mtp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -30 1420 -50 {lab=d}
C {lab_pin.sym} 1420 -50 3 0 {name=l9 sig_type=std_logic lab=d}
N 1420 30 1420 50 {lab=x}
C {lab_pin.sym} 1420 50 1 0 {name=l10 sig_type=std_logic lab=x}
N 1380 0 1360 0 {lab=gate_n}
C {lab_pin.sym} 1360 0 0 0 {name=l11 sig_type=std_logic lab=gate_n}
N 1420 0 1440 0 {lab=vdd}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {pass gate, wider p for the weaker hv pmos} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mtn l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 -30 2120 -50 {lab=x}
C {lab_pin.sym} 2120 -50 3 0 {name=l13 sig_type=std_logic lab=x}
N 2120 30 2120 50 {lab=d}
C {lab_pin.sym} 2120 50 1 0 {name=l14 sig_type=std_logic lab=d}
N 2080 0 2060 0 {lab=g}
C {lab_pin.sym} 2060 0 0 0 {name=l15 sig_type=std_logic lab=g}
N 2120 0 2140 0 {lab=vss}
C {lab_pin.sym} 2140 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {pass gate n half} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mnp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 270 20 250 {lab=vdd}
C {lab_pin.sym} 20 250 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 20 330 20 350 {lab=s}
C {lab_pin.sym} 20 350 1 0 {name=l18 sig_type=std_logic lab=s}
N -20 300 -40 300 {lab=x}
C {lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=x}
N 20 300 40 300 {lab=vdd}
C {lab_pin.sym} 40 300 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {loop NAND, sets the write time at slow} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=Mnp2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 270 720 250 {lab=vdd}
C {lab_pin.sym} 720 250 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 720 330 720 350 {lab=s}
C {lab_pin.sym} 720 350 1 0 {name=l22 sig_type=std_logic lab=s}
N 680 300 660 300 {lab=reset_n}
C {lab_pin.sym} 660 300 0 0 {name=l23 sig_type=std_logic lab=reset_n}
N 720 300 740 300 {lab=vdd}
C {lab_pin.sym} 740 300 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {reset forces s high, so q reads 0} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=Mnn1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 270 1420 250 {lab=s}
C {lab_pin.sym} 1420 250 3 0 {name=l25 sig_type=std_logic lab=s}
N 1420 330 1420 350 {lab=n1}
C {lab_pin.sym} 1420 350 1 0 {name=l26 sig_type=std_logic lab=n1}
N 1380 300 1360 300 {lab=x}
C {lab_pin.sym} 1360 300 0 0 {name=l27 sig_type=std_logic lab=x}
N 1420 300 1440 300 {lab=vss}
C {lab_pin.sym} 1440 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {loop NAND series n} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=Mnn2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 270 2120 250 {lab=n1}
C {lab_pin.sym} 2120 250 3 0 {name=l29 sig_type=std_logic lab=n1}
N 2120 330 2120 350 {lab=vss}
C {lab_pin.sym} 2120 350 1 0 {name=l30 sig_type=std_logic lab=vss}
N 2080 300 2060 300 {lab=reset_n}
C {lab_pin.sym} 2060 300 0 0 {name=l31 sig_type=std_logic lab=reset_n}
N 2120 300 2140 300 {lab=vss}
C {lab_pin.sym} 2140 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {loop NAND series n, reset} 2160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mfp1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 570 20 550 {lab=vdd}
C {lab_pin.sym} 20 550 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 20 630 20 650 {lab=f1}
C {lab_pin.sym} 20 650 1 0 {name=l34 sig_type=std_logic lab=f1}
N -20 600 -40 600 {lab=s}
C {lab_pin.sym} -40 600 0 0 {name=l35 sig_type=std_logic lab=s}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {feedback, minimum size, off while the strobe is open} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=Mfp2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 570 720 550 {lab=f1}
C {lab_pin.sym} 720 550 3 0 {name=l37 sig_type=std_logic lab=f1}
N 720 630 720 650 {lab=x}
C {lab_pin.sym} 720 650 1 0 {name=l38 sig_type=std_logic lab=x}
N 680 600 660 600 {lab=g}
C {lab_pin.sym} 660 600 0 0 {name=l39 sig_type=std_logic lab=g}
N 720 600 740 600 {lab=vdd}
C {lab_pin.sym} 740 600 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {feedback enable} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=Mfn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 570 1420 550 {lab=x}
C {lab_pin.sym} 1420 550 3 0 {name=l41 sig_type=std_logic lab=x}
N 1420 630 1420 650 {lab=f2}
C {lab_pin.sym} 1420 650 1 0 {name=l42 sig_type=std_logic lab=f2}
N 1380 600 1360 600 {lab=gate_n}
C {lab_pin.sym} 1360 600 0 0 {name=l43 sig_type=std_logic lab=gate_n}
N 1420 600 1440 600 {lab=vss}
C {lab_pin.sym} 1440 600 2 0 {name=l44 sig_type=std_logic lab=vss}
T {feedback enable} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=Mfn2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 570 2120 550 {lab=f2}
C {lab_pin.sym} 2120 550 3 0 {name=l45 sig_type=std_logic lab=f2}
N 2120 630 2120 650 {lab=vss}
C {lab_pin.sym} 2120 650 1 0 {name=l46 sig_type=std_logic lab=vss}
N 2080 600 2060 600 {lab=s}
C {lab_pin.sym} 2060 600 0 0 {name=l47 sig_type=std_logic lab=s}
N 2120 600 2140 600 {lab=vss}
C {lab_pin.sym} 2140 600 2 0 {name=l48 sig_type=std_logic lab=vss}
T {feedback, minimum size} 2160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Mqp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 870 20 850 {lab=vdd}
C {lab_pin.sym} 20 850 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 20 930 20 950 {lab=q}
C {lab_pin.sym} 20 950 1 0 {name=l50 sig_type=std_logic lab=q}
N -20 900 -40 900 {lab=s}
C {lab_pin.sym} -40 900 0 0 {name=l51 sig_type=std_logic lab=s}
N 20 900 40 900 {lab=vdd}
C {lab_pin.sym} 40 900 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {output, drives the kept-trim multiplexer and its wire} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=Mqn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 870 720 850 {lab=q}
C {lab_pin.sym} 720 850 3 0 {name=l53 sig_type=std_logic lab=q}
N 720 930 720 950 {lab=vss}
C {lab_pin.sym} 720 950 1 0 {name=l54 sig_type=std_logic lab=vss}
N 680 900 660 900 {lab=s}
C {lab_pin.sym} 660 900 0 0 {name=l55 sig_type=std_logic lab=s}
N 720 900 740 900 {lab=vss}
C {lab_pin.sym} 740 900 2 0 {name=l56 sig_type=std_logic lab=vss}
T {output pull-down} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cwx model=cparasitic C=1f spiceprefix=X}
N 0 1270 0 1250 {lab=x}
C {lab_pin.sym} 0 1250 3 0 {name=l57 sig_type=std_logic lab=x}
N 0 1330 0 1350 {lab=vss}
C {lab_pin.sym} 0 1350 1 0 {name=l58 sig_type=std_logic lab=vss}
T {pass-gate node wiring} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1300 0 0 {name=Cws model=cparasitic C=2f spiceprefix=X}
N 700 1270 700 1250 {lab=s}
C {lab_pin.sym} 700 1250 3 0 {name=l59 sig_type=std_logic lab=s}
N 700 1330 700 1350 {lab=vss}
C {lab_pin.sym} 700 1350 1 0 {name=l60 sig_type=std_logic lab=vss}
T {loop node wiring to the output pair} 760 1290 0 0 0.2 0.2 {}
T {One kept bit: a static latch of thick-oxide devices, open while gate_n is low and cleared while reset_n is low. Every device is an sg13_hv at 0.45 um, whose off current at ff, 1.32 V, 105 C is about 40 pA per um against about 4 nA for a short thin-oxide device, so the bit leaks well under 1 nA in either state.} -400 -700 0 0 0.3 0.3 {}
