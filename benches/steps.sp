* Code after droop and overshoot steps from 1.2 V, after the trim search

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

.control
save vdd qb3 qb4 code0 code1 code2
.include $ROOT/benches/trim_search.inc

* each step from rest at 50 ns: code 3 before it, the expected code 15 ns after, code 3 once settled
setplot const
* compose would read "0.3 -0.15" as one difference, so the overshoot goes in on its own
compose step_sizes values 0.15 0.3 0
let step_sizes[2] = -0.15
compose step_codes values 4 5 2
compose check_times values 45n 65n 3.05u
let errors = 0
let step = 0
let size = 0
alterparam step_at = 50n
while step lt 3
  let const.size = step_sizes[step]
  alterparam step_size = $&size
  reset
  * the error control resolves the step, and a 10 ns ceiling is enough for the settling
  tran 10n 3.05u
  let check = 0
  while check lt 3
    let t = check_times[check]
    let expected = 3 + (check eq 1)*(step_codes[step] - 3)
    meas tran at_vdd find v(vdd) at=$&t
    meas tran at_code0 find v(code0) at=$&t
    meas tran at_code1 find v(code1) at=$&t
    meas tran at_code2 find v(code2) at=$&t
    let half = at_vdd/2
    let code = (at_code0 gt half) + 2*(at_code1 gt half) + 4*(at_code2 gt half)
    echo "droop $&size V, check at $&t s: code $&code, expected $&expected"
    let const.errors = errors + (code ne expected)
    let check = check + 1
  end
  let const.step = step + 1
end
echo "errors = $&errors"
.endc

.end
