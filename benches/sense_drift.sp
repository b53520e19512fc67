* Flags at rest and fine trips at -20 C and 105 C with the codes of a trim search at 27 C

.include $ROOT/benches/core_load.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

* A ladder bar and a diode-connected NMOS on the bench supply, whose currents show that each change
* of temperature reaches the rhigh and MOS models, since the ratios that the core reads do not.
Xprobe vbench probe 0 rhigh w=2e-6 l=22.94e-6 m=1 b=0
Vprobe probe 0 0
Vprobe_mos vbench probe_mos 0
XMprobe probe_mos probe_mos 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1

* fine trip codes, lo + fine_step and hi - fine_step of the window, as the controller applies them
.param fine_step=1
.csparam fine_code_step = {fine_step}
.csparam bench_level = {vdd}

.control
save vdd qb3 qb4 therm3 i(vprobe) i(vprobe_mos)
.include $ROOT/benches/trim_search.inc
meas tran probe_current find i(vprobe) at=300n
meas tran probe_mos_current find i(vprobe_mos) at=300n
let probe_kohm = bench_level/probe_current/1k
let probe_mos_ua = probe_mos_current/1u
echo "at 27 C: valid codes $&trim_lo to $&trim_hi, probe bar $&probe_kohm kOhm, probe NMOS $&probe_mos_ua uA"

* codes from the search at 27 C: centred, fine droop, fine overshoot
setplot const
let weight = 2^vector(4)
let codes = vector(3)
let codes[0] = trim_code
let codes[1] = trim_lo + fine_code_step
let codes[2] = trim_hi - fine_code_step
let code_bit = vector(4)
let code_bit0 = 0
let code_bit1 = 0
let code_bit2 = 0
let code_bit3 = 0
echo "codes at 27 C: $&codes"

let temperatures = vector(2)
let temperatures[0] = -20
let temperatures[1] = 105
let t = 0
let c = 0
let k = 0
let search_temp = 0
let search_over = 0
let low = 0
let high = 0
let low_known = 0
let high_known = 0
let window_count = 0
let window_lo = -1
let window_hi = -1
let drift_flags = 0
let drift_droop_mv = 0
let drift_over_mv = 0

if not trim_accepted
  echo "window not accepted at 27 C, no fine code"
  let const.drift_flags = -1
  let const.drift_droop_mv = -1
  let const.drift_over_mv = -1
  let const.t = 2
end

while t lt 2
  let const.search_temp = temperatures[t]
  alterparam step_at = 1

  * window at this temperature, read as the trim search reads it
  alterparam trim_sweep = 1
  reset
  option temp = $&search_temp
  save vdd qb3 qb4 i(vprobe) i(vprobe_mos)
  tran 10n 5.6u
  meas tran probe_current find i(vprobe) at=300n
  meas tran probe_mos_current find i(vprobe_mos) at=300n
  let const.window_count = 0
  let const.window_lo = -1
  let const.window_hi = -1
  let const.k = 0
  while k lt 16
    let window_at = 350n*(k + 1) - 20n
    meas tran window_q3 find v(qb3) at=$&window_at
    meas tran window_q4 find v(qb4) at=$&window_at
    meas tran window_vdd find v(vdd) at=$&window_at
    if (window_q3 gt window_vdd/2) and (window_q4 lt window_vdd/2)
      let const.window_count = window_count + 1
      if window_lo lt 0
        let const.window_lo = k
      end
      let const.window_hi = k
    end
    let const.k = k + 1
  end
  let probe_kohm = bench_level/probe_current/1k
  let probe_mos_ua = probe_mos_current/1u
  echo "at $&search_temp C: valid codes $&window_lo to $&window_hi ($&window_count codes), probe bar $&probe_kohm kOhm, probe NMOS $&probe_mos_ua uA"

  * flags at rest with each of the three codes, from the operating point at this temperature
  alterparam trim_sweep = 0
  let const.c = 0
  while c lt 3
    let const.code_bit = floor(codes[c]/weight) - 2*floor(codes[c]/(2*weight))
    let const.code_bit0 = code_bit[0]
    let const.code_bit1 = code_bit[1]
    let const.code_bit2 = code_bit[2]
    let const.code_bit3 = code_bit[3]
    alterparam trim_b0 = $&code_bit0
    alterparam trim_b1 = $&code_bit1
    alterparam trim_b2 = $&code_bit2
    alterparam trim_b3 = $&code_bit3
    reset
    option temp = $&search_temp
    save vdd therm3 therm4
    tran 10n 350n
    meas tran rest_vdd find v(vdd) at=330n
    meas tran rest_droop max v(therm3) from=0 to=350n
    meas tran rest_over min v(therm4) from=0 to=350n
    let code_flags = (rest_droop gt rest_vdd/2) + (rest_over lt rest_vdd/2)
    let this_code = codes[c]
    echo "at $&search_temp C, code $&this_code: $&code_flags flags at rest"
    let const.drift_flags = drift_flags + code_flags
    let const.c = c + 1
  end

  * fine trips again, 16 to 48 mV first as in droop_min
  let const.c = 1
  while c lt 3
    let const.code_bit = floor(codes[c]/weight) - 2*floor(codes[c]/(2*weight))
    let const.code_bit0 = code_bit[0]
    let const.code_bit1 = code_bit[1]
    let const.code_bit2 = code_bit[2]
    let const.code_bit3 = code_bit[3]
    alterparam trim_b0 = $&code_bit0
    alterparam trim_b1 = $&code_bit1
    alterparam trim_b2 = $&code_bit2
    alterparam trim_b3 = $&code_bit3
    let const.search_over = c eq 2
    let const.low = 16m
    let const.high = 48m
    let const.low_known = 0
    let const.high_known = 0
.include $ROOT/benches/trip_search.inc
    let trip_mv = high/1m
    let this_code = codes[c]
    echo "at $&search_temp C, code $&this_code: fine trip $&trip_mv mV"

    * worst of both temperatures, where a failed search gives -1 and keeps it
    if search_over
      if (drift_over_mv ge 0) and ((trip_mv lt 0) or (trip_mv gt drift_over_mv))
        let const.drift_over_mv = trip_mv
      end
    else
      if (drift_droop_mv ge 0) and ((trip_mv lt 0) or (trip_mv gt drift_droop_mv))
        let const.drift_droop_mv = trip_mv
      end
    end
    let const.c = c + 1
  end
  let const.t = t + 1
end

echo "drift_flags = $&drift_flags"
echo "drift_droop_mv = $&drift_droop_mv"
echo "drift_over_mv = $&drift_over_mv"
.endc

.end
