# Rebound droop sensor

A clockless, reference-free supply-droop sensor macro for the 1.2 V core rail of an application processor,
on IHP SG13G2. A slow rhigh ladder, its taps held on cap_cmim capacitors, is read by seven buffer-comparator
cells whose VDD/2 threshold follows the rail within gate delays. A droop therefore moves the thermometer code
within nanoseconds, and the code returns to 3 as the taps settle. A small controller wakes the macro after
power-down and centres a common four-bit trim between the 7/15 and 8/15 taps while the rail is static.

```
 vdd ──┬──────────────┬───────────────────────────────────────────┐
       │ rds_divider  │ rds_bcmp x7 (taps 4 to 10)                │
 pd ──►│ 15 x rhigh   │  VDD/2 string with trim segments          │
       │ 14 x cmim    │  master ─► slave ─► buffer ───────────────┼──► qb[6:0]
       │ top switch   │  pd: string cut, inputs parked            │
       └─ tap[4..10] ─┘                                           ▼
 clk ──► NAND2(clk, pdb) ──► rds_ctrl ── trim[3:0] ──► core   rds_encoder ──► therm[6:0], code[2:0],
 rst_n, cal_start, pd ──►    (RTL)   ──► ready, cal_ok ─────►  (kit cells)     droop, over, ready
                        rds_top: core, encoder, controller, clock NAND2, kit input buffers
```

## Results

Every figure below comes from the schematic netlists with the kit's models, in one `signoff run signoff/rds.toml`
on the second cut of the cell. The wake-up figures come from `signoff sim signoff/rds.toml wakeup --corner slow`
on the same netlists. Rows at every corner give tt, slow, fast, sf and fs in that order.

| Row | Limit | Figure | Status |
|---|---|---|---|
| detect_delay, 1.2 V to 1.0 V step to droop flag | at most 10 ns | 2.42, 3.56, 1.69, 2.28, 2.59 ns | met |
| detect_delay_low, 1.08 V to 0.9 V | at most 10 ns | 3.28, 5.55, 2.03, 3.24, 3.30 ns | met |
| min_droop, after calibration | at most 130 mV | 80.1, 78.1, 64.5, 80.1, 79.1 mV | met |
| min_droop_mismatch, 30 samples at tt | at most 130 mV | 61.5 to 89.8 mV | met |
| min_droop_pretrim, at code 8 | printed | 80.1, 78.1, 82.0, 80.1, 79.1 mV | stretch |
| min_droop_stretch | at most 100 mV | as min_droop | stretch, met |
| flag_hold, fast | at least 100 ns | 298 ns | met |
| ramp_no_flag | 0 flags | 0 at every corner | met |
| active_current, tt | at most 60 uA | 41.8 uA | met |
| pd_current, fast | at most 1 uA | 3.69 uA | open |
| wake_time, slow, 19.2 MHz | at most 10 us | 8.43 us (3.24 us at 50 MHz) | met |
| wake_code, slow, 19.2 and 50 MHz | 0 errors | 0 | met |
| function_typ, whole macro at tt | 0 errors | not yet measured to its end, see doc/design_notes.md | not yet seen |
| function_corners | 0 errors | 0 at every corner | met |
| calibration_accepted | 1 | 1 at every corner | met |
| model_agreement, logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | | not built | open |

The cell benches print what the budgets assume. The largest trim step is 10.6, 9.6, 11.5, 9.5 and 9.4 mV and
the span of the 16 codes is 157, 142, 157, 142 and 137 mV. The VDD/2 node follows 0.496 to 0.509 of a
200 mV fall 5 ns after it, and the slave couples 0.013 to 0.017 of a step onto its tap. Open items and their
reasons are in signoff/pending, design failures in doc/design_notes.md and the review in
doc/design_review.rst.

## Running it

The project needs the sign-off command `signoff`, installed on the machine, which judges every figure against
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make macro` | Builds the netlists and runs the whole macro at the typical corner (wake, calibration through the co-simulated controller, droop and overshoot steps) |
| `make test` | Builds everything from source, runs the directed controller test, `signoff run signoff/rds.toml`, prints signoff/pending and runs the project's own tests |

`.ci/run` installs what the tests need and calls `make test`. On this 8-core machine a clean-clone run spends
about 2 minutes building and testing the logic and about 17 minutes on every bench but two. The co-simulated
macro and wakeup benches start last. The wakeup bench took 23.5 minutes of CPU time, and a copy of the macro
bench cut at 20.5 us took 32, which puts the whole macro near 55, so a whole run takes about 75 to 80 minutes,
over the 30 minutes that CI aims at.

## Files

| Path | Contents |
|---|---|
| xschem/ | Cell schematics and symbols (rds_bcmp, rds_divider), netlisted by xschem into build/ |
| spice/ | rds_core, rds_top and the d_cosim wrapper of the controller |
| rtl/ | rds_ctrl and rds_encoder in SystemVerilog |
| benches/ | One ngspice deck for each row, the shared trim search and the core fixture |
| scripts/ | Yosys synthesis and the conversion of its netlists to SPICE with the kit's port order |
| signoff/ | The locked limits, the project's configuration and the open items |
| tests/ | The directed controller test and the tests of the project's own scripts |
| doc/ | The design review table and the design notes |
