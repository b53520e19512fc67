* Droop and overshoot size at which each cell flips, after the trim search

.include $ROOT/benches/core_load.inc

* Trials of 20 ns every 500 ns from trials_at on, seven for each cell at 0.7 to 1.3 times the level
* that the divider ratio gives (tap 7, 6, 5, 4 as droops, then tap 8, 9, 10 as overshoots). A trial
* moves tap 4 by at most 12 mV, which has decayed to about 2 mV by the next one.
.param trials_at=1 trial=500n
Vtrial trial_pulse 0 PULSE(0 1 {trials_at+10n} 200p 200p 19.8n {trial})
Brail rail 0 V = vdd - v(trial_pulse)*trial_sign(trial_cell(time))*trial_size(time)
.func trial_index(t) {floor((t - trials_at)/trial)}
.func trial_cell(t) {floor(trial_index(t)/7)}
.func trial_sign(c) {c < 4 ? 1 : -1}
.func trial_level(c) {c == 0 ? 0.08 : c == 1 ? 0.24 : c == 2 ? 0.4 : c == 3 ? 0.56 : c == 4 ? 0.08 : c == 5 ? 0.24 : 0.4}
.func trial_size(t) {trial_level(trial_cell(t))*(0.7 + 0.1*(trial_index(t) - 7*trial_cell(t)))}
Rrail rail vdd 1

.control
save vdd qb0 qb1 qb2 qb3 qb4 qb5 qb6
.include $ROOT/benches/trim_search.inc

alterparam trials_at = 100n
reset
* The trim is static here, so the default charge tolerance serves and halves the run time.
option chgtol=1e-14
tran 10n 24.6u

* first trial of each cell that flips it, read 20 ns from the trial's start
set trial_plot = $curplot
setplot const
compose cell_qb values 3 2 1 0 4 5 6
compose cell_level values 0.08 0.24 0.4 0.56 0.08 0.24 0.4
let level = vector(7)
setplot $trial_plot
let cell = 0
while cell lt 7
  let first = -1
  let j = 0
  while j lt 7
    let start = 100n + (7*cell + j)*500n + 10n
    let stop = start + 20n
    let rest = start - 5n
    let qb_index = cell_qb[cell]
    set qb_name = qb$&qb_index
    meas tran rest_q find v($qb_name) at=$&rest
    meas tran rest_vdd find v(vdd) at=$&rest
    if cell lt 4
      meas tran peak_q min v($qb_name) from=$&start to=$&stop
      let flipped = peak_q lt rest_vdd/2
      let settled = rest_q gt rest_vdd/2
    else
      meas tran peak_q max v($qb_name) from=$&start to=$&stop
      let flipped = peak_q gt rest_vdd/2
      let settled = rest_q lt rest_vdd/2
    end
    if not settled
      echo "cell qb$&qb_index is not at rest before trial $&j"
    end
    if flipped and (first lt 0)
      let first = j
    end
    let j = j + 1
  end
  * between the last trial that did not flip and the first that did
  if first lt 0
    echo "cell qb$&qb_index does not flip at 1.3 times its level"
    let const.level[cell] = 1000
  else
    let const.level[cell] = 1000*cell_level[cell]*(0.65 + 0.1*first)
    if first eq 0
      echo "cell qb$&qb_index flips below 0.7 times its level"
      let const.level[cell] = 0
    end
  end
  let cell = cell + 1
end

setplot const
let level_tap7_mv = level[0]
let level_tap6_mv = level[1]
let level_tap5_mv = level[2]
let level_tap4_mv = level[3]
let level_tap8_mv = level[4]
let level_tap9_mv = level[5]
let level_tap10_mv = level[6]
echo "level_tap7_mv = $&level_tap7_mv"
echo "level_tap6_mv = $&level_tap6_mv"
echo "level_tap5_mv = $&level_tap5_mv"
echo "level_tap4_mv = $&level_tap4_mv"
echo "level_tap8_mv = $&level_tap8_mv"
echo "level_tap9_mv = $&level_tap9_mv"
echo "level_tap10_mv = $&level_tap10_mv"
.endc

.end
