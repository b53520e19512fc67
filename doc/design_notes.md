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
  gave 85 ns against the 100 ns line. trim_sweep now prints the node's error one 16-clock dwell at 50 MHz after
  the 7-to-8 step and after the 15-to-0 jump, and the first of these is a row at 0.5 mV.
- **Slow buffer input.** The slave output slews at about 0.1 V/ns, and a 0.5 um first buffer inverter crossed
  late, 7.96 ns at slow. 0.13 um gave 6.72 ns.
- **Threshold sigma.** 0.5 um bars gave 3.75 mV of threshold sigma at code 8, tt (20 draws). 0.7 um bars give
  3.43 mV, under the 4.5 mV line.
- **Cell leakage.** The second cut leaked 253 nA for seven cells at fast, over the 250 nA line. A 1 um cut switch
  gave 208 nA.
- **Cell leakage against the split budget.** The power domains leave the core 0.15 uA. An operating point of
  one cell in power-down at ff, 1.32 V, 105 C gave 33 nA: 8 nA through the cut switch into the parked string,
  and 3.4 to 3.8 nA through each off NMOS of the master and the slave. Lengthening the 0.13 um foot switches to
  0.5 um made them leak more (23 nA each), because the kit's short devices have the higher threshold. We
  stacked the cut switch, put the master's and the slave's input NMOS on the same foot switch as their
  self-bias halves, and stacked each foot switch, which gave 11 nA a cell. The split run of pd_current gave
  0.134 uA for the whole core at fast.
- **Capacitor plates.** The upper capacitors of the VDD/2 node and of the master output had their bottom plates
  on the node. All four now have their top plates on the node, so the bottom-plate parasitic goes to a rail.
- **Threshold share of a fast step.** The master output settles to 0.64 (slow), 0.70 (tt) and 0.79 (fast)
  of a step, while equal capacitors to vdd and vss put it near 0.5 at once. With the state frozen 5 ns after a
  -200 mV step the slave threshold followed 0.58 (tt) and 0.59 (slow) of the step, although the VDD/2 node
  followed 0.50, so the code would step near 69, 207, 345 and 483 mV at first. bcmp_track now reads this share
  itself, from a frozen copy of the cell whose supply and master output are forced to the values 5 ns and 50 ns
  after the step. We split the master-output capacitors toward vdd so that the master output follows about its
  DC slope at once. In hand runs of bcmp_track, 1:1 gave a share of 0.57 to 0.59 over tt, slow and fast, 3:1
  gave 0.52 to 0.57 and 4:1 gave 0.49 to 0.56. The larger splits cost detection time at slow, since they take
  overdrive back, so the cell has three units of 2.5 um to vdd and one to vss. With it, detect_delay at slow
  went from 3.56 to 3.98 ns and detect_delay_low from 5.55 to 6.42 ns (droop_step and droop_low at slow, on the
  schematic). code_levels then put the seven flips at 84, 228, 380 and 588 mV of droop and 92, 252 and 420 mV
  of overshoot at tt on the extracted core, against 80, 240, 400 and 560 mV by the divider ratio.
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
- **Operating point behind the header.** Once the encoder sat on vdd_sw behind rds_header, the operating point
  of the core fixture failed at several corners and trim codes (tt at codes 5, 8 and 11, slow, fs). Every
  failure ended in NaN at every node, and the transient operating point that ngspice tries last failed from
  that state too. The encoder's supply through a resistor of 100 ohm or more failed as well, while 1 ohm and a
  short converged. Holding vdd_sw at vdd in the operating point with `.ic` and letting it go in the transient
  converged in every case we tried, so the core and macro fixtures hold the switched rail that way (at 0 V
  where pd starts high). A transient operating point alone converged in most cases but left the taps far from
  their values, because it keeps the ladder's capacitors.
- **Trim through the clamps at time zero.** With the core's trim coming through rds_keep's clamps, the
  operating point saw code 0, because the domain is asleep until its synchroniser releases. The VDD/2 nodes
  then needed some hundred ns to settle to the code under test, and the droop flag rose at the release. The
  core fixture drives the core's trim directly, and only the flags and code pass the clamps.
- **Cost of an operating point.** Each transient after a reset needs a new operating point, about 5 s of gmin
  stepping with the full fixture, and droop_min took 14 minutes on the schematic with the header and rds_keep
  in it. The trip and level benches (droop_min, code_levels) use a lighter fixture with the same load on the
  cell outputs (the encoder and one clamp input each) on vdd. code_levels at first bisected each cell with
  transients of its own and had not finished after 30 minutes. It now runs one transient of 49 trials of 20 ns,
  each 500 ns apart, seven for each cell at 0.7 to 1.3 times its divider-ratio level.
- **Default charge tolerance in the bisection.** With the trim static, the bisection transients of droop_min
  first ran at ngspice's default charge tolerance, which halved their time. In a 30-draw mismatch run at tt
  (`signoff sim signoff/rds.toml droop_min --corner tt`), 4 of the 30 draws stopped with 'timestep too
  small' in a bisection trial (draw 21 at 84 ns after the step), so the row had no value. The trials are
  back at 1e-16. code_levels, which has the same setting, stopped the same way at slow in the clean-clone
  run of b644bfa, 23.6 us into its one transient. At 1e-16 it stopped at the same time
  (`signoff sim signoff/rds.toml code_levels --corner slow`), so it stays at the default and its slow rows,
  stretch rows that signoff reports in a note, have no value. Three more tries on copies of the deck at slow did not clear it. With
  `.option itl4=100` it stopped at 23.6121 us again, in trial 47 (+0.48 V). With 1 ns trial edges in place
  of the deck's it stopped at 2.12 us, in trial 4 (88 mV of droop), where the cell on tap 7 flips. With the
  trim drivers replaced by ideal sources it stopped as well. Every stop came as a cell output moved
  slowly through mid-rail, and the node that ngspice names is a bench buffer with a static input.
- **Trim search step.** The shared trim search stepped the code every 700 ns. It now steps every 350 ns, a
  little longer than the controller's dwell of 16 clocks at 50 MHz, which halves the longest transient of
  every core bench.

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
  the three blocks on their own supplies). This led to the two power domains below.
- **RTL never reset after power-up.** rds_ctrl's reset now arrives through a buffer on vdd_sw, so the
  co-simulated RTL saw no reset edge at power-up. With a random ready the clock gate stayed shut and the
  registers never cleared. The gate also opens while reset is low, so the two release clocks clear every
  register. The transistor netlist resets on the level anyway.
- **Leakage unit.** The Liberty gives leakage power in pW at 1.08 V. A first count that read nW as nA came out
  8% high. It is divided by 1.08 V now.
- **cal_start in the loading cycle.** Taking a new request in the cycle that loads a bank would change the
  code on the edge that shuts the bank's latches. The directed test's data-stability monitor caught it. No
  request is taken during the load and select cycles, and no set strobe goes out with a request pending.
- **Yosys rename.** Under `yosys -import`, Tcl's own rename hides the Yosys command, so scripts/synth.tcl
  calls `yosys rename`.
- **Icarus messages.** Icarus 13 prints non-fatal "sorry: ifnone" lines for the kit's models. The models still
  simulate correctly (checked on a latch alone), so make logic-test filters those lines and keeps the exit code.
- **Calibration failed on threshold noise.** rds_ctrl read each code once a sweep and failed the calibration
  whenever its two sweeps differed. A window edge whose threshold lies within the cells' noise of its tap
  reads either way, and the extracted core at fs has the cell on tap 8 only 0.18 mV from its tap at code 12,
  against 276 uV rms of threshold noise (the .noise estimate). Every bench was noiseless, so none saw it. The
  model's cell now takes a threshold noise, noise_mv, drawn afresh every 0.5 ns, which decides an overdrive
  that stays within four sigma of zero for longer than the delay law takes there. On the old rds_ctrl the
  logic bench's edge_noise case, 40 calibrations at that margin with 276 uV rms, failed 10, and
  edge_disputes, which makes the two sweeps read one or both edge codes differently on the behavioural
  window, failed 26 checks and then timed out.
  Our first fix kept the codes valid in both sweeps when the second differed from the first by at most one
  code at either end. It passed the noise but set wrong trims after disturbances, since two sweeps cannot
  tell noise from a droop. A 100 mV droop of 200 ns that ended before the sample of code 11 in either sweep
  cut the window 5 to 11 to 5 to 10 and gave trim 7 instead of 8, and the new window_edges_odd cases, whose
  windows have an odd sum of edges, failed 2 to 4 checks each with trims one code off. rds_ctrl now sweeps a
  third time in that case, and each disputed code joins the window if it reads valid there, so a disturbance
  in one sweep is outvoted and noise picks one of the two readings. Any other difference still fails. The
  third sweep costs 256 clocks (5.1 us at 50 MHz) and runs only when the sweeps differ. rds_ctrl grew from
  282 to 350 cells and from 34 to 36 flops, and the switched supply's charge time at slow from 17.1 to
  18.1 ns in power_up. At 63c7805 the logic bench passed 32459 checks with 0 failures, and edge_noise had a
  third sweep in 11 of its 40 calibrations and no failure (`sh tests/logic/run.sh`). On the same RTL the
  flow kept 0 violations and its worst slacks of 0.327 ns setup and 0.051 ns hold, pd_current stayed at
  0.636 uA and power_up gave 0 errors (`signoff sim signoff/rds.toml flow`, `pd_current --corner fast` and
  `power_up`). The larger controller costs power_up time: its run at slow from FINISH took 525 s against
  475 s for the same run at 9a20d31, side by side on an idle machine. The clean-clone CI run of 8b51d4c
  passed in 4320 s, where the CI of the landing before the change had passed in 4103 s. The run of ee5d371,
  which differs from 8b51d4c only in the model cell's noise code, passed in 5101 s with the macro bench at
  3479 s against 2969 s, so the CI time moves by that much with the machine alone.

## Power domains

rds_ctrl and rds_encoder sit on vdd_sw behind rds_header, a 75 um thick-oxide PMOS with about 4 pF of MOS
decoupling. rds_keep stays on vdd with the ten kept bits as latches, the power-up synchroniser, the clamps and
four multiplexers for the kept trim. Before the RTL was written the always-on cells were counted from the kit
Liberty at slow, 1.08 V, 125 C, in pW over 1.08 V and times 17.

| Line (budget) | Cells | Liberty average x17 | In the pd state x17 |
|---|---|---|---|
| Latches (0.30 uA) | 10 dllrq_1 | 0.289 uA | 0.260 uA |
| Clamps and synchroniser (0.20 uA) | 5 nand2, 22 nor2, 2 and2, 1 inv, 2 dfrbpq_1 | 0.266 uA | 0.235 uA |
| Kept trim multiplexer (no line) | 4 mux2_1, 1 inv | 0.071 uA | 0.050 uA |
| Input buffers, pd inverter, clock NAND2 (0.10 uA) | 3 buf_1, inv, nand2 | 0.035 uA | 0.033 uA |
| Total (0.60 uA) | 52 | 0.662 uA | 0.577 uA |

The clamps line is over its budget because the bank data, select data and core trim clamps are NOR2, where
the plan counted NAND2. With NAND2 the latch inputs would sit high, which costs 7.5 nA a latch. The header's
gate comes straight from the pd buffer, so it has no driver of its own. The synthesised rds_keep has exactly
these cells.

The split run of pd_current at fast measured 0.630 uA for rds_keep, 0.132 uA for the core, 0.051 uA for the
input cells and 0.002 uA through the header, 0.816 uA in all against the 1 uA row
(`signoff sim signoff/rds.toml pd_current --corner fast`, with rds_logic.spice in rds_top).

The ten latches have since moved to rds_retain (Retention block below). rds_keep kept the other 41 cells,
0.371 uA by the same Liberty count.

- **Header too weak.** The first header, 30 um wide, carried a nearly constant 0.24 mA into the decoupling
  and the logic, and vdd_sw reached 90% 34.6 ns after pd fell at slow (power_up bench). The synchroniser
  released rds_ctrl at 0.79 V. A 75 um header charges it in 14.8 ns, inside one 50 MHz clock, and the rail
  dips 0.8 mV at slow and 2.2 mV at fast.
- **No operating point with the domain off.** Once rds_top took the logic through rds_logic.spice, the
  power_up case with vdd_sw at 0 V found no operating point at slow, after gmin and source stepping and the
  transient operating point. The case failed the same way when it ran on its own, so it did not come from
  the cases before it. The switched domain's inner nodes are held only by leakage there. `.option rshunt=1e9`
  gives every node a path of about 1 nA at the rail, and the bench then met all three rows at slow (0 errors,
  charge 15.5 ns, dip 0.58 mV) and at fast (0 errors, dip 2.25 mV), in 883 and 935 CPU seconds
  (`signoff sim signoff/rds.toml power_up --corner slow`, then fast). A gmin of 1e-11 did not help.

## Retention block

The ten kept bits left rds_keep's kit latches for rds_retain, a drawn block of thick-oxide latches on vdd.
Each bit works as the kit's dllrq: a pass gate from d to the storage node opens while gate_n is low, a NAND2
with reset_n and a clocked inverter close the loop, and an inverter drives q. Every device is an sg13_hv at
0.45 um. In operating points of single devices at ff, 1.32 V, 105 C, a 1 um sg13_hv_nmos leaked 33 pA off,
where a 1/0.13 um thin-oxide NMOS leaked 3.7 nA and a 1/1 um one 22.6 nA, since the kit's short devices have
the higher threshold. At ss, 1.08 V, -20 C the same thick NMOS still carried 28 uA on, so a bit writes in
a few ns with no need for long or stacked thin devices.

The split run of pd_current at fast on the extracted blocks
(`signoff sim signoff/rds.toml pd_current --corner fast` at 3e10c5c) gave these lines against the budget
of the plan.

| Line | Budget | Measured |
|---|---|---|
| Core, strings cut, inputs parked | 0.14 uA | 0.132 uA |
| rds_retain, ten bits | 0.04 uA | 0.0016 uA |
| rds_keep: clamps, synchroniser, buffers, kept-trim multiplexer | 0.42 uA | 0.367 uA |
| Input buffers, pd inverter, clock NAND2 | 0.09 uA | 0.049 uA |
| Header off | 0.01 uA | 0.002 uA |
| Total, with split=0 | | 0.553 uA against the 1 uA row |

rds_retain's own bench (benches/retain.sp) gave 0.82 nA a bit with every bit at 1 and 0.20 nA at 0 at
fast, and a write in 5.3 ns at slow against the controller's 20 ns strobe (`signoff run
signoff/rds_retain.toml` at 3e10c5c, extracted). The bench also holds the pattern through data moving
under shut strobes, a droop to 0.9 V and a 300 mV step down and back with 200 ps edges, which at 1.08 V
takes the rail to 0.78 V. Once outside CI, its runs at the crossings gave 0 errors with a write of 2.91 ns at fast with
1.08 V and 5.01 ns at slow with 105 C (`signoff sim signoff/rds_retain.toml retain --corner fast --at
vdd=1.08`, then `--corner slow --at temp=105`), so no case became a row of its own.

- **Our own symbols.** xschem wrote "IS MISSING" for the bit in rds_retain.sch, since the kit's search
  path does not reach xschem/. The netlist rule appends the folder to XSCHEM_LIBRARY_PATH.
- **Strings in the control language.** `if $edge eq rise` failed in benches/retain.sp, since `if` takes
  vectors. The bench keeps the edge of each write as a number beside its name.
- **Operating point with the latches.** With rds_retain in the core fixture, droop_step found no operating
  point at tt after gmin and source stepping, because each bit is a loop with nothing to choose its side.
  The fixture holds the bits at their reset state with `.ic`, and droop_step then gave 2.487 ns and
  464.6 ns at tt as before (`signoff sim signoff/rds.toml droop_step --corner tt`).
- **Inner nets of a nested block.** power_up forces the kept state on rds_retain's inner nets. signoff
  renames a drawn block's inner nets in probes on a top-level instance only, so `.ic v(xtop.xretain.xbank0_0.x)`
  reached ngspice unchanged and failed as a syntax error. The bench names the extracted nets
  (xtop.xretain.xbank0_0_x). awake and cal_ok are now ports of rds_logic and rds_top, which ngspice names
  by the parent's net, so the bench uses xtop.awake and cal_ok. power_up then met its rows at slow with
  0 errors, charge 15.3 ns and dips of 0.54 to 0.60 mV (`signoff sim signoff/rds.toml power_up --corner slow`).
- **First layout of rds_retain.** The kit's DRC found 18 items. M1.b and M2.b were notches where a via
  stood out of a short metal1 bridge or two vias on one metal2 drop left a narrow gap, so bridges are now
  as tall as their vias and drops as wide. M1.d was a via pad too small on a 0.3 um drain, now 0.36 um.
  NW.e1 wants the n-well 0.62 um around a thick-oxide n tie, and pSD.j1 0.4 um from the p tie's implant to a
  thick n gate, so the well reaches 0.55 um above the bit and the p tie moved down 0.03 um.
- **Antenna rules of the core.** The kit's antenna deck found 70 Ant.b items in rds_core, on Metal3 to
  TopMetal2 at the pd gates of the tap and node pull-downs in cells 1 to 7. The lower pd track ran as a
  rail across all nine cells, about 125 um2 of metal3 over 0.55 um2 of gate at the metal3 step, a ratio of
  about 229 against 200. The track now runs only where a cell lands on it, and a link that would reach one
  track alone is left out, which also keeps a lone via3 out of the dummy cells (M4.d). The deck then found
  0 items in both blocks, and the core's DRC, LVS and core_step rows passed again
  (`signoff run signoff/rds_core.toml`, with core_delay at 2.12, 3.22, 1.40, 2.00 and 2.24 ns as
  before).
- **Antenna deck and signoff.** The deck's thread count comes from --density_thr, not --mp, so
  layout/antenna.sh passes both. As a command bench of the block's configuration, signoff ran it but
  refused its figure, since the command never reads the block's netlist. The count is therefore our own
  check, `make antenna`, which `make test` runs before the sign-off.
- **Hold of the kept bits.** With the bit's Liberty, the assembled hold came out at -1.335 ns at slow and
  -0.545 ns at fast, on bank and select data launched by the edge that closes their strobe, against a hold
  of 1.27 and 0.51 ns. rds_ctrl never changes that data on that edge, which the logic bench checks in every
  case, so flow/rds_top.sdc moves the hold check one clock later with a multicycle hold. The kit latch's
  reset recovery against the set strobe is no longer timed, because the bench prints no recovery figure
  for the bit.
- **First constraints of rds_keep without latches.** cal_ok_reset_n had both a clock output budget and
  rst_n's 5 ns bound, and OpenSTA took the output delay off the bound, giving -1.278 ns. The kept bits came
  in at 0 delay against ideal strobe clocks, so the trim pins showed -0.095 ns of hold. cal_ok_reset_n is
  now bounded from cal_ok_clear and rst_n alone, and the kept bits are budgeted against clk like rds_ctrl's
  other inputs.

## Trip select and overshoot recovery

The two modes live in the switched domain and in rds_retain. Each trim bank keeps eight bits, written by
its one strobe, so a pd edge during a commit leaves the old or the new word whole.

| Bank bits | Content | Reset value |
|---|---|---|
| 3:0 | midpoint m, bit 3 inverted | 8 |
| 5:4 | m - lo - 2, saturated to 0 to 3, bit 4 inverted | distance 3 |
| 7:6 | hi - m - 2, saturated to 0 to 3, bit 6 inverted | distance 3 |

rds_ctrl takes both raw words and the select and picks the word in use itself, on vdd_sw, so the always-on
multiplexer in rds_keep stays at the four trim bits of the pins. With ready and cal_ok high, sense 01 puts
lo + j on the core and sense 10 hi - j, clamped into 0 to 15, with j = 1. We took j from the measured
margins: at lo + 1 cell 7 keeps one to two trim steps, which gave fine trips of 21 to 43 mV over the
corners and 22 to 47 mV over 1,000 model draws, where j = 2 would have reached about 60 mV (below). Calibration,
sweeps, ready low and cal_ok low keep the centred code. A window narrower than five codes would store a
distance of 2 where the true one is smaller, and its fine code would sit on or past the window's edge. Such
a window needs a trim step about twice the specified one, so we kept the planned encoding, and the logic
bench runs the window 9 to 9.

rds_recover is a synthesised block of 51 cells, 12 flops and a clock-gate latch on vdd_sw. The kit has no
usable flop with both set and reset (dfrbp and dfrbpq reset only, sdfbbp_1 is dont_use), so the set and the
early release come through clock edges. A flop clocked by therm[3] with its input tied high catches a rise
of any length, and a flop clocked by qb4 catches the rise of over and is held clear while therm[3] is high,
which makes a set win. A two-flop synchroniser on the block's own gated clock takes the catch, reloads the
count and clears the catch. hold falls on the 128th clock after the last rise. The encoder's droop gate
became droop_n = ~((therm3 | hold) & ready), one gate in the detection path and nothing clocked.

| Register | Clock | Cleared by | Role |
|---|---|---|---|
| caught | rise of therm3 | recover, ready or rst_n low, or seen[1] | the set, until the count takes it |
| released | rise of qb4 | recover, ready or rst_n low, or therm3 high | the early release |
| seen[1:0] | gated clock | as caught, or released | synchroniser of caught |
| counting, count[6:0] | gated clock | as seen | the 128 clocks |

- **Merged rises.** A rise of therm[3] that comes while caught is held clear, from the second to the fourth
  clock after the rise being taken, merges with it, so that the hold can end up to three clocks short of
  128 clocks after that rise. We left it, since the droop that caused it is still flagged by therm[3] itself
  and the hold only sets the end of a long droop.
- **Long droops.** The count starts at the single rise of therm[3], so a droop longer than 128 clocks loses
  its flag before the rail returns, 443 ns before the end of a 3 us droop on the model at 50 MHz, because the
  taps have followed the rail by then and therm[3] does not rise again. That is the plan's behaviour, and the
  datasheet says so.
- **Timing of the modes.** sense goes straight to the core's trim and is bounded like the other asynchronous
  pins. In the assembled timing the paths from the bank words and the select through the fine codes to the
  core's trim get two clocks, since rds_ctrl uses them only while ready is high, two clocks after the select
  strobe opens. With one clock they missed by 0.02 ns behind the retention latch. The rises of therm3 and qb4
  are clocks of their own in rds_recover's constraints, bounded to the droop pin within 3 ns.
- **Retention block at eighteen bits.** The block grew to 176.4 x 8.12 um with 252 sg13_hv devices and
  passes its DRC, LVS and LEF checks. The longer data lines (176 um of metal3) raised a bit's d capacitance
  from 26 to 45 fF, and the worst write at slow from 5.32 to 7.22 ns, on the select bit, which the bench now
  loads with four multiplexer inputs (`signoff run signoff/rds_retain.toml` on the working tree of 1701c44).

- **Operating points with the new droop gate.** The clean-clone CI run of c168f28 failed: the operating
  point of the trim search's first transient could not be found in core_step at slow, droop_step and steps
  at sf and the ramp's fine legs at slow, each ending with 'timestep too small' on a trim driver's inner
  node, where the same decks had converged before the encoder's droop gate became an OAI21 with the hold
  input. A 1 Tohm shunt at every node of the core fixtures (core_load.inc, core_domains.inc) cleared each
  case: `signoff sim signoff/rds_core.toml core_step` gave 2.11, 3.20, 1.39, 1.99 and 2.23 ns at the five
  corners, droop_step gave 3.76 and 2.39 ns at slow and sf, steps 0 errors at sf, droop_low 6.01 ns at
  slow and the ramp 0 flags in all three figures at slow, and core_step at slow moved by 0.2 ps against a
  run without the shunt. The model bench at tt and slow gave tau 326.1 and 492.8 ns and delay errors of
  0.80 and 0.18% with the shunt.

### CPU estimates before the rows

We estimated each new row's CPU time before writing it, from the CPU times of the clean-clone CI run of
57c8679 (droop_min 58 CPU minutes over its 35 runs, ramp 14 over 5, power_up 26 over 6) and the measured
cost of clocked transistor logic (notes on the tools, about 15 us of CPU a device and time point). Each
estimate assumes the shared run that architecture.md plans (M5).

| Row | Where it runs | Estimate |
|---|---|---|
| sense_trip, sense_over_trip, with their 30 draws | two more bisections in each droop_min run, after the same trim search | about 16 CPU minutes over 35 runs |
| sense_ramp, sense_switch | one fall of the whole range at lo + j, one rise at hi - j and five code changes at rest, in the ramp run after its ramp | about 13 CPU minutes over 5 runs |
| sense_drift, sense_drift_trip | one run at tt, one trim search at 27 C, then rest checks and two bisections at -20 C and 105 C | about 4 CPU minutes |
| recover_hold, recover_release, recover_rearm | one run a corner at tt and slow, one trim search with the clock parked, then five cases from forced states with rds_recover at transistor level and a 50 MHz clock | about 28 CPU minutes |

That is about 61 CPU minutes, against about 14 that the 30-minute aim leaves (architecture.md, CI time).
The run is already over its aim because of the whole-macro bench alone, so these rows lengthen the CI run
only where their CPU time no longer fits beside that one run.

### Fine trips, ramps and drift

The fine trips share droop_min's run. After the trim search the deck runs four searches: the trimmed code,
code 8, the fine droop code lo + 1 with a falling step read on therm3, and the fine overshoot code hi - 1
with a rising step read on therm4. The search itself is benches/trip_search.inc, which sense_drift uses
too. A fine search starts at 32 mV in a range of 16 to 48 mV, where one to two trim steps of margin put
the trip, and tests an edge of that range only when it ends there, so it takes five trials to 1 mV. The
droop passes keep their range of 0 to 250 mV from 125 mV and now test 250 mV last, which gives the same
figure. Without an accepted window the fine figures are -1, which fails their rows. These are the figures
of `signoff sim signoff/rds.toml droop_min` at each corner, at 1.2 V.

| Corner | Window | Trim | droop_mv | Fine droop code, trip | Fine overshoot code, trip |
|---|---|---|---|---|---|
| tt | 5 to 11 | 8 | 80.1 mV | 6, 37 mV | 10, 42 mV |
| slow | 5 to 12 | 8 | 78.1 mV | 6, 35 mV | 11, 21 mV |
| fast | 4 to 11 | 7 | 63.5 mV | 5, 24 mV | 10, 39 mV |
| sf | 5 to 11 | 8 | 81.1 mV | 6, 38 mV | 10, 41 mV |
| fs | 5 to 11 | 8 | 80.1 mV | 6, 38 mV | 10, 43 mV |

Over the 30 mismatch draws at tt (`--samples 30`) min_droop_mismatch kept its 64.5 to 89.8 mV, the fine
droop trip ran from 23 to 42 mV and the fine overshoot trip from 23 to 44 mV. Every draw's window was
accepted, with lo from 4 to 6 and hi 11 or 12.

The ramp run goes on after its ramp, whose flags figure is computed as before. With the fine droop code
the rail starts at 1.32 V and falls to 1.08 V at 10 mV/us, and with the fine overshoot code it rises from
1.08 V to 1.32 V. Each code runs only its risky direction. At lo + 1 only cell 7 sits within two steps of
its tap, and only a falling rail, where the taps lag above their share, moves tap 7 toward its threshold.
A rising rail moves it away, and cell 8 then has more margin than in the centred ramp. The overshoot code
mirrors this. Then, at rest at the trim point, the trim drivers' pulse sources take the code from centred
to lo + 1, centred, hi - 1 and centred, each held 1 us, ten time constants of the VDD/2 node at its
slowest crossing. No flag rose in any of these at any corner.

sense_drift runs the trim search at 27 C and then, at -20 C and 105 C, reads the flags at rest with the
centred and both fine codes and searches both fine trips again. ngspice goes back to the deck's
temperature at every reset, so the deck sets `option temp` after each one. The core reads ratios, so a
rhigh bar and a diode-connected NMOS on the bench supply show that the change reaches both models.

| Temperature | Window | Probe bar | Probe NMOS | Flags at rest | Fine droop, overshoot trip |
|---|---|---|---|---|---|
| 27 C | 5 to 11 | 16.33 kOhm | 15.59 uA | | 37, 42 mV |
| -20 C | 5 to 11 | 18.17 kOhm | 18.92 uA | 0 | 37, 43 mV |
| 105 C | 5 to 11 | 13.61 kOhm | 11.52 uA | 0 | 40, 41 mV |

We keep the fine step at one code. The fine trips lie between 21 and 43 mV at the corners and between 23
and 44 mV over the 30 draws, and the ramps, the sense changes and the temperature moves raised no flag.
One code more would add about 21 mV (80.1 mV at code 8 against 37 mV at code 6 at tt) and put most fine
trips over the 50 mV of the rows, while lo itself leaves cell 7 less than one step from its tap at rest.

The measured CPU times came out above the estimates for droop_min. Every bisection trial pays an operating
point of about 680 iterations, over half of the trial, and nodesets on the outputs, other gmin and source
stepping settings and a transient without reset did not shorten it. One droop_min run at tt took 72 CPU
seconds before and 116 to 128 after, 117 to 155 at the other corners, and one ramp run 132 before
and 258 after (215 to 290 at the other corners). sense_drift took about 205. Over the 35 droop_min runs,
the 5 ramp runs and the one drift run that is about 43 CPU minutes more at these speeds, against the 33 of
the estimate above for the same rows. Those runs used the core fixture of 1701c44. With that of 0ab998a,
which carries the eighteen-bit block and rds_keep's new clamps, the whole ramp run took 376 CPU seconds at tt, and
droop_min and sense_drift, which use the lighter core load, took 132 and 224 with the same figures.

### Recovery rows

benches/recover.sp runs the extracted core, the encoder, rds_keep, the extracted rds_retain and
rds_recover's synthesised netlist at transistor level, with recover high and rds_recover on its own
50 MHz clock. Each case is a run of its own (recover_case 0 to 4) at tt and slow, at code 8, since its
droops of 100 and 150 mV and its 150 mV rebound lie well past the trips before calibration (78 to 83 mV).

| Case | What it runs | What it checks |
|---|---|---|
| 0, hold | A 150 mV droop from rest for 1.3 time constants, then from the drooped rail with the count forced to 94, where 2 us brings it | droop high throughout both parts, therm[3] fallen in the first |
| 1 to 3, release | A 100 mV droop held 100 ns, and 150 mV droops held 0.5 and 1.5 time constants, each followed by a 150 mV rebound | droop high until over rises, then falling within 20 ns |
| 4, rearm | The count forced to 118 of 123, once without a droop and once with a 20 ns droop at 35 ns | the forced hold ends by 200 ns without a droop and lasts to 300 ns with one |

The count between the two parts of the hold is the logic bench's, which holds the full 128 clocks, and
the plan's rows ask for exactly that split.

Every case met its rows at tt and slow (`signoff sim signoff/rds.toml recover --corner tt,slow --at
recover_case=0,1,2,3,4 -j 6` on the deck of c168f28): no hold error, no rearm error, and droop fell 0.21,
0.22 and 0.25 ns after over at tt and 0.31, 0.35 and 0.42 ns at slow in the three release cases. The ten
runs took 2,857 s at tt and 4,515 s at slow, six at a time on a shared machine, so about 123 CPU minutes
against the 28 of the estimate. The longest was the 1.5-tau release at slow, 1,487 s. The estimate had
assumed one trim search and the configuration's run cost per device, where each case now pays its own
operating point of the whole fixture and the clocked counter costs about three times the parked one.

- **Cost of the clocked logic.** The first form of the bench ran the hold as one 2.07 us transient at the
  configuration's reltol of 1e-4. A 200 ns stretch of it with the clock running took 283 s and the same
  stretch with the clock parked 85 s, so the whole hold would have taken about 47 minutes a corner. The
  hold now runs in the two parts above, and the bench runs at reltol 2e-4, which took about half the time
  of 1e-4 on the clocked stretch.
- **Flops left to the operating point.** With only the count forced, the operating point put the catch flop
  high, the hold ran from time zero, and the rearm check of a forced hold that must end failed. Every flop
  of rds_recover is now forced, to its reset value where the case needs no other.
- **Timestep too small at slow.** At reltol 1e-3, as in the macro bench, the runs at slow stopped with
  'timestep too small' on a trim driver's inner nodes a few ns after a droop edge. A 1 Tohm shunt at every
  node cleared the hold case and reltol 2e-4 the rearm case, so the bench runs with both.
- **Vectors across transients.** A result kept with `let const.half` was not there after the next
  transient, since a const vector must exist before such a `let` can set it. The check that used it then
  failed as an invalid expression and left the error count at 0, which signoff would have voided as an
  ngspice error. Every vector that a later transient reads is now made in the const plot first. The case
  number is rounded, since `@vcase[dc]` gave a value that failed `le 3` for case 3.

### CI time with the modes

The clean-clone CI run of c168f28 took 4399 s and 476 CPU minutes, against 2189 s for the run of 57c8679. The
machine also ran about 150 CPU minutes of our own runs during it, so the wall time overstates what the modes
cost. The whole-macro bench took 44 minutes, with rds_retain at eighteen bits and sixteen more bridge ports,
and the recovery runs, which started late in the queue, ended last. b09a740 moves the recovery rows to the
front of the project's rows, so that their longest runs start beside the macro bench.

## Droop from the low end of the range

The design review estimated about 35 ns at slow for a droop from 1.08 V to 0.9 V, with the slave in weak
inversion. The droop_low bench times that case to the droop flag after the trim search. In the signoff run of
the second cut it gave 3.28 ns at tt, 5.55 ns at slow, 2.03 ns at fast, 3.24 ns at sf and 3.30 ns at fs, so
the case is kept as the row detect_delay_low at 10 ns. With the first cut of the cell, a private run of the
same step gave 4.57 ns at tt and 6.69 ns at slow.

## Crossings

`make crossings` runs the shortest bench of the cell, the core and the row once at each crossing of the
specification's ranges that the five corners leave out, through sweeps/crossings.toml on the extracted core.
Each run is one `signoff sim` with its log in build/crossings. Delays are to the droop flag after the trim
search. No block stopped working and no row was missed there, so no case became a row of its own.

| Run | Bench | Corner | Figures |
|---|---|---|---|
| low_slow | droop_low | slow, -20 C, 1.08 V to 0.9 V | detect_delay_low 5.97 ns |
| low_sf | droop_low | sf, -20 C, 1.08 V to 0.9 V | detect_delay_low 3.39 ns |
| low_fast | droop_low | fast, 105 C, 1.08 V to 0.9 V | detect_delay_low 2.02 ns |
| low_ss_bcs | droop_low | ss devices, bcs passives, 105 C | detect_delay_low 4.50 ns |
| step_fast_low | droop_step | fast, 105 C, 1.08 V | detect_delay 1.93 ns, flag_hold 343 ns |
| step_fs | droop_step | fs, 105 C, 1.08 V | detect_delay 2.63 ns, flag_hold 394 ns |
| step_ff_wcs | droop_step | ff devices, wcs passives, 1.32 V, -20 C | detect_delay 1.78 ns, flag_hold 674 ns |
| step_ss_bcs | droop_step | ss devices, bcs passives, 1.08 V, 105 C | detect_delay 3.28 ns, flag_hold 284 ns |
| sweep_fast_low | trim_sweep | fast, 1.08 V | step 9.34 mV, span 133.8 mV, dwell residual 0.001 mV |
| sweep_ff_wcs | trim_sweep | ff devices, wcs passives | step 11.76 mV, span 173.7 mV, dwell residual 0.309 mV |
| sweep_ss_bcs | trim_sweep | ss devices, bcs passives | step 9.29 mV, span 136.3 mV, dwell residual 0.001 mV |
| track_fast_low | bcmp_track | fast, 1.08 V | node 0.508, threshold share 0.564 |
| track_fs | bcmp_track | fs | node 0.500, threshold share 0.565 |
| track_ff_wcs | bcmp_track | ff devices, wcs passives | node 0.509, threshold share 0.517 |
| track_ss_bcs | bcmp_track | ss devices, bcs passives | node 0.502, threshold share 0.577 |
| track_sf_hot | bcmp_track | sf, 105 C, codes 1 and 14 | node 0.505 to 0.516, threshold share 0.564 to 0.571 |
| track_fs_cold | bcmp_track | fs, -20 C, codes 1 and 14 | node 0.487 to 0.508, threshold share 0.470 to 0.539 |

The node and share columns are the 5 ns figures of a -200 mV step. The dwell residual at ff_wcs, 0.31 mV
against the 0.5 mV row, is the closest that any crossing came to a limit. The logic blocks' power_up bench
was not run at the crossings.

The first pass of the trim sweep at the fast crossings stopped on a residual of a few uV, which the tool
would not read as mV. The sweep's two residuals are now marked as printed in mV.

## Mismatch record

`make mismatch` runs 100 draws of trim_sweep at tt, code 8 alone and without the settling check. Its run in
build/mismatch gave a threshold sigma of 3.52 mV (population 3.50 mV), a mean of -3.08 mV and a range of
-12.0 to +6.0 mV, against the 4.5 mV of the design review. An earlier 100-draw run also asked for the largest
trim step of each draw, which made every draw sweep all 16 codes. That row is gone, so the record takes
about a tenth of the time.

## Drawn core

- **Floating resistor bodies.** Magic gives each rhigh body a node of its own, 188 in all, which signoff ties
  off through 1e15 ohm. Every core bench then ran about 4.5 times slower per iteration. The body already
  carries its well capacitance in the kit's rhigh model, so scripts/merge_resistor_bodies.py joins each
  floating node to the rail that it couples to most and drops the duplicated capacitance (1098 of 2661 fF).
  `make extracted` writes the merged netlist that rds.toml simulates.
- **Integer halving in Tcl.** Tcl's expr divides integers to an integer, so coordinates halved with `/ 2`
  came out off by half a unit. The script halves in floating point.
- **First DRC runs.** The kit deck found M3.b notches and M2.d minimum-area errors in the first drawings of
  the straps, which the script now draws wide enough.
- **Wiring faults found by LVS.** Straps of two nets crossing on one metal, a capacitor bottom plate left
  open and port labels that did not reach the top cell each showed up as LVS mismatches, and each was
  redrawn.
- **Parasitic capacitors in LVS.** The schematic's estimated wire loads (cparasitic) have no device in the
  layout. The LVS schematic leaves them out, and the extracted netlist brings the real wiring.
- **Slow slave output.** In the first layout the slave output so took a long path, and core_step on the
  extracted core gave about 7 ns at slow. so now runs as one strap down the slave's drains (0.93 fF), and the
  extracted core gives 2.12 ns at tt and 3.22 ns at slow, against 1.84 and 2.73 ns on the schematic.
- **Core bench on more than the core.** core_step first ran in the core fixture, with the header on the
  encoder's rail, and carried a schematic copy of the cell for the frozen threshold. The first clean-clone
  run of signoff/rds_core.toml therefore judged core_delay as met on the schematic only, since those two
  cells have no layout. core_step now loads the core as the level benches do, with the encoder and clamp
  inputs on vdd, and reads the VDD/2 node and master output of the cell on tap 7 in the extracted core. The
  frozen threshold share stays with bcmp_track on the cell.
- **Magic command names.** A procedure of the layout script with the name of a Magic command replaced that
  command for the rest of the script, so the script's procedures have names that Magic does not use.

## Benches

- **Reset at time zero in co-simulation.** In the first wakeup run at slow the code read 4 with the droop flag
  at ready, after both wake-ups. The co-simulated controller had never reset its trim registers. rst_n was low
  from time zero, so Icarus saw no edge on it, and with pd high the controller's clock had no edge either. The
  trim came out as code 0, whose threshold lies below tap 7 at slow. The whole-macro benches now start with
  rst_n high and pull it low at 10 ns, which gives the RTL its reset edge. The synthesised controller resets
  on the level and needs no such start.
- **Whole-macro run time.** The macro bench at gear and reltol 1e-4 with a 1 ns step ceiling ran about 93
  minutes at review. We tried three ways to make it cheaper, each on a copy of the deck at tt in its own run
  folder under build/cuts, four runs sharing the cores. (1) Trap at reltol 1e-3: 2 us of the wake took 185 s,
  but the whole run stopped with 'timestep too small' at 5.43 us in the trim sweep, and with a charge
  tolerance of 1e-15 at 0.59 us. (2) Gear at reltol 1e-3: the controller's d_cosim reported a time reversal
  as vdd_sw powered up. A controller delay of 1 ns, longer than the step ceiling, cleared that, but the run
  stopped at 9.0 us. A 2 or 5 ns ceiling stopped at 0.78 us in every method. (3) rds_keep co-simulated as RTL
  saved about a quarter of the time on 2 us, but ngspice-45 runs one Icarus simulation per process, and the
  second d_cosim instance got no ports. Gear at reltol 1e-3 with a charge tolerance of 1e-15 and the 1 ns
  controller delay ran the whole sequence (run cut_v6) in 71.5 CPU minutes, against 79 minutes at the old
  settings (run cut_v4). Both failed only their last check, which sat at the very end of the run, so the run
  now goes on 20 ns past it. The macro bench stayed near 70 CPU minutes against the 25 that the plan sets.
- **All logic in one co-simulation.** The macro deck had rds_ctrl in Icarus and rds_keep and rds_encoder at
  transistor level, 4632 equations at about 9 ms an iteration, and each clock edge took some 55 time points.
  rtl/rds_logic.sv now joins the three blocks and the release buffer as rds_top wires them, and
  spice/rds_logic_cosim.spice runs it in one d_cosim behind kit buffers on vdd. That leaves 2700 equations
  at about 3.7 ms an iteration. The default charge tolerance took out about 44% of the time points against
  1e-15, and trtol had no effect under gear. The whole macro sequence at tt then met function_typ with 0
  errors, trim 8 and ready 3.24 us after pd fell, in 1397 CPU seconds
  (`signoff sim signoff/rds.toml macro --corner tt`, five benches sharing the cores). The wakeup deck stays
  at trap, and with the new wrapper a logic delay of 100 ps gave a time reversal in Icarus at 11.88 us. At
  1 ns it met wake_time at slow with 8.43 us (3.24 us at 50 MHz) and wake_code with 0 errors in 808 CPU
  seconds (`signoff sim signoff/rds.toml wakeup --corner slow`). power_up and pd_current keep the
  synthesised logic of both domains at transistor level through spice/rds_logic.spice, since they judge
  its leakage and its states.
- **Where the CI time goes.** The clean-clone CI run of 98d7c6e took 4291 s, with the macro configuration on
  six jobs and the core's on two. The run folders' times add up to about 404 CPU minutes for the macro's
  benches, so that run was bound by throughput and not by its longest bench.

  | Bench | Runs | CPU minutes | Longest run, minutes |
  |---|---|---|---|
  | droop_min | 35 | 166.1 | 6.2 |
  | steps | 5 | 47.9 | 10.1 |
  | droop_step | 5 | 29.2 | 6.4 |
  | code_levels | 5 | 28.4 | 6.0 |
  | power_up | 2 | 27.9 | 14.1 |
  | macro | 1 | 27.5 | 27.5 |
  | ramp | 5 | 22.2 | 4.6 |
  | droop_low | 5 | 20.2 | 4.4 |
  | wakeup | 1 | 15.1 | 15.1 |
  | other five benches | 18 | 19.3 | 3.0 |

  Timing each tran line of the decks at one corner showed where it went. A transient of the core fixture
  paid about 45 s for its first 12 ns, where a reset pulse and three clock edges released rds_keep's
  synchroniser: 800 of a 350 ns check's 936 time points, at about 9.8 ms an iteration. The fixture now
  starts with the synchroniser released by `.ic` on its two flops, reset high and the clock parked high.
  steps read its codes on a 1 ns step ceiling over 3.05 us, and a 10 ns ceiling gave the same codes. The
  second pass of droop_min, at code 8, repeats the first when the search ends at code 8, which it did at 16
  of the 18 runs of that CI run whose logs we read, so the deck copies the figure then and saves nine
  trials of 4 to 19 s. At tt steps went from 564 to 252 s, droop_step took 212 s (detect_delay 2.487 ns
  against 2.485 ns in the CI run) and droop_min 182 s with the same 80.08 mV
  (`signoff sim signoff/rds.toml BENCH --corner tt`). A 5 ns ceiling in the droop_min trials and a 20 ns
  one in the trim sweep saved about 10% together, since the error control sets the steps there, so they
  were left at 1 ns and 10 ns. power_up at reltol 1e-3 stopped with 'timestep too small' at 16.8 ns.
  The macro configuration now takes every core, since the core's runs end within its first minutes.
- **CI time after those changes.** The clean-clone CI run of ea01e6d passed in 3058 s. Its runs add up to
  about 350 CPU minutes, droop_min 128 of them over 35 runs, and every run is slower with eight sharing the
  cores. The macro bench took 31.3 minutes there against 23.3 with four others, so that run could not end
  before about 31 minutes. power_up was the last to start and took 17.2
  minutes at slow for its three cases in one run. Each case is now a run of its own (power_case 0 to 2), so
  they share the cores, and at slow they gave the same row figures in 361 s of wall time. ci_time stays in
  signoff/pending.
- **CI time with the cases apart.** The clean-clone CI run of 1a2ed46 passed in 2478 s. Its runs add up to
  about 304 CPU minutes, droop_min 112 of them, code_levels 30, power_up 30 over six runs of at most 6.1
  minutes, and the macro bench 26.6 in its one run, which is now the longest. Under 30 minutes needs both
  fewer CPU minutes in all and a cheaper macro bench on a loaded machine, so ci_time stays in
  signoff/pending.
- **CI time of a111b8e.** The clean-clone CI run of a111b8e, with the same benches as 1a2ed46, passed in 2222 s. Its
  runs add up to about 273 CPU minutes, and the macro bench, its longest run, took 23.8 minutes.
- **Operating point in every bisection trial.** A copy of droop_min's run deck at tt, with `rusage` after each
  tran line, showed that each bisection trial paid about 680 iterations for its operating point, which needs
  dynamic gmin stepping here. A trial that does not move the code took about 1200 iterations in all, and one
  that does took 2200 to 3300. A trial now stops at a `stop when` breakpoint once the flag on tap 7 passes
  0.6 V, half the rest supply and so above half of any drooped one. Only the trials that do not move the code
  run their whole 150 ns. The bisection also starts at 125 mV and tries 250 mV only when 125 mV does not move
  the code, which saves one trial. In the same kind of copy the trials took 85 s before and 39 s after. The
  figures stayed at 80.08 mV at tt and 78.13 mV at slow, as in the CI run of a111b8e
  (`signoff sim signoff/rds.toml droop_min --corner tt --samples 0`, then `--corner slow`). In the clean-clone
  CI run of 050bcc3 all 35 runs, corners and draws, gave the same droop_mv and pretrim_mv as in that of
  a111b8e. A bare `op` took 678 iterations at the default settings and at itl1=20, 1578 at itl1=1000 and 561
  with `noopiter`, so the operating point stays as it is.
- **Breakpoint lost at reset.** A first try set the `stop when` breakpoint once, before the loop of trials.
  After the next `reset` it no longer fired, and the 250 mV trial ran its whole 170 ns. The deck now sets
  the breakpoint and its `save` after each `reset` and clears both with `delete all` after the trial, since
  `delete all` takes the saves with the breakpoints.
- **Tolerances in the trim sweep.** On a copy of the sweep at tt, reltol 1e-3 stopped with 'timestep too
  small' at 1.80 us at a node of the trim0 driver. A charge tolerance of 1e-15 took the sweep from 10585 to
  7924 iterations and 1e-14 to 5747, with the same window (codes 5 to 11). The sweep stays at 1e-16, since
  the default (1e-14) stopped some bisection draws before, and trying 1e-15 on every bench and draw would
  cost a whole CI run. An `option` line in the control block took effect only when it came after `reset`.
- **Code levels at one corner.** The code levels carry no limit, and code_levels took about 24 CPU minutes in
  the CI run of a111b8e. Its rows now run at tt in CI, and `make code-levels` runs slow, fast, sf and fs.
  Its run gave these levels, and at slow it stopped with 'timestep too small' at 23.6121 us as before.

  | Corner | Tap 7, 6, 5, 4 (droop) | Tap 8, 9, 10 (overshoot) |
  |---|---|---|
  | fast | 60, 204, 340, 476 mV | 100, 252, 420 mV |
  | sf | 84, 252, 380, 588 mV | 92, 252, 420 mV |
  | fs | 84, 228, 380, 532 mV | 92, 252, 420 mV |
  | slow | no value | no value |

- **Row order.** signoff starts the runs in the order of the rows, and in the CI run of a111b8e the five
  code_levels runs started last, and for the last four minutes they and one pd_current run held the cores. The project's own rows now list the
  longest runs first.
- **CI time within 30 minutes.** The clean-clone CI run of 050bcc3 passed in 1348 s. Its runs add up to about
  168 CPU minutes, droop_min 51.8 of them over 35 runs, power_up 20.1 over six and the macro bench 17.9 in its
  one run, which is the longest. The macro bench is the same as in the run of a111b8e, where it took 23.8
  minutes, so the machine was also less loaded or faster in this run.
  The clean-clone CI run of 964d8ca, where power_up takes its one case without a loop, passed in 1328 s with
  every figure as in the run of 050bcc3. The clean-clone CI run of e9488b6, with droop_min's 250 mV trial
  following from the last trial, passed in 1301 s with every figure the same again, about 162 CPU minutes,
  and the macro bench the longest run at 17.5 minutes.

## Model

- **Timer that stopped.** The core model's first timer toggled a bit with a delayed nonblocking
  assignment. When an input change scheduled a second toggle to the same value before the first had
  landed, the second made no event and the timer chain stopped, so the taps froze after pd fell. Each
  step now forks a timer of its own, and a timer that an input change has overtaken ends without a step.
- **Reset at time zero in Icarus.** A bench that starts pd high from time zero never resets the power-up
  synchroniser, since its always block sees no edge. The model's benches start pd and rst_n unknown and
  drive them a few ns later.
- **Cost of a decision.** The model stepped every 20 ps while a cell's output was on its way, about 2000
  steps for a slow decision near the window edges, and a wake-up with a calibration took 3.9 s in Icarus.
  The step is now a twentieth of the delay left, which gives the same flip time within a few ps (1.764
  against 1.760 ns after a 200 mV step at the default parameters) and takes 0.43 s. The logic bench then
  ran on one core in 68 s, where it had needed every core.
- **Delay law from the schematic cell.** The first model bench fitted the delay law on the schematic cell,
  and the model came out 12 to 15% slower than the extracted core at the five corners. The schematic's
  devices carry the kit's pre_layout estimate of overlap and fringe capacitance, while the extracted core has
  pre_layout=0 and its real wiring. With pre_layout=1 forced on the extracted core the model agreed within
  0 to 3%. The bench now fits the delay law on the drawn cell, with tap 7 of the extracted core brought out
  and held at three overdrives, and the error fell to 0.2 to 1.0% (signoff sim of the model bench at each
  corner).
- **Calibration near code 0 at 50 MHz.** The logic bench found that the VDD/2 node is still about 6 mV off
  one dwell after the trim jumps from 15 to 0, which only code 0 sees. A cell whose threshold at code 0 lies
  within about 8 mV of its tap then reads valid in the second sweep, and the calibration fails. It fails
  safely, keeping the old trim, and the jump_residual case of the bench holds that behaviour. A window that
  starts at code 1 therefore usually fails at 50 MHz.

## Logic flow

- **Fanout of the clamps.** The first flow run of rds_keep left two electrical violations: asleep drove 22
  clamps and rst_n 11 latches and gates, against the Liberty's fanout limit of 8. The nets are kept, so the
  flow could not buffer them. rds_keep now drives the clamps through three kit buffers after the asleep
  inverter and the bank latches' reset through one, and scripts/synth.tcl no longer removes a buffer that the
  RTL instantiates. The flow's electrical and pulse-width violations now count in flow.violations.
- **Stock flow and kept cells.** global_connect skips dont_touch cells, so the flow connects the supplies
  before it marks the kept cells. The clock tree builder tried to buffer the kept latch nets and stopped
  (ODB-0370), so the strobe clocks are removed before the tree and restored after it. Yosys put buffers on
  the kept multiplexer outputs until SYNTH_INSBUF was 0, and the flow read a period of 0 from the SDC until
  ABC_CLOCK_PERIOD_IN_PS was set.
- **Density rules.** The kit's density rules fail nine times in each block, for metal, TopMetal, Activ and
  GatPoly density. They hold for a whole chip after its fill, so the flow prints them as kit_density_* and
  leaves them out of flow.violations.
- **Tightest hold.** The worst hold slack, 0.041 ns at fast in the assembled netlist, is bank or select data
  launched by the edge that closes its latch. rds_ctrl never changes the data on that edge, so the check is
  pessimistic, and we kept it without an exception. With rds_retain the bit's own hold made that check fail,
  and it now carries a multicycle hold (Retention block above). The worst hold is then 0.050 ns at fast in
  rds_keep, core_trim_n to core_trim (`sh flow/run.sh` on the change that brought rds_retain).
- **Timing exceptions.** awake is a false path into the kept latches, because it only changes while every
  strobe is low, and cal_ok_clear has no hold check against the close of the set strobe, because rds_ctrl
  never raises both on one start edge. Both rest on the RTL's sequences and were not proven formally. With
  rds_retain the first holds into the bits, the second is gone with the latch's recovery check, and the
  multicycle hold on the kept data rests on the same sequences, which the logic bench checks.

## Records on the model

`make model-records` at a10f102 ran the model bench at tt (tau 326 ns, share 0.541, kick 0.0146, delay law
0.284 ns + 0.122 ns V / overdrive, code 8) and then the two records on the model.

The calibration ran the macro model, with the RTL of the logic, over 1,000 draws of the seven cells'
offsets with a sigma of 3.52 mV (the 100-draw run of `make mismatch`). Each draw woke the macro at 50 MHz,
calibrated it and then found the smallest held droop that raises therm[3] within 150 ns, by bisection to
1 mV as droop_min does on transistors. Every calibration set cal_ok.

| Record | Figure |
|---|---|
| cal_ok yield | 100.0% of 1,000 draws |
| Smallest droop, mean and sigma | 78.4 mV and 6.17 mV |
| Smallest droop, lowest, 99th percentile and highest | 55.7, 93.8 and 97.7 mV |
| Draws over 130 mV | 0 |

The record ran again at 63c7805, with the third sweep of the calibration, on a model bench run at tt of
that tree (delay floor 0.274 ns, the rest as above), and `make model-calibration` gave the same figures. `make
model-calibration-noise` then ran the same 1,000 draws with 0.297 mV rms of threshold noise on every
decision, the largest .noise estimate of the five corners (fast). Every calibration set cal_ok, where the
rds_ctrl before the third sweep accepted 93.6% of the same noisy draws. The smallest droop came out at
77.9 mV mean, 6.32 mV sigma and 97.7 mV highest, since the noise also decides a held droop that leaves cell 7
within four sigma of its tap.

The droop map found the shortest droop, with 200 ps edges, that the cell on tap 7 flags at each depth, at
code 8 and with no mismatch. A droop of 60 mV is never flagged, 80 mV needs 37.9 ns, 100 mV 9.0 ns, 200 mV
2.2 ns and 400 mV 1.0 ns. The model's cell forgets a decision in progress once the overdrive goes away, so
these widths are the shortest that the model flags, and a real slave may hold some of its swing.

## CI time with the model, the logic and the flow

The clean-clone CI run of a10f102 passed in 2319 s, over the 30 minutes that CI aims at. Its rows took 2107 s
and the three planted faults of the macro's configuration 197 s after them. The benches that were already in
the run of e9488b6 took about 263 CPU minutes against 167 there, with the same decks, so each run took about
1.57 times as long on the machine that day. The macro bench alone took 29.9 minutes against 17.5, and a
single droop_step run at tt took 2.4 minutes on a quiet machine against 4.3 minutes inside the CI run. The new
benches add about 16 CPU minutes (model 7.4, flow 4.7 of wall time on three processes, logic 1.2, noise 0.3).
At the CPU times of the run of e9488b6 the whole run would come to about 26 minutes, which we estimate and did
not measure.

The clean-clone CI run of c4b1838, with the same benches and every figure the same as in the run of a10f102,
passed in 1853 s, 53 s over the aim. Its rows took 1639 s and about 216 CPU minutes (droop_min 59.7, power_up
28.4, macro 22.1 in its one run, steps 18.5, droop_step 17.1, ramp 13.4, wakeup 11.5, droop_low 11.4, and model
6.0, flow 4.2 and logic 1.1 of the new benches). The planted faults took 200 s after the rows. signoff ran at
most two runs of each fault at once, so the five model runs of the small-capacitor fault came in three waves
of about 65 s, and they set the length of that phase. In each model run the three delay runs of the extracted
core took about 35 s and the long step run 24 s at slow, most of each delay run in its operating point.
`signoff run --release` of the macro's configuration at a10f102 took 1704 s for its rows and 162 s for its
faults on the same machine.

The clean-clone CI run of 57e74d3, after the model's cell computed its overdrive and delay once a step,
passed in 1705 s with every figure as before. Its rows took 1517 s and about 199 CPU minutes, the macro bench
20.9 minutes, and the faults 176 s. The cell change saves little CPU of its own, so most of the difference from
the run of c4b1838 is the machine's speed.

- **Parameters defined twice.** ngspice dropped one of the last `.param` values of a deck for each parameter
  that the deck defined twice (the header's vdd and the deck's own), so the model bench ends each deck with
  spare parameters that take the loss.

## CI time with the retention block

The clean-clone CI run of 57c8679, the first with rds_retain, passed in 2189 s, over the 30 minutes that CI
aims at, so ci_time is back in signoff/pending. Its rows took 1971 s and its planted faults 199 s. The
whole-macro bench was the longest run at 1968 s, against 1254 s in the run of 57e74d3, and the other benches
of the macro's configuration took about 190 CPU minutes in all (droop_min 58, power_up 26, steps 20,
droop_step 20, wakeup 20, ramp 14, droop_low 12). rds_retain's configuration took 247 s for its DRC and 461 s
for its five bench runs on one job beside them.

Profiles of the macro bench's first 2.5 us at tt, each run alone (`signoff sim` of a copy of the deck, with
`rusage` at the end), show where the macro bench's time went. All three took about 43,000 iterations.

| Copy | Transient time |
|---|---|
| Logic and wrapper of 57e74d3, no rds_retain | 141 s |
| New wrapper, rds_retain replaced by resistors | 177 s |
| New wrapper and the extracted rds_retain, as in CI | 226 s |

A chain of 200 thin-oxide or thick-oxide devices cost the same per iteration, so the thick oxide is not the
cause. The 22 new bridge ports with their kit buffers and the 140 devices of rds_retain each add about a
third to the cost of an iteration. Both are the macro's own circuit at transistor level, which the
specification asks of the whole-circuit bench, so we kept them. Even with the macro bench at its old length
the other rows' CPU time would hold the run near 30 minutes. The clean-clone CI run of 75f88b7, with the
same benches, passed in 2407 s with the macro bench at 2182 s and every figure the same.
