* Rebound droop sensor core

.subckt rds_core vdd vss pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6

* ladder
xdivider vdd vss pd tap4 tap5 tap6 tap7 tap8 tap9 tap10 rds_divider

* comparator cells, qbI on tap 4+I
xcell0 vdd vss tap4 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb0 rds_bcmp
xcell1 vdd vss tap5 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb1 rds_bcmp
xcell2 vdd vss tap6 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb2 rds_bcmp
xcell3 vdd vss tap7 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb3 rds_bcmp
xcell4 vdd vss tap8 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb4 rds_bcmp
xcell5 vdd vss tap9 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb5 rds_bcmp
xcell6 vdd vss tap10 pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb6 rds_bcmp

* complements
xpdb pdb pd vdd vss sg13g2_inv_1
xtrimb0 trimb0 trim0 vdd vss sg13g2_inv_1
xtrimb1 trimb1 trim1 vdd vss sg13g2_inv_1
xtrimb2 trimb2 trim2 vdd vss sg13g2_inv_1
xtrimb3 trimb3 trim3 vdd vss sg13g2_inv_1

.ends rds_core
