# Rebound droop sensor, datasheet

The rebound droop sensor is a hard macro that watches the 1.2 V core rail it sits on and raises a droop flag
within a few nanoseconds of a supply droop, so that the clock generator can stretch cycles before timing
fails. It needs no reference voltage and no clock in the detection path.

A fifteen-segment rhigh ladder between vdd and vss holds its taps on cap_cmim capacitors, so the taps follow
the rail with a time constant of about 190 to 490 ns. Seven buffer-comparator cells read taps 4 to 10. Each cell
switches near VDD/2, and that threshold follows the rail within gate delays. At rest tap k sits at k/15 of
vdd, so the cells on taps 8 to 10 read high and the code is 3. A droop of dV lowers every threshold by about
dV/2 at once while the taps hold, so the cell on tap 7 flips once the droop passes about 80 mV, tap 6 near
240 mV, and so on. The code returns to 3 as the taps settle, because the rest code is ratiometric. An
overshoot clears taps 8 to 10 the same way.

A common four-bit trim moves every threshold in steps of about 10 mV. A small controller centres it between
the 7/15 and 8/15 taps on request, while the rail is static, and keeps it through power-down.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Monitored rail and ground, 1.08 to 1.32 V static, down to 0.9 V in droops |
| clk | in | Clock for wake-up and calibration, 19.2 to 50 MHz. It may run in power-down, where it only reaches one NAND2 |
| rst_n | in | Asynchronous reset of all logic, active low. Sets the kept trim to 8 and clears cal_ok |
| pd | in | Power-down, active high. Cuts the cell dividers and the ladder at once |
| cal_start | in | A rising edge requests a calibration |
| sense[1:0] | in | Trip select. 00 and 11: centred trips, the specification's behaviour. 01: fine droop trip. 10: fine overshoot trip. Acts only while ready and cal_ok are high |
| recover | in | Overshoot-recovery mode. Low: the specification's flags. High: droop is held after a droop (Modes) |
| therm[6:0] | out | therm[i] is high while tap 4+i is above its cell's threshold |
| code[2:0] | out | Number of ones in therm: 3 at rest, 4 to 7 for droops, 2 to 0 for overshoots |
| droop | out | therm[3] while ready is high, or held after a droop while recover is high |
| over | out | Inverse of therm[4] while ready is high |
| ready | out | The code is valid. Low in power-down, during wake-up and during calibration |
| cal_ok | out | The trim in use comes from a completed calibration of the last request |
| trim[3:0] | out | Kept trim of the selected bank, kept through power-down. A fine code of sense 01 or 10 does not show here |

Every output but trim[3:0] and cal_ok reads low in power-down. therm, code, droop and over are asynchronous
to clk, and so are sense and recover, which may change at any time.

## Operating conditions

| Parameter | Range |
|---|---|
| Rail, static | 1.08 to 1.32 V |
| Rail, in a droop | down to 0.9 V |
| Junction temperature | -20 to 105 C |
| clk | 19.2 to 50 MHz |
| Rail slew without a flag | up to 10 mV/us |

## Operation

**Wake-up.** After pd falls the switched supply of the controller charges within one clock, a synchroniser
releases the controller two clocks after pd, and it counts 160 clocks for the taps to settle before it
raises ready. That is 162 clocks in all, 3.24 us at 50 MHz and 8.44 us at 19.2 MHz. The clock is then gated
inside the controller.

**Calibration.** A rising edge on cal_start, synchronised to clk, starts the search. ready falls and the trim
pins keep the old trim while the controller sweeps the core's trim from 0 to 15 twice, 16 clocks a code,
reading the cells on taps 7 and 8. A code is valid when tap 7 reads low and tap 8 reads high. The valid codes
must be contiguous and must not touch code 0 or 15. A cell whose threshold lies within its noise of its tap
reads its code either way, so the second sweep may find the window one code longer or shorter at either end.
The controller then keeps the codes valid in both sweeps and sweeps a third time, where each disputed code
joins the window if it reads valid, so every code counts as two sweeps out of three read it. Any other
difference between the sweeps fails the calibration. The midpoint of the window, rounded toward the lower
threshold, must read valid on a final check. The new trim then goes into the idle bank, the bank select moves
one clock later, cal_ok rises one clock after that, and ready rises on the next clock. That is about 534
clocks in all, 10.7 us at 50 MHz and 27.8 us at 19.2 MHz, and 790 clocks, 15.8 us and 41.1 us, with a third
sweep. A calibration that fails keeps the old trim, leaves cal_ok low and raises ready one dwell later. A
cal_start during the wake count is served after it, and one that begins and ends in power-down is lost. At 50
MHz a window that starts at code 1 usually fails, since the VDD/2 node is still a few mV off one dwell after
the trim jumps from 15 back to 0, and it fails safely.

**Power-down.** pd cuts the cells' dividers, parks their inputs and opens the ladder's top switch at once. The
controller, the recovery hold and the encoder lose their supply. The two trim banks with their window-edge
distances, the bank select and cal_ok are kept in rds_retain, a drawn block of eighteen thick-oxide latches
on vdd, which rst_n sets to trim 8, distances of 3 and cal_ok low.

## Modes

**Trip select.** A calibration keeps, beside the midpoint m of the valid window, the distances of its lowest
and highest valid codes lo and hi (m - lo and hi - m, each kept from 2 to 5). With sense 01 the core runs at
lo + 1, where the cell on tap 7 has only one to two trim steps of margin, so the droop trip falls to about
25 to 47 mV. With sense 10 it runs at hi - 1 and the overshoot trip falls the same way. The fine code moves
the other flag's trip up by about as much, so with sense 10 the droop trip can pass the specification's
130 mV, and with sense 01 the overshoot trip reaches about 170 mV. sense 00 and 11 give the centred trim and
the specification's trips. The fine code applies only while ready and cal_ok are high, so calibration and
an uncalibrated macro always run at the centred trim, and trim[3:0] always shows the kept midpoint. A
change of sense moves the threshold by one to three trim steps within about 100 ns and raises no flag at
rest. A window narrower than five codes, which needs about twice the specified trim step, would keep a
distance of 2 where the true one is smaller, and its fine code would then sit on or past the window's
edge.

**Overshoot recovery.** The taps forget a held droop: after a step the droop pin falls about one ladder time
constant later while the rail may stay low. With recover high, a rise of therm[3] sets a hold at once
through a flop clocked by therm[3] itself, and droop stays high until 128 clocks after the last rise of
therm[3] (2.56 us at 50 MHz, 6.7 us at 19.2 MHz). Each new rise restarts the count. A rise of over releases
the hold at once, unless therm[3] is high, so a return that the taps see as an overshoot ends it early.
The hold clears while recover or ready is low, in power-down and at reset. The hold's own clock runs only
while it holds. A droop longer than the count loses its flag before it ends, since the taps have followed
the rail by then.

The return that over sees after a droop of dV held for t is about dV(1 - 1.36 e^(-t/tau)), less for the
tap 8 that over reads, against an overshoot trip of about 88 mV centred or 25 to 45 mV with sense 10. So
a plain return releases a 150 mV droop only after it was held about 0.84 tau at sense 00 (274 ns at tt) and
0.2 tau at sense 10, on the model. Shorter droops hold for the whole count, and a rebound above the rest
level releases any hold within a few ns.


## Results

Each figure says whether it comes from the extracted core, the schematic or the model. Unless the row names
another run, it comes from the clean-clone CI run of 57c8679 (`.ci/run`), which gave every figure that the
run of a10f102 also had the same, except the power-down current, the rail dip at fast and the hold slack. The five corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C), fast (ff, 1.32 V, 105 C), sf (1.08 V, -20 C) and fs (1.08 V, 105 C), and rows
with five figures give them in that order.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Detection delay, 1.2 V to 1.0 V step to the droop pin | at most 10 ns | 2.52, 3.76, 1.69, 2.39, 2.66 ns | extracted core, transistor logic, CI run of c168f28 |
| Detection delay, 1.08 V to 0.9 V step | at most 10 ns | 3.47, 6.01, 2.05, 3.43, 3.43 ns | extracted core, transistor logic, CI run of c168f28 (slow at b09a740) |
| Delay of the drawn core alone to its droop bit | at most 10 ns | 2.11, 3.20, 1.39, 1.99, 2.23 ns | extracted core, `signoff sim` at b09a740 |
| Smallest droop that moves the code, after calibration | at most 130 mV | 80.1, 78.1, 63.5, 81.1, 80.1 mV | extracted core |
| The same, 30 mismatch draws at tt | at most 130 mV | 64.5 to 89.8 mV | extracted core |
| The same, before calibration (code 8) | printed | 80.1, 78.1, 83.0, 81.1, 80.1 mV | extracted core |
| Smallest droop, 1,000 mismatch draws | printed | mean 78.4, sigma 6.2, highest 97.7 mV | model, `make model-records` at a10f102 |
| Calibrations accepted, 1,000 mismatch draws | printed | 100%, also with 0.297 mV rms of threshold noise on every decision | model, `make model-calibration` and `make model-calibration-noise` at 63c7805 |
| Flag hold after a 200 mV step, fast | at least 100 ns | 309 ns | extracted core, transistor logic |
| Flags during a 10 mV/us ramp across 1.08 to 1.32 V | 0 | 0 at every corner | extracted core |
| Code after droop and overshoot steps | 0 errors | 0 at every corner | extracted core |
| Whole macro with its controller, tt | 0 errors | 0, trim 8, cal_ok high | extracted core, co-simulated RTL |
| Wake-up to ready with a correct code, slow, 19.2 MHz | at most 10 us | 8.43 us (3.24 us at 50 MHz), 0 code errors | extracted core, co-simulated RTL |
| Power-up from forced bad states, slow and fast | 0 errors | 0 | extracted core and rds_retain, transistor logic, CI run of 8b51d4c |
| Switched supply charge time, slow | at most 20 ns | 18.1 ns | transistor logic, CI run of 8b51d4c |
| Rail dip at power-up through 1 ohm | at most 10 mV | 0.68 mV slow, 2.02 mV fast | transistor logic, extracted rds_retain, CI run of 8b51d4c |
| Fine droop trip, sense 01, 1.2 V | at most 50 mV | 37, 35, 24, 38, 38 mV | extracted core, CI run of c168f28 |
| The same, 30 mismatch draws at tt | at most 50 mV | 23 to 42 mV | extracted core, CI run of c168f28 |
| Fine overshoot trip, sense 10, 1.2 V | at most 50 mV | 42, 21, 39, 41, 43 mV | extracted core, CI run of c168f28 |
| The same, 30 mismatch draws at tt | at most 50 mV | 23 to 44 mV | extracted core, CI run of c168f28 |
| Fine trips, 1,000 mismatch draws | printed | droop 26.4 to 46.9 mV, overshoot 22.5 to 43.0 mV | model, `make model-fine` |
| Flags in the 10 mV/us ramp at the fine codes, and when sense changes at rest | 0 | 0 at every corner | extracted core, CI run of c168f28 and `signoff sim` at b09a740 (slow) |
| Fine trips at -20 C and 105 C after a calibration at 27 C, tt | at most 50 mV, no flag | 40 and 43 mV, 0 flags | extracted core, CI run of c168f28 |
| Recovery hold, 150 mV droop held 2 us, tt and slow | 0 errors | 0 | extracted core, transistor logic, `signoff sim` on the deck of c168f28 |
| Recovery release, droop pin after over rises, tt and slow | at most 20 ns | 0.25 and 0.42 ns | extracted core, transistor logic, `signoff sim` on the deck of c168f28 |
| Recovery rearm by a second droop, tt and slow | 0 errors | 0 | extracted core, transistor logic, `signoff sim` on the deck of c168f28 |
| Trim step, largest | printed | 10.6, 9.6, 11.5, 9.5, 9.4 mV | schematic cell |
| Trim span, code 0 to 15 | printed | 157, 142, 155, 142, 137 mV | schematic cell |
| Threshold offset at code 8 | printed | -2.1, -3.1, 1.0, -1.8, -3.3 mV | schematic cell |
| VDD/2 node error one dwell after a one-code step | at most 0.5 mV | 0.05, 0.21, 0.002, 0.07, 0.01 mV | schematic cell |
| Threshold sigma, 100 draws at tt | printed | 3.52 mV | schematic cell, `make mismatch` |
| Threshold noise, rms | printed, an estimate | 232, 203, 297, 198, 276 uV | schematic cell, `.noise` |
| Model against transistors, detection delay | at most 20% | 0.72, 0.20, 0.75, 1.04, 0.33% | model against extracted core |
| Ladder time constant fitted by the model | 165 to 500 ns | 326, 493, 187, 362, 273 ns | model fitted to extracted core |
| Logic bench around the model | 0 failures | 0 of 32459 checks | RTL with the model, CI run of 8b51d4c |
| Kept bits, strobe open to a written bit | at most 20 ns | 3.74, 7.22, 2.62, 4.81, 5.27 ns | extracted rds_retain, CI run of c168f28 |
| Kept bits through a droop to 0.9 V and a 300 mV step | 0 errors | 0 at every corner | extracted rds_retain |
| Reset test of the synthesised logic | 0 unknown outputs | 0 | synthesised netlists |
| Routed logic, DRC, antenna and electrical violations | 0 | 0 | OpenROAD flow, kit DRC |
| Routed logic, worst setup slack, slow and fast, 5% derate | at least 0 | 0.327 ns | OpenROAD flow and OpenSTA, CI run of 8b51d4c |
| Routed logic, worst hold slack, slow and fast, 5% derate | at least 0 | 0.051 ns | OpenROAD flow and OpenSTA, CI run of 8b51d4c |

A droop must last long enough for the cell to decide. On the model at tt and code 8, with 200 ps edges, a
droop of 80 mV is flagged once it lasts 37.9 ns, 100 mV after 9.0 ns, 200 mV after 2.2 ns and 400 mV after
1.0 ns, and one of 60 mV is never flagged (`make model-records` at a10f102, doc/design_notes.md).

Threshold noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so we ran `.noise` on one cell held at its trip point and divided the output noise, integrated
from 1 kHz to 10 GHz, by the DC gain from the tap. The calibration record with noise gives every decision of
the model's cells a fresh draw of the largest of these estimates, 0.297 mV rms, every 0.5 ns.

## Power

| Condition | Current | Run |
|---|---|---|
| Active, tt, 1.2 V, 27 C | 41.4 uA, analog core | CI, extracted |
| Power-down, fast, 1.32 V, 105 C, clk at 50 MHz | 0.636 uA (rds_keep 0.414, core 0.133, input buffers 0.084, rds_retain 0.003, header 0.002), macro and logic | CI run of c168f28, split from `signoff sim` at 0ab998a, extracted core and rds_retain, transistor-level logic |
| Kept bits alone, fast, power-down state | 0.86 nA a bit storing 1, 0.20 nA storing 0 | CI run of c168f28, extracted rds_retain |

## Curves

![Code against droop size](code_vs_droop.png)

The code within 20 ns of a held step from 1.2 V, at tt on the extracted core (code_levels). The steps lie near
84, 228, 380 and 588 mV of droop and 92, 252 and 420 mV of overshoot, against 80, 240, 400 and 560 mV by the
divider ratio.

![Detection delay against droop size](delay_vs_droop.png)

Delay from the middle of a held droop step to the cell on tap 7, from the model fitted at each corner (lines),
with the extracted macro's detection delay to the droop pin at 200 mV (points).

![Flag hold](flag_hold.png)

Tap 7 and the threshold of its cell after a 200 mV droop step at the fast corner, from the model, with the
time at which the extracted macro's droop flag fell. The model's droop bit falls between 275 and 280 ns, about
30 ns earlier than the extracted macro's flag (sampled every 5 ns).

![Trim sweep](trim_sweep.png)

Threshold of one cell at each trim code and corner, on the schematic cell at the corner's supply
(trim_sweep). slow, sf and fs all run at 1.08 V and lie on top of each other.

![Core layout](rds_core_layout.png)

The drawn core: the ladder in one row with a dummy segment at each end, seven cells between two dummy cells
with the cells on taps 7 and 8 in the middle, and the tap capacitors over the cells.

The plots are generated by scripts/datasheet_plots.py from the figures of the CI run of a10f102 and from the
model with the parameters that its bench fitted in that run (`python scripts/datasheet_plots.py
build/signoff/rds` after a `signoff run`, with matplotlib installed). doc/rds_core_layout.png is made by
scripts/layout_png.py.
