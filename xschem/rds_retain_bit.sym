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
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
L 4 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
L 4 -100 -40 -80 -40 {}
T {d} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate_n dir=in}
L 4 -100 0 -80 0 {}
T {gate_n} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=reset_n dir=in}
L 4 -100 40 -80 40 {}
T {reset_n} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 4 80 0 100 0 {}
T {q} 75 -6 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
