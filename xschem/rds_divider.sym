v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vdd dir=inout}
L 4 -100 -180 -80 -180 {}
T {vdd} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=pd dir=in}
L 4 -100 -120 -80 -120 {}
T {pd} -75 -126 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=tap4 dir=out}
L 4 80 -180 100 -180 {}
T {tap4} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=tap5 dir=out}
L 4 80 -120 100 -120 {}
T {tap5} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tap6 dir=out}
L 4 80 -60 100 -60 {}
T {tap6} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=tap7 dir=out}
L 4 80 0 100 0 {}
T {tap7} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=tap8 dir=out}
L 4 80 60 100 60 {}
T {tap8} 75 54 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=tap9 dir=out}
L 4 80 120 100 120 {}
T {tap9} 75 114 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=tap10 dir=out}
L 4 80 180 100 180 {}
T {tap10} 75 174 0 1 0.2 0.2 {}
T {@symname} -60 -250 0 0 0.25 0.25 {}
T {@name} -60 225 0 0 0.25 0.25 {}
