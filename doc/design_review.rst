Design review
=============

The plan of the sensor was reviewed before any design work by working concrete failing cases through it by
hand. A second reading of the plan added cases 11 to 14. Each row gives the case, its severity, what we changed
and which test or run covers it now. Rows marked *open* are on the pending list with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-down current at ff, 1.32 V, 105 C with clk at 50 MHz. A buffered clock and a kit clock gate would
       keep toggling in power-down, 0.8 to 1.7 uA against the 1 uA limit.
     - serious
     - The clk pin goes straight into one NAND2 with pdb (``spice/rds_top.spice``). pd holds the controller
       flops other than trim and status in reset, with a synchronised release. Bench drivers run from their own
       supply.
     - pd_current row, synthesised controller at transistor level, clk at 50 MHz
   * - R2
     - A 3 um2 slave PMOS couples about 5% of a droop onto the tap, which lifts the trip to 132 to 137 mV and
       cuts the flag hold at fast.
     - serious
     - The slave's matching area is in its NMOS and its PMOS gate stays near 1 um2.
     - bcmp_track prints the kick. min_droop, flag_hold and detect_delay rows
   * - R3
     - A 1.2 V to 0.9 V step reads the wrong code when the VDD/2 node follows anything but half of the step
       (code 6 at rho 0.7).
     - serious
     - Matched capacitors from the VDD/2 node and the master output to vdd and to vss.
     - function_corners row. bcmp_track prints rho at 5 and 50 ns
   * - R4
     - A diode-connected trim divider's step grows with I/gm to 12 to 15.5 mV when hot, and the rounding error
       pushes the trip past 130 mV.
     - serious
     - Trim set by a ratio of like resistors. The cell's VDD/2 divider is a string of rhigh bars whose binary
       trim segments are shorted by switches at the rails, so the step is VDD times a resistance ratio. This
       replaces the two-PMOS divider of the plan, because diode legs could not hold both bounds (design notes,
       Buffer-comparator cell). The midpoint rounds toward the lower threshold.
     - trim_sweep prints the step and span at every corner. min_droop row
   * - R5
     - A droop during the sweep widens the valid window, and a calibration one step high passes.
     - serious
     - Two sweeps must agree, or the calibration fails and the trim in use is kept.
     - Directed controller test, a droop and an overshoot at each window edge
   * - R6
     - pd during calibration, or cal_start in power-down, lets ready rise with a stale trim and no failure shown.
     - serious
     - cal_ok replaces cal_fail. It is low from reset and cal_start and rises only when a calibration completes.
     - Directed controller test, pd during calibration and cal_start in power-down
   * - R7
     - A droop from 1.08 V to 0.9 V at slow puts the slave in weak inversion, estimated near 35 ns.
     - serious
     - The case runs at every corner in its own bench and is kept as a row at 10 ns. It gave 5.55 ns at slow
       and 3.28 ns at tt, well under the estimate.
     - detect_delay_low row (droop_low bench)
   * - R8
     - A window that runs off code 0 biases the midpoint by two codes while the calibration reports success.
     - minor
     - The trim span covers both edges, and a window that reaches code 0 or 15 leaves cal_ok low.
     - trim_sweep prints the pre-trim offset. Directed controller test, truncated and absent windows
   * - R9
     - 128 wake-up clocks at 50 MHz are only 1 to 4% over five time constants at slow.
     - minor
     - 160 clocks, 3.2 us at 50 MHz and 8.3 us at 19.2 MHz.
     - wakeup bench at 19.2 and 50 MHz
   * - R10
     - The wake-up code was checked only at the slowest clock, and the ramp went to one end only.
     - minor
     - wakeup runs at both ends of the clock range, ramp to both ends of the supply range and back.
     - wakeup and ramp benches
   * - 11
     - The benches' trim search applied only the midpoint rule. At slow with a +25 mV offset the controller
       refuses a window that touches code 0 and keeps code 8 (a 141 mV trip), while the bench reports 72 mV.
     - serious
     - The shared trim search applies every acceptance rule of the controller and measures at code 8 when the
       controller would refuse. Each bench prints whether the search was accepted.
     - calibration_accepted row on droop_min at every corner
   * - 12
     - The flag hold and the delay to the droop flag are never measured after extraction. core_step stops at the
       core's droop bit.
     - serious
     - core_step will run the trim search on the extracted core with the synthesised encoder and its load, and
       measure at the droop flag. A 100 ns hold row at fast, 105 C joins it.
     - *open*, the core is not drawn yet
   * - 13
     - pd rising while clk is high makes an extra active edge in the cycle that loads a new trim, while pd resets
       the state feeding the trim registers. The kept trim can mix into 0 or 15.
     - serious
     - The new trim goes into an idle second register. A flop that pd does not reset selects it one clock later,
       and cal_ok rises one clock after that.
     - Directed controller test, rising pd in the loading cycle
   * - 14
     - After a failed calibration the cells return from code 15 to the old trim, and ready rises before the
       VDD/2 node has settled, passing a false flag.
     - serious
     - After a failed calibration the old trim is restored and ready waits one 32-clock dwell.
     - Directed controller test, ready after a failed calibration
