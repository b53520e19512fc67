* rds_bcmp slave threshold with its supply and master output frozen, as in bcmp_track

* model/bench.py sets the three states that cell_track read, before the droop and 5 ns and 50 ns after it
.param code=8
.param rail_0=1.2 rail_5ns=1.0 rail_50ns=1.0 master_0=0.6 master_5ns=0.5 master_50ns=0.5

Vstate0 state_rail0 0 {rail_0}
Vstate1 state_rail1 0 {rail_5ns}
Vstate2 state_rail2 0 {rail_50ns}
Vstate3 state_master0 0 {master_0}
Vstate4 state_master1 0 {master_5ns}
Vstate5 state_master2 0 {master_50ns}

.include $ROOT/model/cell_drive.inc

* The supply and the master output are forced, and a DC sweep of the tap finds where the slave switches.
Vfz frozen_vdd 0 {vdd}
Vfc xfrozen.vc 0 {vdd/2}
Vft frozen_tap 0 {vdd/2}
Xcomp frozen_vdd pd trim0 trim1 trim2 trim3 pdb trimb0 trimb1 trimb2 trimb3 model_complements
Xfrozen frozen_vdd 0 frozen_tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 frozen_qb rds_bcmp
Cfrozen frozen_qb 0 10f

.control
save v(frozen_tap) v(frozen_qb) v(state_rail0) v(state_rail1) v(state_rail2) v(state_master0)
+ v(state_master1) v(state_master2) v(trim0) v(trim1) v(trim2) v(trim3)
op
set op_plot = $curplot
let trim_level0 = v(trim0)
let trim_level1 = v(trim1)
let trim_level2 = v(trim2)
let trim_level3 = v(trim3)
echo "trim_level0 = $&trim_level0"
echo "trim_level1 = $&trim_level1"
echo "trim_level2 = $&trim_level2"
echo "trim_level3 = $&trim_level3"
setplot const
compose frozen_rail values 0 0 0
compose frozen_master values 0 0 0
compose frozen_th values 0 0 0
setplot $op_plot
let const.frozen_rail[0] = v(state_rail0)
let const.frozen_rail[1] = v(state_rail1)
let const.frozen_rail[2] = v(state_rail2)
let const.frozen_master[0] = v(state_master0)
let const.frozen_master[1] = v(state_master1)
let const.frozen_master[2] = v(state_master2)
setplot const
let frozen_k = 0
while frozen_k lt 3
  let frozen_d = frozen_rail[frozen_k]
  let frozen_c = frozen_master[frozen_k]
  let frozen_half = frozen_d/2
  let frozen_from = frozen_half - 0.25
  let frozen_to = frozen_half + 0.25
  alter Vfz dc = $&frozen_d
  alter Vfc dc = $&frozen_c
  * coarse sweep, then 0.02 mV steps around its crossing
  dc Vft $&frozen_from $&frozen_to 1m
  meas dc frozen_coarse find v(frozen_tap) when v(frozen_qb)=$&frozen_half cross=1
  let frozen_from = frozen_coarse - 2m
  let frozen_to = frozen_coarse + 2m
  dc Vft $&frozen_from $&frozen_to 0.02m
  meas dc frozen_cross find v(frozen_tap) when v(frozen_qb)=$&frozen_half cross=1
  let const.frozen_th[frozen_k] = frozen_cross
  setplot const
  let frozen_k = frozen_k + 1
end
let frozen_threshold_0 = frozen_th[0]
let frozen_threshold_5ns = frozen_th[1]
let frozen_threshold_50ns = frozen_th[2]
echo "frozen_threshold_0 = $&frozen_threshold_0"
echo "frozen_threshold_5ns = $&frozen_threshold_5ns"
echo "frozen_threshold_50ns = $&frozen_threshold_50ns"
.endc
