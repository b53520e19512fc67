* Trim search with the controller's acceptance rules, included inside a deck's .control block
* It drives the deck's trim sources through trim_sweep and trim_b0..trim_b3, and reads qb3 and qb4.
* Results live in the const plot, because vectors made after a tran vanish with the next one.

setplot const
let trim_count = 0
let trim_lo = -1
let trim_hi = -1
let trim_k = 0
let trim_accepted = 0
let trim_code = 8
let trim_weight = 2^vector(4)
let trim_bit = vector(4)
let trim_bit0 = 0
let trim_bit1 = 0
let trim_bit2 = 0
let trim_bit3 = 0

* sweep, 350 ns a code, a little longer than the controller's 16-clock dwell at 50 MHz
alterparam trim_sweep = 1
reset
tran 10n 5.6u

* valid codes: therm[3] low (qb3 high) and therm[4] high (qb4 low)
while trim_k lt 16
  let trim_t = 350n*(trim_k + 1) - 20n
  meas tran trim_q3 find v(qb3) at=$&trim_t
  meas tran trim_q4 find v(qb4) at=$&trim_t
  meas tran trim_vdd find v(vdd) at=$&trim_t
  if (trim_q3 gt trim_vdd/2) and (trim_q4 lt trim_vdd/2)
    let const.trim_count = trim_count + 1
    if trim_lo lt 0
      let const.trim_lo = trim_k
    end
    let const.trim_hi = trim_k
  end
  let const.trim_k = trim_k + 1
end

* window rules: contiguous, off both ends
let const.trim_accepted = (trim_count gt 0) and (trim_count eq trim_hi - trim_lo + 1)
let const.trim_accepted = trim_accepted and (trim_lo gt 0) and (trim_hi lt 15)

* final check at the midpoint, 350 ns like one sweep step
if trim_accepted
  let const.trim_code = floor((trim_lo + trim_hi)/2)
  let const.trim_bit = floor(trim_code/trim_weight) - 2*floor(trim_code/(2*trim_weight))
  let const.trim_bit0 = trim_bit[0]
  let const.trim_bit1 = trim_bit[1]
  let const.trim_bit2 = trim_bit[2]
  let const.trim_bit3 = trim_bit[3]
  alterparam trim_sweep = 0
  alterparam trim_b0 = $&trim_bit0
  alterparam trim_b1 = $&trim_bit1
  alterparam trim_b2 = $&trim_bit2
  alterparam trim_b3 = $&trim_bit3
  reset
  tran 10n 350n
  meas tran trim_q3 find v(qb3) at=330n
  meas tran trim_q4 find v(qb4) at=330n
  meas tran trim_vdd find v(vdd) at=330n
  let const.trim_accepted = (trim_q3 gt trim_vdd/2) and (trim_q4 lt trim_vdd/2)
end

* a failed search keeps the reset code
if not trim_accepted
  let const.trim_code = 8
end
echo "trim_lo = $&trim_lo"
echo "trim_hi = $&trim_hi"
echo "trim_code = $&trim_code"
echo "trim_accepted = $&trim_accepted"

let const.trim_bit = floor(trim_code/trim_weight) - 2*floor(trim_code/(2*trim_weight))
let const.trim_bit0 = trim_bit[0]
let const.trim_bit1 = trim_bit[1]
let const.trim_bit2 = trim_bit[2]
let const.trim_bit3 = trim_bit[3]
alterparam trim_sweep = 0
alterparam trim_b0 = $&trim_bit0
alterparam trim_b1 = $&trim_bit1
alterparam trim_b2 = $&trim_bit2
alterparam trim_b3 = $&trim_bit3
reset
