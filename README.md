# Rebound droop sensor

A clockless, reference-free supply-droop sensor macro for the 1.2 V core rail of an application processor,
on IHP SG13G2. A slow rhigh ladder, its taps held on cap_cmim capacitors, is read by seven buffer-comparator
cells whose VDD/2 threshold follows the rail within gate delays. A droop therefore moves the thermometer code
within nanoseconds, and the code returns to 3 as the taps settle. A small controller wakes the macro after
power-down and centres a common four-bit trim between the 7/15 and 8/15 taps while the rail is static.
Beyond the specification, a trip select (sense[1:0]) trades the centred droop or overshoot trip for a fine
one of at most 50 mV, and an overshoot-recovery mode (recover) holds the droop pin through a held droop.

```
 vdd ──┬──────────────┬───────────────────────────────────────────┐
       │ divider      │ rds_bcmp x7 (taps 4 to 10)                │
 pd ──►│ 15 x rhigh   │  VDD/2 string with trim segments          │
       │ 14 x cmim    │  master ─► slave ─► buffer ───────────────┼──► qb[6:0]
       │ top switch   │  pd: string cut, inputs parked            │
       └─ tap[4..10] ─┘            rds_core (drawn)               │
                                                                  ▼
 clk ──► NAND2(clk, pdb) ─┬─► rds_ctrl, rds_recover ──┐   rds_encoder (on vdd_sw) ──┐
 rst_n, cal_start, pd,    │   (on vdd_sw)             ▼                             ▼
 sense[1:0], recover      │
                          └─► rds_keep (always on): power-up synchroniser, strobes, kept-trim
                              multiplexer, clamps ──► therm[6:0], code[2:0], droop, over, ready, trim[3:0]
                                    │ strobes, data, resets        ▲ kept bits
                                    ▼                              │
                              rds_retain (always on, drawn): eighteen thick-oxide latches ──► cal_ok
 pd ──► rds_header (thick-oxide PMOS and MOS decoupling) ──► vdd_sw
```

rds_ctrl, rds_recover and rds_encoder sit on vdd_sw behind rds_header and lose their state in power-down. The
two trim banks, each with the two window-edge distances that the trip select needs, the bank select and cal_ok
are kept in rds_retain, a drawn block of thick-oxide latches on vdd that leaks about 0.2 to 0.9 nA a bit at
fast. rds_ctrl applies the fine codes of the trip select, and rds_recover holds the droop pin for 128 clocks
after a droop when recover is high (doc/datasheet.md, Modes). rds_keep stays on vdd with the synchroniser, the
clamped strobes and data of those latches and the kept-trim multiplexer, so the pins trim[3:0] show the kept
trim, also while a calibration runs. A cal_start pulse that begins and ends inside power-down is lost, and one
still high at the release is served after the wake count.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the macro for an integrator, with its pins,
timing, power and main curves.

The core and macro benches simulate the extracted core (rds_core from layout/, signoff's extraction with the
resistor bodies merged) and the extracted rds_retain. The core benches, power_up and pd_current run the
synthesised encoder and rds_keep at transistor level, power_up and pd_current the synthesised controller too.
The whole-macro benches (macro, wakeup) co-simulate the RTL of all three logic blocks in Icarus behind kit
buffers, with rds_retain at transistor level beside them. The cell benches (bcmp_track, trim_sweep, noise)
simulate the schematic cell alone, and the retain bench the extracted rds_retain alone. The model bench fits
the real-number model at each corner to the schematic cell and the extracted core and compares its delay with
the extracted core's. The figures below come from the clean-clone CI run of 57c8679 (`.ci/run` on a fresh clone of that commit
with an empty HOME, CI exit 0, all three configurations SIGNOFF PASS), unless the last column names another
run. The rows that the modes, the eighteen-bit block and rds_recover added or moved name the clean-clone CI
run of c168f28, which failed (see below), or the `signoff sim` runs after it. Rows at every corner give tt,
slow, fast, sf and fs in that order, and the others are at tt unless the row says otherwise.

| Row | Limit | Figure | Run |
|---|---|---|---|
| core_delay, drawn core, 1.2 V to 1.0 V | at most 10 ns | 2.11, 3.20, 1.39, 1.99, 2.23 ns, extracted | `signoff sim signoff/rds_core.toml core_step` at b09a740 |
| detect_delay | at most 10 ns | 2.52, 3.76, 1.69, 2.39, 2.66 ns, extracted | CI run of c168f28, sf from b09a740 |
| flag_hold, fast | at least 100 ns | 309 ns, extracted | CI run of c168f28 |
| min_droop, after calibration | at most 130 mV | 80.1, 78.1, 63.5, 81.1, 80.1 mV, extracted | CI run |
| min_droop_mismatch, 30 draws at tt | at most 130 mV | 64.5 to 89.8 mV over the draws | CI run |
| min_droop_pretrim, at code 8 | printed | 80.1, 78.1, 83.0, 81.1, 80.1 mV | CI run |
| ramp_no_flag | 0 flags | 0 at every corner | CI run |
| active_current, tt | at most 60 uA | 41.4 uA | CI run |
| calibration_accepted | 1 | 1 at every corner | CI run |
| detect_delay_low, 1.08 V to 0.9 V | at most 10 ns | 3.47, 6.01, 2.05, 3.43, 3.43 ns, extracted | CI run of c168f28, slow from b09a740 |
| function_corners | 0 errors | 0 at every corner | CI run |
| pd_current, fast | at most 1 uA | 0.636 uA (rds_keep 0.414, core 0.133, inputs 0.084, rds_retain 0.003, header 0.002) | CI run of c168f28, split from `signoff sim` at 0ab998a |
| power_up, slow and fast | 0 errors | 0 and 0 | CI run of 8b51d4c |
| power_up_charge, slow | at most 20 ns | 18.1 ns | CI run of 8b51d4c |
| power_up_dip, slow and fast | at most 10 mV | 0.68 and 2.02 mV | CI run of 8b51d4c |
| wake_time, slow, 19.2 MHz | at most 10 us | 8.43 us (3.24 us at 50 MHz) | CI run |
| wake_code, slow | 0 errors | 0 | CI run |
| function_typ, whole macro | 0 errors | 0, trim 8, cal_ok high, ready 3.24 us after pd fell | CI run |
| model_agreement, delay error | at most 20% | 0.72, 0.20, 0.75, 1.04, 0.33%, model against extracted | CI run |
| model_tau, fitted time constant | 165 to 500 ns | 326, 493, 187, 362, 273 ns, model fitted to extracted | CI run |
| logic_bench | 0 failures | 0 of 32459 checks, RTL around the model and rds_retain's model | CI run of 8b51d4c |
| logic_reset | 0 unknown outputs | 0, synthesised netlists | CI run of 8b51d4c |
| flow_drc | 0 violations | 0 (route DRC, antennas, kit DRC, electrical) | CI run of 8b51d4c |
| flow_setup, slow and fast, 5% derate | at least 0 ns | 0.327 ns | CI run of 8b51d4c |
| flow_hold, slow and fast, 5% derate | at least 0 ns | 0.051 ns | CI run of 8b51d4c |
| retain_write, rds_retain alone | at most 20 ns | 3.74, 7.22, 2.62, 4.81, 5.27 ns, extracted, eighteen bits | CI run of c168f28 |
| retain_hold, rds_retain alone | 0 errors | 0 at every corner, extracted | CI run of c168f28 |
| retain_leak_one and retain_leak_zero, fast | printed, aim 2 nA a bit | 0.86 and 0.20 nA a bit, extracted | CI run of c168f28 |
| antenna, both drawn blocks | 0 violations | 0 and 0 | CI run of c168f28, `make antenna` |
| sense_trip, sense 01, 1.2 V | at most 50 mV | 37, 35, 24, 38, 38 mV at codes lo + 1, extracted | CI run of c168f28 |
| sense_trip_mismatch, 30 draws at tt | at most 50 mV | 23 to 42 mV over the draws | CI run of c168f28 |
| sense_over_trip, sense 10, 1.2 V | at most 50 mV | 42, 21, 39, 41, 43 mV at codes hi - 1, extracted | CI run of c168f28 |
| sense_over_trip_mismatch, 30 draws at tt | at most 50 mV | 23 to 44 mV over the draws | CI run of c168f28 |
| sense_ramp and sense_switch | 0 flags | 0 at every corner | CI run of c168f28, slow from b09a740 |
| sense_drift, sense_drift_trip, sense_drift_over_trip, tt | 0 flags, at most 50 mV | 0, 40 mV, 43 mV at -20 and 105 C after a calibration at 27 C | CI run of c168f28 |
| recover_hold, tt and slow | 0 errors | 0 and 0 | `signoff sim ... recover --corner tt,slow` on the deck of c168f28 |
| recover_release, tt and slow | at most 20 ns | 0.25 and 0.42 ns, worst of three droops | `signoff sim ... recover --corner tt,slow` on the deck of c168f28 |
| recover_rearm, tt and slow | 0 errors | 0 and 0 | `signoff sim ... recover --corner tt,slow` on the deck of c168f28 |
| fine trips over 1,000 draws, model | printed | droop 26.4 to 46.9 mV, overshoot 22.5 to 43.0 mV | `make model-fine` on the working tree of 1701c44 with the modes' logic |
| threshold_noise, an estimate from .noise | printed | 232, 203, 297, 198, 276 uV rms, schematic | CI run |
| code levels, droop | printed | 84, 228, 380 and 588 mV, extracted | CI run, tt |
| code levels, overshoot | printed | 92, 252 and 420 mV, extracted | CI run, tt |
| threshold sigma, 100 draws | printed | 3.52 mV | `make mismatch` |
| calibration over 1,000 draws, model | printed | cal_ok in 100%, also with 0.297 mV rms of threshold noise, smallest droop 78.4 mV mean, 97.7 mV highest | `make model-calibration` and `make model-calibration-noise` at 63c7805 |

The code levels run at tt in CI, since they carry no limit, and `make code-levels` runs the other four
corners. There code_levels stops with 'timestep too small' at slow, so the slow levels have no value
(doc/design_notes.md, Benches). The crossings, the records on the model and the notes on the flow are in
doc/design_notes.md. All five planted faults were caught in the CI run of 8b51d4c: the long node capacitor by
dwell_step_residual, the small tap capacitors by model_tau, the midpoint rounded up and the recovery count
that a second droop does not restart by logic_bench, and the shorted trim bar by the core's LVS.
signoff/pending lists one item, ci_time, below.

## Running it

The project needs the sign-off command `signoff`, installed on the machine, which judges every figure against
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | Builds everything from source, runs the project's own tests and the antenna check, then `signoff run` on signoff/rds.toml, signoff/rds_core.toml and signoff/rds_retain.toml side by side, and prints signoff/pending |
| `make macro` | Runs the whole macro at the typical corner (wake, calibration through the co-simulated logic, droop and overshoot steps) |
| `make layout`, `make extracted` | Draws rds_core and rds_retain in Magic into build/layout with their LEFs, and extracts the core with the resistor bodies merged |
| `make antenna` | The kit's KLayout antenna rules on both drawn blocks, which fails on any violation |
| `make retain-liberty` | Runs rds_retain's bench at slow and fast and writes the bit's Liberty and the structural rds_retain into flow/ |
| `make crossings` | The shortest bench of each block at the crossings of the ranges, outside CI (doc/design_notes.md) |
| `make mismatch` | 100 mismatch draws of trim_sweep at tt, outside CI |
| `make code-levels` | code_levels at slow, fast, sf and fs, outside CI |
| `make logic-test` | The logic bench around the model and the reset test of the synthesised logic, as the logic bench of the sign-off runs them |
| `make flow` | The OpenROAD flow of rds_ctrl, rds_recover, rds_encoder and rds_keep and the timing of their assembly with rds_retain, into build/flow |
| `make model-records` | The model bench at tt, then on the model the calibration over 1,000 mismatch draws, without and with threshold noise on every decision (`make model-calibration-noise`), the droop map, the fine trips over the same draws (`make model-fine`) and the recovery hold over droop depth and duration (`make model-recover-map`), outside CI |

`.ci/run` installs what the tests need and calls `make test`. The clean-clone CI run of ee5d371 (`.ci/run` on
a fresh clone beside the locked limits, with an empty HOME) passed in 5101 s and 624 CPU minutes, with SIGNOFF
PASS on all three configurations and the lock compared. Its longest bench was the whole-macro bench at 3479 s,
then wakeup at 2815 s, and the recovery runs at slow, which start when the macro bench ends, finished last.
The clean-clone CI run of 8b51d4c had passed in 4320 s with the macro bench at 50 minutes. The two commits
differ only in the model cell's noise code, which the macro bench does not use, so the 781 s between them is
the machine's speed on the day. Both runs are over the 30 minutes that CI aims at, which signoff/pending lists
as ci_time. The clean-clone CI run of c168f28, the first with the modes, failed on five runs that found no
operating point, which the 1 Tohm shunt of b09a740 in the core fixtures mended (doc/design_notes.md, Operating
points with the new droop gate). The clean-clone CI run of 57c8679, before the modes, passed in 2189 s.

`signoff run --release` was tried on the macro's and the core's configurations at a10f102, with the lock compared. Both ended SIGNOFF
PASS: signoff/rds.toml with its rows in 1704 s and its three faults in 162 s, signoff/rds_core.toml beside it.

## Files

| Path | Contents |
|---|---|
| xschem/ | Schematics and symbols of rds_bcmp, rds_divider, rds_header and rds_retain with its bit, netlisted by xschem into build/ |
| spice/ | rds_core, rds_top, rds_logic (the synthesised logic of both domains) and its d_cosim stand-in |
| rtl/ | rds_ctrl, rds_recover, rds_encoder, rds_keep and rds_logic, which joins them, in SystemVerilog |
| model/ | The real-number model of the core and of the macro, the behavioural model of rds_retain, the model's bench (model/bench.py) and the benches of its records |
| flow/ | The OpenROAD flow script of the logic, its configuration, constraints and timing of the assembly, and the Liberty of the retention bit that scripts/retain_liberty.py generates |
| layout/ | The Magic scripts of rds_core and rds_retain, the GDS clean-up, the extraction configuration and the antenna check |
| benches/ | One ngspice deck for each row, the shared trim search and the core and macro fixtures |
| scripts/ | Synthesis, the conversion of its netlists to SPICE, the check of the co-simulation's port order, the retention bit's Liberty, the merge of the extracted resistor bodies and the layout plot |
| signoff/ | The locked limits, the three configurations and the open items |
| sweeps/ | The configurations of the crossings and of the mismatch record |
| mk/ | The make rules of the logic, layout, extraction and sweeps |
| tests/ | The logic bench and reset test, the planted faults and the tests of the project's own scripts |
| doc/ | The datasheet and its plots, the design review table and the design notes |

![rds_core layout](doc/rds_core_layout.png)

![rds_retain layout](doc/rds_retain_layout.png)

doc/rds_core_layout.png and doc/rds_retain_layout.png are made by scripts/layout_png.py from
build/layout/rds_core.gds and build/layout/rds_retain.gds.
