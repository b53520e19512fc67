v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 260 {}
L 4 -100 -20 100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tap dir=in}
L 4 -120 40 -100 40 {}
T {tap} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in}
L 4 -120 60 -100 60 {}
T {pd} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pdb dir=in}
L 4 -120 80 -100 80 {}
T {pdb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim0 dir=in}
L 4 -120 100 -100 100 {}
T {trim0} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim1 dir=in}
L 4 -120 120 -100 120 {}
T {trim1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=trim2 dir=in}
L 4 -120 140 -100 140 {}
T {trim2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim3 dir=in}
L 4 -120 160 -100 160 {}
T {trim3} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=trimb0 dir=in}
L 4 -120 180 -100 180 {}
T {trimb0} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=trimb1 dir=in}
L 4 -120 200 -100 200 {}
T {trimb1} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=trimb2 dir=in}
L 4 -120 220 -100 220 {}
T {trimb2} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=trimb3 dir=in}
L 4 -120 240 -100 240 {}
T {trimb3} -95 234 0 0 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=qb dir=out}
L 4 100 120 120 120 {}
T {qb} 95 114 0 1 0.2 0.2 {}
T {@name} 0 -40 0 0 0.2 0.2 {}
T {@symname} 0 265 0 0 0.2 0.2 {}
