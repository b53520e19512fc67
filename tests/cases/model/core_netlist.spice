* rds_core, cut down from an extraction
.subckt rds_core vdd vss pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6
X133 tap7 tap6 vss rhigh l=22.94u w=2u
X351 tap7 tap8 vss rhigh l=22.94u w=2u
X279 tap7 vss cap_cmim l=23.04u w=23.04u
X21 vdd tap7 xcell3_so vdd sg13_lv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=1.4u pre_layout=0
X0 tap8 vss cap_cmim l=23.04u w=23.04u
* tap70 is named in a comment only
Cw1594 tap7 vdd 4.00443e-15
.ends rds_core

* rds_bcmp
.subckt rds_bcmp vdd vss tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb
XM1 so tap vdd vdd sg13_lv_pmos w=0.7u l=1.4u
.ends rds_bcmp
