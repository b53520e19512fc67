* rds_bcmp threshold share and kick after 200 mV steps of its rail, as in bcmp_track

* model/bench.py puts the corner's models, the cells and the kit cells ahead of this
.param code=8 threshold=0.6
.param step_at=20n edge=200p

* The detection row steps the rail from 1.2 V to 1.0 V at every corner, so the droop here is
* the same 200 mV. The kick is read on a rise, where the slave does not switch.
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-0.2})
Rrail rail vdd 1
Vrail_up rail_up 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd+0.2})
Rrail_up rail_up vdd_up 1

.include $ROOT/model/cell_drive.inc

Xcomp vdd pd trim0 trim1 trim2 trim3 pdb trimb0 trimb1 trimb2 trimb3 model_complements
Xcomp_up vdd_up pd trim0 trim1 trim2 trim3 pdb_up trimb0_up trimb1_up trimb2_up trimb3_up model_complements

* tap 40 mV under the threshold through the ladder's Thevenin (50 kOhm, 0.8 pF)
Vsub sub! 0 0
Vshare_src share_src 0 {threshold-0.04}
Xshare_r share_src share_tap sub! rhigh w=1e-6 l=36e-6 m=1 b=0
Xshare_c share_tap 0 cap_cmim w=23e-6 l=23e-6 m=1
Xshare vdd 0 share_tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 share_qb rds_bcmp
Cshare share_qb 0 10f
Vkick_src kick_src 0 {threshold-0.04}
Xkick_r kick_src kick_tap sub! rhigh w=1e-6 l=36e-6 m=1 b=0
Xkick_c kick_tap 0 cap_cmim w=23e-6 l=23e-6 m=1
Xkick vdd_up 0 kick_tap pd pdb_up trim0 trim1 trim2 trim3 trimb0_up trimb1_up trimb2_up trimb3_up kick_qb rds_bcmp
Ckick kick_qb 0 10f

.control
save v(vdd) v(vdd_up) v(xshare.vc) v(kick_tap) v(trim0) v(trim1) v(trim2) v(trim3)
tran 0.1n 75n 0 0.1n

* kick 2 ns after the rise, over the step 5 ns after it
meas tran k0 find v(kick_tap) at=19.999n
meas tran k2 find v(kick_tap) at=22n
meas tran e0 find v(vdd_up) at=19.999n
meas tran e5 find v(vdd_up) at=25n
let kick = (k2 - k0)/(e5 - e0)
echo "kick = $&kick"

* rail and master output 1 ns before the droop, 5 ns and 50 ns after it
meas tran d0 find v(vdd) at=19n
meas tran d5 find v(vdd) at=25n
meas tran d50 find v(vdd) at=70n
meas tran c0 find v(xshare.vc) at=19n
meas tran c5 find v(xshare.vc) at=25n
meas tran c50 find v(xshare.vc) at=70n
echo "rail_0 = $&d0"
echo "rail_5ns = $&d5"
echo "rail_50ns = $&d50"
echo "master_0 = $&c0"
echo "master_5ns = $&c5"
echo "master_50ns = $&c50"
meas tran trim_level0 find v(trim0) at=5n
meas tran trim_level1 find v(trim1) at=5n
meas tran trim_level2 find v(trim2) at=5n
meas tran trim_level3 find v(trim3) at=5n
echo "trim_level0 = $&trim_level0"
echo "trim_level1 = $&trim_level1"
echo "trim_level2 = $&trim_level2"
echo "trim_level3 = $&trim_level3"
.endc
