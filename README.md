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

RESULTS_TABLE

## Running it

The project needs the sign-off command `signoff`, installed on the machine, which judges every figure against
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make macro` | Builds the netlists and runs the whole macro at the typical corner (wake, calibration through the co-simulated controller, droop and overshoot steps) |
| `make test` | Builds everything from source, runs the directed controller test, `signoff run signoff/rds.toml`, prints signoff/pending and runs the project's own tests |

`.ci/run` installs what the tests need and calls `make test`. CI_TIME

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
