v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd_sw dir=inout}
L 4 80 -60 100 -60 {}
T {vdd_sw} 75 -66 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
