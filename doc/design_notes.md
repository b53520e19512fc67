# Design notes

Each failure met while building the sensor, with its cause and the fix. Figures name the bench and corner
that gave them.

## Buffer-comparator cell

- **Trim step at fast (first cut, attempt 1 of R4).** The first cut used diode-connected PMOS trim legs. Their
  step follows the divider's I/gm, near n kT/q at slow and Vov/2 at fast, and it grew 2.6 to 3.5 times from
  slow to fast (trim_sweep: largest step 32.6 mV at fast against at most 15 mV, span 127 mV at slow). The
  binary weights were also far from linear, with 1.8 mV at the 7-to-8 step at fast. A hand estimate shows that
  no diode leg meets both bounds, since even in weak inversion the end steps of the log law are much larger
  than the middle ones. We moved to legs set by a ratio of like resistors in the second cut.
- **Degenerated trim switches.** Long switches (30 and 60 um) brought the fast-to-slow step ratio to 1.6, but
  the VDD/2 node then followed only 0.24 of a falling step at 5 ns, because the leg nodes sat behind megaohm
  switches with large channel capacitance. We went back to short switches.
- **Master sized like a logic gate.** A master with the NMOS stronger than the PMOS sat at 60 mV with VDD/2 on
  its input, and the cell drew 75 uA. The PMOS W/L is now about seven times the NMOS W/L, with a long NMOS, so
  the master balances near mid-rail at about 1.5 uA a branch.
- **Cell current (first cut).** The tap-7 and tap-8 cells drew 9.3 uA each at tt, 1.2 V, 27 C, of which 4.2 uA
  was the VDD/2 divider and its legs against a 0.5 uA line. Seven such cells and the ladder come to about
  70 uA against the 60 uA limit.
- **Resistive VDD/2 divider (second cut, attempt 2 of R4).** The VDD/2 divider became a string of rhigh bars
  (0.7 um wide, about 1.2 MOhm, 0.94 uA at tt). Four binary trim segments of an 11.2 kOhm unit sit next to vdd
  and their twins next to vss. Raising a bit shorts the upper segment and opens the lower twin, so the total
  stays constant and the step is VDD times a resistance ratio. The switches sit at the rails for full gate
  drive, with widths inverse to their segments. trim_sweep then gave steps of 10.3 to 10.6 mV at tt, a span of
  142 mV at slow and a largest step of 11.5 mV at fast. This departs from the two-PMOS divider that the
  specification describes, so the change is listed for review.
- **rho after the resistive divider.** With every bar's body on vss the node followed only 0.40 of a step at
  slow, because the string's 45 fF to the substrate all hung on vss. The upper half now sits in an n-well on
  vdd (0.445), and a 0.5/5 um PMOS gate from the node to vdd balances the master NMOS gate, which gave 0.496
  to 0.508 at tt, slow and fast (bcmp_track).
- **Node settling at slow.** With the first capacitors the node settled in 112 ns at slow. 5.5 um capacitors
  gave 85 ns against the 100 ns line.
- **Slow buffer input.** The slave output slews at about 0.1 V/ns, and a 0.5 um first buffer inverter crossed
  late, 7.96 ns at slow. 0.13 um gave 6.72 ns.
- **Threshold sigma.** 0.5 um bars gave 3.75 mV of threshold sigma at code 8, tt (20 draws). 0.7 um bars give
  3.43 mV, under the 4.5 mV line.
- **Cell leakage.** The second cut leaked 253 nA for seven cells at fast, over the 250 nA line. A 1 um cut switch
  gave 208 nA.
- **Threshold share of a fast step (open).** The master output settles to 0.64 (slow), 0.70 (tt) and 0.79 (fast)
  of a step, while its matched capacitors put it near 0.5 at once. With the state frozen 5 ns after a
  -200 mV step, the slave threshold follows 0.58 (tt) and 0.59 (slow) of the step, while the VDD/2 node follows
  0.50. bcmp_track reads only the node. A 2:1 split on the master output gave 0.53 at slow but 7.92 ns of delay
  there, so the matched pair stays and the choice is open.
- **Threshold search in bcmp_track.** The search ran while the supply steps were on and read 520 mV for a
  595 mV threshold. The steps are now off for the search.
- **Ramp too short in trim_sweep.** At fast the ramp of vdd/2 +- 150 mV missed codes 14 and 15. It is
  +- 250 mV now.

## Divider, core and row benches

- **Top switch leakage.** A 16 um by 0.13 um top switch leaked 115 nA at ff, 105 C in power-down, about half of
  the core's leakage line. A 12 um by 0.25 um switch leaks 15 nA and is still about 2% of a segment at slow.
- **Time step too small after trim steps.** With the real cell the trim sweep stopped with 'timestep too
  small' a few ns after a trim step, where a cell output moves slowly. Smaller steps only moved the failure.
  `.option chgtol=1e-16` cleared every case at tt, slow and fast, at about 1.5 times the CPU time, so every row
  deck sets it.
- **Control-language traps.** Vectors made with let vanish at the next tran, so the trim search keeps its state
  in the const plot. In a .control block, < and > are redirections, so the decks compare with lt and gt.

## Logic

- **Kit clock gate is dont_use.** sg13g2_lgcp_1 is excluded by the kit's Liberty and the flow, so the
  controller's gate is a latch that is open while clk is low, and an AND2.
- **Buffers from abc.** abc joined outputs that it proved equal through buffers, 28 of them in the controller.
  A techmap turns them back into wires after abc.
- **Vector order through d_cosim.** ivlng hands a vector port to Icarus most significant bit first, so the
  wrapper lists the trim bits from 3 down to 0.
- **Controller leakage.** The controller synthesised to 239 cells (37 flops), against the 35 flops and 60
  gates that the power-down budget assumed. pd_current at fast measured 3.74 uA, of which 3.09 uA is the
  controller, 0.32 uA the core and 0.28 uA the encoder and buffers (a hand split of the pd_current deck with
  the three blocks on their own supplies).

## Droop from the low end of the range

The design review estimated about 35 ns at slow for a droop from 1.08 V to 0.9 V, with the slave in weak
inversion. The droop_low bench times that case to the droop flag after the trim search. In the signoff run of
the second cut it gave 3.28 ns at tt, 5.55 ns at slow, 2.03 ns at fast, 3.24 ns at sf and 3.30 ns at fs, so
the case is kept as the row detect_delay_low at 10 ns. With the first cut of the cell, a private run of the
same step gave 4.57 ns at tt and 6.69 ns at slow.

## Benches

- **Reset at time zero in co-simulation.** In the first wakeup run at slow the code read 4 with the droop flag
  at ready, after both wake-ups. The co-simulated controller had never reset its trim registers. rst_n was low
  from time zero, so Icarus saw no edge on it, and with pd high the controller's clock had no edge either. The
  trim came out as code 0, whose threshold lies below tap 7 at slow. The whole-macro benches now start with
  rst_n high and pull it low at 10 ns, which gives the RTL its reset edge. The synthesised controller resets
  on the level and needs no such start.
- **Whole-macro run time.** The macro bench with a 1 ns step ceiling passed the 30 minutes that a bench may take
  while the rest of the configuration shared the cores. A 4 ns ceiling did not help, since the step is set by
  the clock edges and the bridges far below it, and that run stopped with 'timestep too small' at 8.6 us,
  where all four trim bits flip from code 7 to 8. The charge tolerance of 1e-16 that clears this in the core
  benches made the co-simulated benches more than twice as slow (wakeup at slow took over 55 CPU minutes
  against 23.5), which does not fit in CI. The macro and wakeup benches therefore keep the 1 ns ceiling and the
  default tolerance, and the macro bench may take 100 minutes. This stays open until the co-simulated
  benches are made faster.
