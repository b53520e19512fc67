* rds_bcmp threshold at each trim code

.param code=8 code_after=8 switch_at=1

* codes to sweep and whether to run the settling check; the mismatch record takes code 8 alone
.param codes_from=0 codes_to=15 settle_check=1
Vcodes_from codes_from_node 0 {codes_from}
Vcodes_to codes_to_node 0 {codes_to}
Vsettle_check settle_check_node 0 {settle_check}
.param ramp=3u span=0.25

Vrail rail 0 {vdd}
Rrail rail vdd 1
Vbench vbench 0 {vdd}
Vhalf half 0 {vdd/2}

* trim code and power-down through kit buffers from the bench supply
Vs0 s0 0 PWL(0 {vdd*(floor(code/1)-2*floor(code/2))} {switch_at} {vdd*(floor(code/1)-2*floor(code/2))} {switch_at+200p} {vdd*(floor(code_after/1)-2*floor(code_after/2))})
Vs1 s1 0 PWL(0 {vdd*(floor(code/2)-2*floor(code/4))} {switch_at} {vdd*(floor(code/2)-2*floor(code/4))} {switch_at+200p} {vdd*(floor(code_after/2)-2*floor(code_after/4))})
Vs2 s2 0 PWL(0 {vdd*(floor(code/4)-2*floor(code/8))} {switch_at} {vdd*(floor(code/4)-2*floor(code/8))} {switch_at+200p} {vdd*(floor(code_after/4)-2*floor(code_after/8))})
Vs3 s3 0 PWL(0 {vdd*(floor(code/8)-2*floor(code/16))} {switch_at} {vdd*(floor(code/8)-2*floor(code/16))} {switch_at+200p} {vdd*(floor(code_after/8)-2*floor(code_after/16))})
Vsb0 sb0 0 PWL(0 {vdd-vdd*(floor(code/1)-2*floor(code/2))} {switch_at} {vdd-vdd*(floor(code/1)-2*floor(code/2))} {switch_at+200p} {vdd-vdd*(floor(code_after/1)-2*floor(code_after/2))})
Vsb1 sb1 0 PWL(0 {vdd-vdd*(floor(code/2)-2*floor(code/4))} {switch_at} {vdd-vdd*(floor(code/2)-2*floor(code/4))} {switch_at+200p} {vdd-vdd*(floor(code_after/2)-2*floor(code_after/4))})
Vsb2 sb2 0 PWL(0 {vdd-vdd*(floor(code/4)-2*floor(code/8))} {switch_at} {vdd-vdd*(floor(code/4)-2*floor(code/8))} {switch_at+200p} {vdd-vdd*(floor(code_after/4)-2*floor(code_after/8))})
Vsb3 sb3 0 PWL(0 {vdd-vdd*(floor(code/8)-2*floor(code/16))} {switch_at} {vdd-vdd*(floor(code/8)-2*floor(code/16))} {switch_at+200p} {vdd-vdd*(floor(code_after/8)-2*floor(code_after/16))})
Vspd spd 0 0
Vspdb spdb 0 {vdd}
Xd0 trim0 s0 vbench 0 sg13g2_buf_1
Xd1 trim1 s1 vbench 0 sg13g2_buf_1
Xd2 trim2 s2 vbench 0 sg13g2_buf_1
Xd3 trim3 s3 vbench 0 sg13g2_buf_1
Xdb0 trimb0 sb0 vbench 0 sg13g2_buf_1
Xdb1 trimb1 sb1 vbench 0 sg13g2_buf_1
Xdb2 trimb2 sb2 vbench 0 sg13g2_buf_1
Xdb3 trimb3 sb3 vbench 0 sg13g2_buf_1
Xdpd pd spd vbench 0 sg13g2_buf_1
Xdpdb pdb spdb vbench 0 sg13g2_buf_1

* slow tap ramp up and back down; the mean of the two crossings cancels the cell's lag
Vtap tap 0 PWL(0 {vdd/2-span} 0.5u {vdd/2-span} {0.5u+ramp} {vdd/2+span} {0.5u+2*ramp} {vdd/2-span})

Xdut vdd 0 tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb rds_bcmp
Cload qb 0 10f

.control
save v(tap) v(qb) v(half) v(xdut.mid) v(codes_from_node) v(codes_to_node) v(settle_check_node)
let th = vector(16)
let vd = vector(1)
let k = 0
let last = 15
let settle = 1
op
let const.k = v(codes_from_node)
let const.last = v(codes_to_node)
let const.settle = v(settle_check_node)
destroy
setplot const
while k le last
  alterparam code = $&k
  reset
  tran 2n 6.5u
  meas tran tup find v(tap) when v(qb)=v(half) fall=1
  meas tran tdown find v(tap) when v(qb)=v(half) rise=1
  let const.th[k] = 500*(tup + tdown)
  meas tran vhalf find v(half) at=1u
  let const.vd[0] = 2*vhalf
  destroy
  let k = k + 1
end
setplot const
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = th[k+1] - th[k]
  let k = k + 1
end
let t0 = th[0]
echo "th0_mv = $&t0"
let t1 = th[1]
echo "th1_mv = $&t1"
let t2 = th[2]
echo "th2_mv = $&t2"
let t3 = th[3]
echo "th3_mv = $&t3"
let t4 = th[4]
echo "th4_mv = $&t4"
let t5 = th[5]
echo "th5_mv = $&t5"
let t6 = th[6]
echo "th6_mv = $&t6"
let t7 = th[7]
echo "th7_mv = $&t7"
let t8 = th[8]
echo "th8_mv = $&t8"
let t9 = th[9]
echo "th9_mv = $&t9"
let t10 = th[10]
echo "th10_mv = $&t10"
let t11 = th[11]
echo "th11_mv = $&t11"
let t12 = th[12]
echo "th12_mv = $&t12"
let t13 = th[13]
echo "th13_mv = $&t13"
let t14 = th[14]
echo "th14_mv = $&t14"
let t15 = th[15]
echo "th15_mv = $&t15"
let offset = th[8] - 500*vd
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
let span = th[15] - th[0]
echo "offset_mv = $&offset"
echo "step_max_mv = $&stepmax"
echo "step_min_mv = $&stepmin"
echo "span_mv = $&span"

* VDD/2 node after the largest jump (15 to 0) and the largest one-code step (7 to 8), with the
* tap parked at mid-rail. The residual is read one 16-clock dwell at 50 MHz after the change.
compose jump_from values 15 7
compose jump_to values 0 8
let residual = vector(2)
let k = 0
if not settle
  let k = 2
end
while k lt 2
  let jump_a = jump_from[k]
  let jump_b = jump_to[k]
  alterparam code = $&jump_a
  alterparam code_after = $&jump_b
  alterparam switch_at = 200n
  alterparam span = 0
  reset
  tran 1n 1.4u
  meas tran mid_dwell find v(xdut.mid) at=520.2n
  meas tran mid_final find v(xdut.mid) at=1.4u
  let const.residual[k] = 1000*abs(mid_dwell - mid_final)
  destroy
  setplot const
  let k = k + 1
end
let residual_jump_mv = residual[0]
let residual_step_mv = residual[1]
echo "residual_jump_mv = $&residual_jump_mv"
echo "residual_step_mv = $&residual_step_mv"
.endc
.end
