Design review
=============

The plan of the sensor was reviewed before any design work by working concrete failing cases through it by
hand. A second reading of the plan added cases 11 to 14. Two later changes of architecture got the same kind
of review: the resistive VDD/2 string of the cell (D1 to D5) and the two power domains of the logic (P1 to P7).
Each row gives the case, its severity, what we changed and which test or run covers it now. Rows marked *open*
are on the pending list with the reason.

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
     - Two sweeps must agree, but for one code at either window end that a third sweep decides, or the
       calibration fails and the trim in use is kept.
     - logic_bench row, a droop and an overshoot at each window edge
   * - R6
     - pd during calibration, or cal_start in power-down, lets ready rise with a stale trim and no failure shown.
     - serious
     - cal_ok replaces cal_fail. It is low from reset and cal_start and rises only when a calibration completes.
     - logic_bench row, pd during calibration and cal_start in power-down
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
     - trim_sweep prints the pre-trim offset. logic_bench row, truncated and absent windows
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
     - The models configuration lists the drawn core with its layout, so droop_step, droop_low and every other
       bench that instantiates the core simulate it extracted, with the encoder, header and clamps of the macro.
       core_step keeps the row on the core alone.
     - detect_delay, detect_delay_low and flag_hold rows on the extracted core, core_delay row
   * - 13
     - pd rising while clk is high makes an extra active edge in the cycle that loads a new trim, while pd resets
       the state feeding the trim registers. The kept trim can mix into 0 or 15.
     - serious
     - The new trim goes into an idle second register. A flop that pd does not reset selects it one clock later,
       and cal_ok rises one clock after that.
     - logic_bench row, rising pd in the loading cycle
   * - 14
     - After a failed calibration the cells return from code 15 to the old trim, and ready rises before the
       VDD/2 node has settled, passing a false flag.
     - serious
     - After a failed calibration the old trim is restored and ready waits one dwell (16 clocks since the dwell
       was cut, see P-rows below).
     - logic_bench row, ready after a failed calibration
   * - 15
     - At fs an edge code sits 0.18 mV from its tap against 276 uV rms of noise, so sweeps disagree.
     - minor
     - A third sweep decides codes where two sweeps differ by one at a window end.
     - logic_bench edge_noise case
   * - D1
     - The upper node capacitor had its bottom plate on the VDD/2 node, so after extraction its bottom-plate
       parasitic would land on the node toward vss and move rho.
     - minor
     - All four capacitors of the cell (the VDD/2 node pair and the master-output pair) have their top plates on
       the node and their bottom plates on the rails, in the schematic and in the layout.
     - core_step prints rho of the cell on tap 7 after extraction
   * - D2
     - rho was read only on the VDD/2 node, while the slave threshold follows 0.58 of a fast step.
     - minor
     - bcmp_track now freezes the state 5 ns and 50 ns after a step and finds where the slave then switches. The
       master-output capacitors are split 3:1 toward vdd, so the master output follows about its DC slope of 0.7
       at once, and the threshold follows 0.52 to 0.57 of a fast step where it followed 0.57 to 0.59. The
       code_levels bench prints the droop and overshoot at which each cell flips.
     - bcmp_track share rows at every corner and at the crossings, code_level rows
   * - D3
     - The threshold sigma came from 20 draws, whose upper bound passes the 4.5 mV budget line.
     - minor
     - ``make mismatch`` runs trim_sweep over 100 draws at tt, and the design notes record the sigma.
     - make mismatch, recorded in the design notes
   * - D4
     - With wcs resistors and ff devices at -20 C the VDD/2 node settles with about 101 ns, not 85 ns.
     - minor
     - The dwell is set against the worst crossing and the largest code change. trim_sweep prints the node's error
       one 16-clock dwell after the 7-to-8 step and after the 15-to-0 jump.
     - dwell_step_residual row at every corner, crossing runs of trim_sweep
   * - D5
     - The VDD/2 string draws 0.94 uA a cell against the plan's 0.5 uA line.
     - minor
     - The active budget is restated at 5.5 uA a cell.
     - active_current row
   * - P1
     - Ten kit flops, the load and trim multiplexers, AND2 clamps and the drivers kept in power-down come to about
       1.03 uA, so the macro leaks about 1.3 uA.
     - serious
     - rds_keep holds only ten kit latches written by clamped strobes, the power-up synchroniser, NAND2 and NOR2
       clamps and four multiplexers for the kept trim. The trim multiplexer of the cells sits in rds_ctrl on
       vdd_sw. The always-on cells were counted from the Liberty before the RTL was written.
     - pd_current row, and its split run per block
   * - P2
     - The switched flops can power up at FINISH or CHECK with their own release at 00, so ready rises early or a
       random code is committed.
     - serious
     - The switched domain's only reset is the always-on synchroniser, which pd and rst_n hold. A transistor-level
       bench starts from forced bad states, and the logic bench deposits unknown and random values in every
       switched register while pd is high.
     - power_up row at slow and fast, logic_bench row
   * - P3
     - A cal_start already high at the release leaves a synchroniser preset of ones, sees no edge, and ready later
       rises with the old trim and cal_ok high.
     - serious
     - The cal_start synchroniser resets to zero, so a request still high at the release is served after the wake
       count.
     - logic_bench row, cal_start across the pd fall and raised in power-down
   * - P4
     - The detection benches read an encoder on vdd with ready from a driver, while the macro's pins come through a
       switched encoder and an always-on clamp.
     - serious
     - The core benches' fixture puts the synthesised encoder on vdd_sw behind the header and reads droop and over
       through rds_keep's clamps, as rds_top does.
     - detect_delay, detect_delay_low, flag_hold and function_corners rows
   * - P5
     - A synchroniser on the raw clock pin would toggle in power-down, and always-on flops on the NAND2 output
       would keep toggling after ready.
     - minor
     - The synchroniser runs on the NAND2 output, and the kept bits are latches written by strobes.
     - pd_current row with clk at 50 MHz
   * - P6
     - With no decap cells in the flow, every clock edge's charge would come through the header.
     - minor
     - rds_header carries MOS decoupling of about 4 pF on vdd_sw, so the header carries the average current. Its
       first width charged vdd_sw in 34.6 ns at slow, over one 50 MHz clock, so it is now 75 um wide.
     - power_up_charge and power_up_dip rows, macro bench
   * - P7
     - A transistor-level power-up run to ready would take about an hour a corner.
     - minor
     - The power_up bench runs 200 ns from forced states and reads the pins and inner nets.
     - CI time

Review of the retention block and the modes
-------------------------------------------

The plan for the modes and a second rail got one more review, which found that their always-on cells would
not fit the power-down row beside the ten kit latches. Its first fix, the drawn retention block, is built, and
so are the two modes (M1, M4, M5). The findings that concern the second rail (M3, M6) wait for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - Power-down at ff, 1.32 V, 105 C with the planned additions: the measured 0.856 uA plus a second core,
       more clamps, input buffers and level shifters comes to about 1.19 uA against 1 uA.
     - serious
     - The kept bits moved from ten kit latches into rds_retain, a drawn block of thick-oxide latches. Its
       split line measured 0.0016 uA for ten bits, and the macro 0.553 uA in all. With eighteen bits, the
       modes' clamps and three more input buffers the macro measured 0.636 uA, rds_retain 0.003 uA of it.
     - pd_current with its split run (pd_share_retain), retain_leak_one and retain_leak_zero on the extracted
       block
   * - M1
     - A fine droop trip taken one code below the centred midpoint still gives 60 to 70 mV, since one code
       moves the trip by about 20 mV and the centred trip varies with the mismatch of cells 7 and 8.
     - serious
     - Each bank keeps the window's edge distances beside its midpoint, and sense 01 and 10 apply lo + 1
       and hi - 1 (rtl/rds_ctrl.sv). The fine trips measured 24 to 38 mV (droop) and 21 to 43 mV
       (overshoot) over the corners, and at most 46.9 and 43.0 mV over 1,000 model draws.
     - sense_trip and sense_over_trip with 30 draws each, sense_ramp, sense_switch, sense_drift and
       sense_drift_trip, ``make model-fine``
   * - M4
     - A hold released only by over at the centred trip lets most real droops hold for the full count, and
       the plan's figures for the release were wrong.
     - serious
     - The hold is 128 clocks after the last rise of therm[3], released early by a rise of over
       (rtl/rds_recover.sv). The datasheet states the hold and the release in those terms, with the model's
       release times (0.84 tau held for 150 mV at sense 00).
     - recover_hold, recover_release and recover_rearm at tt and slow, the logic bench's full count,
       ``make model-recover-map``
   * - M5
     - The planned rows as separate decks would add about 500 CPU minutes to CI.
     - serious
     - The fine trips share droop_min's trim search, the ramp run carries the fine ramps and the sense
       changes, and the recovery rows start from forced states at tt and slow. Each row got a CPU estimate
       first (doc/design_notes.md). The whole CI run still exceeds its 30 minutes, which signoff/pending
       lists.
     - The clean-clone CI time in the README
