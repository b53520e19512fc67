// Logic bench of the macro: rds_ctrl, rds_recover, rds_keep on the kit's cell models, rds_encoder and
// the model of rds_retain around the real-number model of the core, with a model of the switched supply
`timescale 1ns / 1ps

module rds_logic_tb;

  localparam real PERIOD_50MHZ = 20.0;
  localparam real PERIOD_19MHZ = 1000.0 / 19.2;
  localparam real VDD = 1.2;
  localparam int  WAKE_CLOCKS = 162;    // two release flops, then 160 counted clocks
  localparam int  DWELL = 16;
  localparam int  CALIBRATION_LIMIT = 3 * 16 * DWELL + 3 * DWELL + 20;

  localparam logic [3:0] WAKE    = 4'b0000;
  localparam logic [3:0] SWEEP   = 4'b0001;
  localparam logic [3:0] RESWEEP = 4'b0011;
  localparam logic [3:0] VOTE    = 4'b0111;
  localparam logic [3:0] CHECK   = 4'b0010;
  localparam logic [3:0] FAIL    = 4'b0100;
  localparam logic [3:0] IDLE    = 4'b1000;
  localparam logic [3:0] LOAD    = 4'b1100;
  localparam logic [3:0] SELECT  = 4'b1110;
  localparam logic [3:0] FINISH  = 4'b1010;

  // Pins
  real        period = PERIOD_50MHZ;
  real        vdd = VDD;
  logic       clk_pin = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       cal_start = 1'bx;
  logic [1:0] sense = 2'b00;
  logic       recover = 1'b0;
  logic [6:0] therm;
  logic [2:0] code;
  logic       droop;
  logic       over;
  logic       ready;
  logic       cal_ok;
  logic [3:0] trim;

  always #(period / 2) clk_pin = ~clk_pin;

  // rds_top around the logic. The clock NAND2 and the path from pd to rds_keep get delays that the
  // race cases move, and the buffer that carries awake to rds_ctrl sits on vdd_sw.
  real  nand_delay = 0.1;
  real  keep_pd_delay = 0.0;
  real  reset_delay = 0.3;
  real  power_on_delay = 5.0;
  real  power_off_delay = 30.0;
  logic clk_int;
  logic pdb_keep;
  logic powered = 1'b0;
  logic awake;
  logic awake_buffered;
  logic ctrl_rst_n;

  always @(clk_pin or pd)
    clk_int <= #(nand_delay) ~(clk_pin & ~pd);

  always @(pd)
    pdb_keep <= #(keep_pd_delay) ~pd;

  // vdd_sw comes up within a clock of the pd fall and collapses some time after pd rises
  always @(negedge pd) begin
    #(power_on_delay);
    if (pd === 1'b0)
      powered = 1'b1;
  end

  always @(posedge pd) begin
    #(power_off_delay);
    if (pd === 1'b1)
      powered = 1'b0;
  end

  always @(awake)
    awake_buffered <= #(reset_delay) awake;

  // The buffer's output falls with vdd_sw, so rds_ctrl sees no reset edge when the domain powers up
  assign ctrl_rst_n = powered ? awake_buffered : 1'b0;

  // Switched outputs, and the same nets as rds_keep sees them: unknown while vdd_sw is down
  logic [3:0] core_trim_n;
  logic       ready_n;
  logic       bank0_load;
  logic       bank1_load;
  logic [7:0] bank_data_n;
  logic       select_load;
  logic       select_data_n;
  logic       cal_ok_set;
  logic       cal_ok_clear;
  logic [2:0] code_n;
  logic       droop_n;
  logic       over_n;
  logic       hold;
  logic [3:0] core_trim_n_seen;
  logic       ready_n_seen;
  logic       bank0_load_seen;
  logic       bank1_load_seen;
  logic [7:0] bank_data_n_seen;
  logic       select_load_seen;
  logic       select_data_n_seen;
  logic       cal_ok_set_seen;
  logic       cal_ok_clear_seen;
  logic [2:0] code_n_seen;
  logic       droop_n_seen;
  logic       over_n_seen;

  assign core_trim_n_seen   = powered ? core_trim_n : 'x;
  assign ready_n_seen       = powered ? ready_n : 'x;
  assign bank0_load_seen    = powered ? bank0_load : 'x;
  assign bank1_load_seen    = powered ? bank1_load : 'x;
  assign bank_data_n_seen   = powered ? bank_data_n : 'x;
  assign select_load_seen   = powered ? select_load : 'x;
  assign select_data_n_seen = powered ? select_data_n : 'x;
  assign cal_ok_set_seen    = powered ? cal_ok_set : 'x;
  assign cal_ok_clear_seen  = powered ? cal_ok_clear : 'x;
  assign code_n_seen        = powered ? code_n : 'x;
  assign droop_n_seen       = powered ? droop_n : 'x;
  assign over_n_seen        = powered ? over_n : 'x;

  logic [6:0] qb;
  logic [3:0] core_trim;
  logic [7:0] bank0;
  logic [7:0] bank1;
  logic       select;
  logic       bank0_gate_n;
  logic       bank1_gate_n;
  logic       select_gate_n;
  logic       cal_ok_gate_n;
  logic [7:0] bank_data;
  logic       select_data;
  logic       bank_reset_n;
  logic       cal_ok_reset_n;

  rds_ctrl ctrl (
    .clk           (clk_int),
    .rst_n         (ctrl_rst_n),
    .cal_start     (cal_start),
    .sense         (sense),
    .qb3           (qb[3]),
    .qb4           (qb[4]),
    .trim          (trim),
    .bank0         (bank0),
    .bank1         (bank1),
    .select        (select),
    .cal_ok        (cal_ok),
    .core_trim_n   (core_trim_n),
    .ready_n       (ready_n),
    .bank0_load    (bank0_load),
    .bank1_load    (bank1_load),
    .bank_data_n   (bank_data_n),
    .select_load   (select_load),
    .select_data_n (select_data_n),
    .cal_ok_set    (cal_ok_set),
    .cal_ok_clear  (cal_ok_clear)
  );

  rds_recover recovery (
    .clk     (clk_int),
    .rst_n   (ctrl_rst_n),
    .recover (recover),
    .ready   (ready),
    .qb3     (qb[3]),
    .qb4     (qb[4]),
    .hold    (hold)
  );

  rds_encoder encoder (
    .qb      (qb),
    .ready   (ready),
    .hold    (hold),
    .code_n  (code_n),
    .droop_n (droop_n),
    .over_n  (over_n)
  );

  rds_keep keep (
    .clk           (clk_int),
    .rst_n         (rst_n),
    .pdb           (pdb_keep),
    .qb            (qb),
    .bank0_load    (bank0_load_seen),
    .bank1_load    (bank1_load_seen),
    .bank_data_n   (bank_data_n_seen),
    .select_load   (select_load_seen),
    .select_data_n (select_data_n_seen),
    .cal_ok_set    (cal_ok_set_seen),
    .cal_ok_clear  (cal_ok_clear_seen),
    .core_trim_n   (core_trim_n_seen),
    .ready_n       (ready_n_seen),
    .code_n        (code_n_seen),
    .droop_n       (droop_n_seen),
    .over_n        (over_n_seen),
    .bank0         (bank0[3:0]),
    .bank1         (bank1[3:0]),
    .select        (select),
    .awake         (awake),
    .trim          (trim),
    .core_trim     (core_trim),
    .therm         (therm),
    .code          (code),
    .droop         (droop),
    .over          (over),
    .ready         (ready),
    .bank0_gate_n  (bank0_gate_n),
    .bank1_gate_n  (bank1_gate_n),
    .select_gate_n (select_gate_n),
    .cal_ok_gate_n (cal_ok_gate_n),
    .bank_data     (bank_data),
    .select_data   (select_data),
    .bank_reset_n  (bank_reset_n),
    .cal_ok_reset_n(cal_ok_reset_n)
  );

  // Kept bits, always on beside rds_keep, with rds_top's wiring
  rds_retain retain (
    .bank0_gate_n  (bank0_gate_n),
    .bank1_gate_n  (bank1_gate_n),
    .select_gate_n (select_gate_n),
    .cal_ok_gate_n (cal_ok_gate_n),
    .bank_data     (bank_data),
    .select_data   (select_data),
    .cal_ok_data   (awake),
    .bank_reset_n  (bank_reset_n),
    .select_reset_n(rst_n),
    .cal_ok_reset_n(cal_ok_reset_n),
    .bank0         (bank0),
    .bank1         (bank1),
    .select        (select),
    .cal_ok        (cal_ok)
  );

  // Core. The model takes no unknown pd, so an unknown pd parks it as a high one does.
  logic       core_pd;
  logic [6:0] model_qb;

  assign core_pd = pd !== 1'b0;

  rds_core_model core (.vdd(vdd), .pd(core_pd), .trim(core_trim), .qb(model_qb));

  // Behavioural window for the one case that the model cannot give: a hole inside the window, since
  // each threshold of the model is linear in the code. Taps 7 and 8 follow the trim 100 ns late.
  bit   window_core = 1'b0;
  int   low_edge = 5;
  int   high_edge = 11;
  int   hole = -1;
  logic tap7_high = 1'b0;
  logic tap8_high = 1'b0;

  always @(core_trim or low_edge or high_edge or hole) begin
    tap7_high <= #100 int'(core_trim) < low_edge || int'(core_trim) == hole;
    tap8_high <= #100 int'(core_trim) <= high_edge;
  end

  // Taps 7 and 8 from the bench, for droops and overshoots placed against the clock
  bit   direct_core = 1'b0;
  logic qb3_direct = 1'b1;
  logic qb4_direct = 1'b0;

  assign qb = direct_core ? ((pd !== 1'b0) ? 7'h7f : {model_qb[6:5], qb4_direct, qb3_direct, model_qb[2:0]})
            : !window_core ? model_qb
            : (pd !== 1'b0) ? 7'h7f : {model_qb[6:5], ~tap8_high, ~tap7_high, model_qb[2:0]};

  // Model parameters from the plusargs
  real ratio_tap7;
  real ratio_tap8;
  real step_tap7;
  real step_tap8;
  real offset_tap7;
  real offset_tap8;

  task automatic save_model();
    ratio_tap7 = core.cell3.ratio8;
    ratio_tap8 = core.cell4.ratio8;
    step_tap7 = core.cell3.trim_step;
    step_tap8 = core.cell4.trim_step;
    offset_tap7 = core.cell3.offset_mv;
    offset_tap8 = core.cell4.offset_mv;
  endtask

  task automatic restore_model();
    core.cell3.ratio8 = ratio_tap7;
    core.cell4.ratio8 = ratio_tap8;
    core.cell3.trim_step = step_tap7;
    core.cell4.trim_step = step_tap8;
    core.cell3.offset_mv = offset_tap7;
    core.cell4.offset_mv = offset_tap8;
  endtask

  // Offsets of the cells on taps 7 and 8 that put the model's window at low..high. Each threshold
  // then lies half a trim step from its tap at the window's edges, at the nominal rail.
  task automatic set_window(input int low, input int high);
    core.cell3.offset_mv = 1e3 * VDD * (7.0 / 15.0 - core.cell3.ratio8
                                        - (real'(low) - 8.5) * core.cell3.trim_step);
    core.cell4.offset_mv = 1e3 * VDD * (8.0 / 15.0 - core.cell4.ratio8
                                        - (real'(high) - 7.5) * core.cell4.trim_step);
  endtask

  int checks = 0;
  int failures = 0;

  // Third sweeps of the calibrations so far
  int third_sweeps = 0;

  always @(ctrl.state)
    if (ctrl.state == VOTE)
      third_sweeps++;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (trim %0d ready %b cal_ok %b state %b)", $realtime, what, trim,
               ready, cal_ok, ctrl.state);
    end
  endtask

  // Expected trim from the model's thresholds, -1 for a failure
  task automatic model_trim(output int expected, output real margin);
    int low;
    int high;
    bit broken;
    real tap7;
    real tap8;
    tap7 = 7.0 / 15.0 * vdd;
    tap8 = 8.0 / 15.0 * vdd;
    margin = 1.0;
    low = -1;
    high = -1;
    broken = 1'b0;
    for (int c = 0; c < 16; c++) begin
      real threshold7;
      real threshold8;
      threshold7 = core.cell3.ratio(4'(c)) * vdd + 1e-3 * core.cell3.offset_mv;
      threshold8 = core.cell4.ratio(4'(c)) * vdd + 1e-3 * core.cell4.offset_mv;
      if ((threshold7 > tap7 ? threshold7 - tap7 : tap7 - threshold7) < margin)
        margin = threshold7 > tap7 ? threshold7 - tap7 : tap7 - threshold7;
      if ((threshold8 > tap8 ? threshold8 - tap8 : tap8 - threshold8) < margin)
        margin = threshold8 > tap8 ? threshold8 - tap8 : tap8 - threshold8;
      if (tap7 < threshold7 && tap8 > threshold8) begin
        if (high >= 0 && c != high + 1)
          broken = 1'b1;
        if (low < 0)
          low = c;
        high = c;
      end
    end
    if (low < 0 || broken || low == 0 || high == 15)
      expected = -1;
    else
      expected = (low + high) / 2;
  endtask

  // A threshold within 1 mV of its tap could read either way, so such a setting is a bench error
  task automatic expected_trim(output int expected);
    real margin;
    model_trim(expected, margin);
    check(margin >= 1e-3, $sformatf("model thresholds at least 1 mV from taps 7 and 8 (%0.2f mV)",
                                    1e3 * margin));
  endtask

  // The kept latches' data may not change while their strobe is high, nor in the time step in which
  // the strobe rises or falls
  realtime bank_edge = -1.0;
  realtime select_edge = -1.0;
  bit      monitor_live;

  assign monitor_live = powered && ctrl_rst_n === 1'b1;

  always @(bank0_load or bank1_load)
    bank_edge = $realtime;

  always @(select_load)
    select_edge = $realtime;

  always @(bank_data_n)
    if (monitor_live)
      check(!(bank0_load || bank1_load) && $realtime != bank_edge,
            "bank data stable while a bank strobe is high");

  always @(select_data_n)
    if (monitor_live)
      check(!select_load && $realtime != select_edge, "select data stable while its strobe is high");

  // The same at rds_retain's pins, where a pd edge closes the strobes first and then clamps the data.
  // cal_ok's data is awake, which falls before its strobe closes, so that bit is left out.
  always @(bank_data)
    if (rst_n === 1'b1)
      check(bank0_gate_n === 1'b1 && bank1_gate_n === 1'b1,
            "bank data at rds_retain stable while a bank strobe is open");

  always @(select_data)
    if (rst_n === 1'b1)
      check(select_gate_n === 1'b1, "select data at rds_retain stable while its strobe is open");

  // Switched domain at power loss and power-up
  // Every register and latch of rds_ctrl is listed, and the count is compared with the synthesised
  // netlist's flops and latches by tests/logic/run.sh and make logic-test.
  int deposited = 0;
  bit scramble_enable = 1'b1;

`define DEPOSIT(target, unknown) \
  begin \
    target = (unknown) ? 'x : $urandom; \
    deposited += $bits(target); \
  end

  // caught and released get no clock while their reset is low, so Icarus would keep a deposit there
  // that the kit flop's low reset clears at once
`define DEPOSIT_CLEARED(target, clear_n, unknown) \
  begin \
    target = (clear_n === 1'b0) ? '0 : (unknown) ? 'x : $urandom; \
    deposited += $bits(target); \
  end

  task automatic scramble(input bit unknown);
    deposited = 0;
    `DEPOSIT(ctrl.gate_latched, unknown)
    `DEPOSIT(ctrl.start_sync, unknown)
    `DEPOSIT(ctrl.request, unknown)
    `DEPOSIT(ctrl.cal_ok_clear, unknown)
    `DEPOSIT(ctrl.tap7_sync, unknown)
    `DEPOSIT(ctrl.tap8_sync, unknown)
    `DEPOSIT(ctrl.valid, unknown)
    `DEPOSIT(ctrl.state, unknown)
    `DEPOSIT(ctrl.count, unknown)
    `DEPOSIT(ctrl.code, unknown)
    `DEPOSIT(ctrl.low, unknown)
    `DEPOSIT(ctrl.high, unknown)
    `DEPOSIT(ctrl.low_open, unknown)
    `DEPOSIT(ctrl.high_open, unknown)
    `DEPOSIT(ctrl.ready, unknown)
    `DEPOSIT(ctrl.bank0_load, unknown)
    `DEPOSIT(ctrl.bank1_load, unknown)
    `DEPOSIT(ctrl.select_load, unknown)
    `DEPOSIT(ctrl.select_data_n, unknown)
    `DEPOSIT(ctrl.cal_ok_set, unknown)
    `DEPOSIT(recovery.gate_latched, unknown)
    `DEPOSIT(recovery.seen, unknown)
    `DEPOSIT(recovery.counting, unknown)
    `DEPOSIT(recovery.count, unknown)
    `DEPOSIT_CLEARED(recovery.caught, recovery.catch_clear_n, unknown)
    `DEPOSIT_CLEARED(recovery.released, recovery.release_clear_n, unknown)
  endtask

  always @(negedge powered)
    if (scramble_enable)
      scramble(1'b1);

  always @(posedge powered)
    if (scramble_enable)
      scramble(1'b0);

  task automatic clocks(input int count);
    repeat (count) @(posedge clk_int);
  endtask

  // Rail step with a 200 ps edge, in small steps so that the model sees the ramp
  task automatic rail(input real level);
    real start;
    start = vdd;
    for (int i = 1; i <= 8; i++) begin
      #0.025;
      vdd = start + (level - start) * i / 8.0;
    end
  endtask

  // Waits for ready with a limit, returns the controller clocks it took
  task automatic wait_ready(input int limit, output int taken);
    taken = 0;
    while (ready !== 1'b1 && taken < limit) begin
      @(posedge clk_int);
      taken++;
      #1;
    end
  endtask

  task automatic reset_chip();
    pd = 1'b0;
    cal_start = 1'b0;
    rst_n = 1'b0;
    clocks(3);
    #3 rst_n = 1'b1;
  endtask

  task automatic power_down(input int clocks_down);
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (clocks_down) @(posedge clk_pin);
    #3 pd = 1'b0;
  endtask

  task automatic start_calibration();
    @(posedge clk_pin);
    #4 cal_start = 1'b1;
    repeat (6) @(posedge clk_pin);
    #4 cal_start = 1'b0;
  endtask

  // Runs a calibration and returns the clocks until ready, or the limit
  task automatic calibrate(output int taken);
    start_calibration();
    wait_ready(CALIBRATION_LIMIT, taken);
  endtask

  // Calibration checked against the model
  task automatic calibrate_model(input string what);
    int taken;
    int expected;
    logic [3:0] kept;
    kept = trim;
    expected_trim(expected);
    calibrate(taken);
    check(ready === 1'b1, {what, ": ready rises after the calibration"});
    if (expected < 0)
      check(cal_ok === 1'b0 && trim === kept, {what, ": fails and keeps the trim"});
    else
      check(cal_ok === 1'b1 && trim === 4'(expected) && core_trim === trim,
            $sformatf("%s: trim %0d from the model's thresholds", what, expected));
  endtask

  // Waits until the sweep shows code on the core's trim in the given sweep (1 or 2)
  task automatic wait_sweep_code(input int sweep, input int code);
    int seen = 0;
    int last = -1;
    int guard = 0;
    while (guard < 4000) begin
      @(posedge clk_int);
      #1;
      guard++;
      if (int'(core_trim) == code && last != code && ctrl.sweeping) begin
        seen++;
        if (seen == sweep)
          return;
      end
      last = int'(core_trim);
    end
    check(1'b0, $sformatf("sweep %0d never showed code %0d", sweep, code));
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit);
    int guard = 0;
    while (ctrl.state !== state && guard < limit) begin
      @(posedge clk_int);
      #0.5;
      guard++;
    end
    check(ctrl.state === state, $sformatf("state %b reached", state));
  endtask

  task automatic expect_failed_calibration(input logic [3:0] kept, input string what);
    int taken;
    calibrate(taken);
    check(ready === 1'b1, {what, ": ready rises after the calibration"});
    check(cal_ok === 1'b0, {what, ": cal_ok stays low"});
    check(trim === kept, {what, ": trim in use kept"});
  endtask

  // Window that the model must fail
  task automatic expect_failed_window(input logic [3:0] kept, input string what);
    int expected;
    expected_trim(expected);
    check(expected < 0, {what, ": the model's thresholds give no valid window"});
    expect_failed_calibration(kept, what);
  endtask

  // Pins while pd is high: all low but the kept trim and cal_ok. Every clamp inside rds_keep
  // holds its asleep value too, the strobes high (hold) and the data and the core's trim low.
  task automatic check_pd_pins(input logic [3:0] kept, input logic kept_ok, input string what);
    check(therm === 7'd0 && code === 3'd0 && droop === 1'b0 && over === 1'b0 && ready === 1'b0,
          {what, ": therm, code, droop, over and ready low in power-down"});
    check(trim === kept && cal_ok === kept_ok, {what, ": trim and cal_ok kept in power-down"});
    check(bank0_gate_n === 1'b1 && bank1_gate_n === 1'b1 && select_gate_n === 1'b1 &&
          cal_ok_gate_n === 1'b1 && cal_ok_reset_n === rst_n && bank_reset_n === rst_n,
          {what, ": strobe clamps hold in power-down"});
    check(bank_data === 8'd0 && select_data === 1'b0 && core_trim === 4'd0,
          {what, ": data and core trim clamps low in power-down"});
  endtask

  // Everything that rds_retain holds
  function automatic logic [17:0] kept_state();
    return {retain.bank0, retain.bank1, retain.select, retain.cal_ok};
  endfunction

  // Kept words: the midpoint with bit 3 inverted, then m - lo - 2 and hi - m - 2 with their low bits
  // inverted, each distance saturated into 2..5
  localparam int FINE_STEP = 1;

  function automatic logic [3:0] midpoint(input logic [7:0] word);
    return {~word[3], word[2:0]};
  endfunction

  function automatic int kept_distance(input logic [1:0] stored);
    return int'({stored[1], ~stored[0]}) + 2;
  endfunction

  function automatic logic [1:0] stored_distance(input int distance);
    logic [1:0] value;
    value = 2'((distance < 2 ? 2 : distance > 5 ? 5 : distance) - 2);
    return {value[1], ~value[0]};
  endfunction

  function automatic logic [7:0] window_word(input int low, input int high);
    logic [3:0] middle;
    middle = 4'((low + high) / 2);
    return {stored_distance(high - int'(middle)), stored_distance(int'(middle) - low), ~middle[3],
            middle[2:0]};
  endfunction

  function automatic logic [7:0] selected_word();
    return select ? bank1 : bank0;
  endfunction

  // Core trim that a sense gives on a kept word, with cal_ok and ready high
  function automatic logic [3:0] sensed_trim(input logic [7:0] word, input logic [1:0] mode);
    int applied;
    applied = int'(midpoint(word));
    if (mode == 2'b01)
      applied = applied - kept_distance(word[5:4]) + FINE_STEP;
    if (mode == 2'b10)
      applied = applied + kept_distance(word[7:6]) - FINE_STEP;
    return 4'(applied < 0 ? 0 : applied > 15 ? 15 : applied);
  endfunction

  // A word in the bank in use, as only a deposit into rds_retain's model can give
  task automatic deposit_word(input logic [7:0] word);
    if (select === 1'b1) begin
      retain.bank1_0_bit.stored = word[0];
      retain.bank1_1_bit.stored = word[1];
      retain.bank1_2_bit.stored = word[2];
      retain.bank1_3_bit.stored = word[3];
      retain.bank1_4_bit.stored = word[4];
      retain.bank1_5_bit.stored = word[5];
      retain.bank1_6_bit.stored = word[6];
      retain.bank1_7_bit.stored = word[7];
    end else begin
      retain.bank0_0_bit.stored = word[0];
      retain.bank0_1_bit.stored = word[1];
      retain.bank0_2_bit.stored = word[2];
      retain.bank0_3_bit.stored = word[3];
      retain.bank0_4_bit.stored = word[4];
      retain.bank0_5_bit.stored = word[5];
      retain.bank0_6_bit.stored = word[6];
      retain.bank0_7_bit.stored = word[7];
    end
  endtask

  // Droops and overshoots on taps 7 and 8 from the bench
  real  tap7_width;
  real  tap8_width;
  event tap7_pulse;
  event tap8_pulse;

  always @(tap7_pulse) begin
    qb3_direct = 1'b0;
    #(tap7_width) qb3_direct = 1'b1;
  end

  always @(tap8_pulse) begin
    qb4_direct = 1'b1;
    #(tap8_width) qb4_direct = 1'b0;
  end

  task automatic droop_pulse(input real width);
    tap7_width = width;
    ->tap7_pulse;
    #0;
  endtask

  task automatic over_pulse(input real width);
    tap8_width = width;
    ->tap8_pulse;
    #0;
  endtask

  // Clocks of rds_ctrl's clock from now until the droop pin is low 2 ns after one, up to a limit
  task automatic release_clocks(input int limit, output int taken);
    taken = 0;
    do begin
      @(posedge clk_int);
      taken++;
      #2;
    end while (droop === 1'b1 && taken < limit);
  endtask

  // Edges of rds_recover's own clock over a number of clocks of rds_ctrl's
  int recovery_edges = 0;

  always @(posedge recovery.gclk)
    recovery_edges++;

  task automatic recover_edges(input int count, output int edges);
    int start;
    start = recovery_edges;
    clocks(count);
    edges = recovery_edges - start;
  endtask

  task automatic fresh_start();
    int taken;
    sense = 2'b00;
    recover = 1'b0;
    direct_core = 1'b0;
    qb3_direct = 1'b1;
    qb4_direct = 1'b0;
    reset_chip();
    wait_ready(WAKE_CLOCKS + 10, taken);
    restore_model();
    vdd = VDD;
    window_core = 1'b0;
    hole = -1;
    nand_delay = 0.1;
    keep_pd_delay = 0.0;
  endtask

  // Case: reset from an unknown state, with the clock stopped and with it running
  task automatic case_reset();
    pd = 1'b1;
    cal_start = 1'b0;
    #(3 * period);
    rst_n = 1'b0;
    #1;
    check(trim === 4'd8, "reset without clock sets trim to 8");
    check(ready === 1'b0, "reset without clock clears ready");
    check(cal_ok === 1'b0, "reset without clock clears cal_ok");
    check_pd_pins(4'd8, 1'b0, "reset");
    pd = 1'b0;
    clocks(5);
    check(trim === 4'd8 && ready === 1'b0 && cal_ok === 1'b0, "outputs held during reset");
    #3 rst_n = 1'b1;
    begin
      int taken;
      wait_ready(WAKE_CLOCKS + 10, taken);
      check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after reset, expected %0d", taken,
                                            WAKE_CLOCKS));
      check(code === 3'd3 && droop === 1'b0 && over === 1'b0 && therm === 7'b1110000,
            "rest code 3 and no flag at ready");
    end
  endtask

  // Wake count after a power-down, at the present clock
  task automatic wake_once(input string clock);
    int taken;
    int gated_edges;
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (10) @(posedge clk_pin);
    #3 pd = 1'b0;
    check(ready === 1'b0, {clock, ": ready low right after pd"});
    @(posedge clk_int);
    #1;
    check(keep.sync === 2'b01 && therm === 7'd0 && code === 3'd0 && ready === 1'b0,
          {clock, ": pins low between the two clocks of the release"});
    wait_ready(400, taken);
    taken++;
    check(taken == WAKE_CLOCKS, $sformatf("%s: ready %0d clocks after pd falls, expected %0d", clock,
                                          taken, WAKE_CLOCKS));
    check(code === 3'd3 && therm === 7'b1110000 && droop === 1'b0 && over === 1'b0,
          $sformatf("%s: rest code 3 at ready (code %0d)", clock, code));
    gated_edges = 0;
    fork
      begin
        clocks(100);
      end
      begin
        forever @(posedge ctrl.gclk) gated_edges++;
      end
    join_any
    disable fork;
    check(gated_edges <= 1, $sformatf("%s: controller clock gated when ready (%0d edges)", clock,
                                      gated_edges));
  endtask

  // Case: wake-up at 50 and 19.2 MHz, a runt on the pd fall, and a calibration at 19.2 MHz
  task automatic case_wake();
    int taken;
    period = PERIOD_50MHZ;
    fresh_start();
    wake_once("50 MHz");
    // A runt pulse on the falling edge of pd
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (5) @(posedge clk_pin);
    #3 pd = 1'b0;
    #0.3 pd = 1'b1;
    #0.2 pd = 1'b0;
    wait_ready(400, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after a runt at pd fall", taken));
    check(code === 3'd3, "rest code 3 at ready after a runt at pd fall");
    period = PERIOD_19MHZ;
    wake_once("19.2 MHz");
    set_window(3, 10);
    calibrate_model("19.2 MHz, window 3..10");
    period = PERIOD_50MHZ;
  endtask

  // Case: normal calibrations against the model and their register sequence
  task automatic case_normal();
    int taken;
    int codes_seen;
    int last_code;
    int expected;
    fresh_start();
    // The model as the plusargs set it, at rest
    expected_trim(expected);
    check(expected == 8, $sformatf("the model at rest gives trim 8 (%0d)", expected));
    start_calibration();
    clocks(3);
    check(cal_ok === 1'b0, "cal_ok low after cal_start");
    check(ready === 1'b0, "ready low during calibration");
    // Both sweeps show every code in order on the core's trim, while the pins keep the old trim
    codes_seen = 0;
    last_code = -1;
    taken = 0;
    while (ready !== 1'b1 && taken < 1200) begin
      @(posedge clk_int);
      #1;
      taken++;
      if (ctrl.sweeping && int'(core_trim) != last_code) begin
        if (codes_seen < 32)
          check(int'(core_trim) == codes_seen % 16, $sformatf("sweep step %0d shows code %0d",
                                                              codes_seen, core_trim));
        codes_seen++;
        last_code = int'(core_trim);
      end
      if (!ctrl.sweeping)
        last_code = -1;
      if (ready !== 1'b1 && ctrl.state !== FINISH) begin
        check(cal_ok === 1'b0, "cal_ok low until the last clock before ready");
        check(trim === 4'd8 || ctrl.state === FINISH, "pins keep the old trim until the switch");
      end
    end
    check(codes_seen == 33, $sformatf("two sweeps and a check, %0d codes shown", codes_seen));
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'(expected),
          $sformatf("the model at rest gives trim %0d", expected));
    check(core_trim === trim, "core trim is the kept trim after the calibration");
    // Window 3..10, midpoint rounded down
    set_window(3, 10);
    expected_trim(expected);
    check(expected == 6, "the model's window 3..10 gives 6");
    calibrate(taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd6, "window 3..10 gives trim 6");
    // Window of one code
    set_window(9, 9);
    calibrate_model("window 9..9");
    check(trim === 4'd9, "window 9..9 gives trim 9");
    // The idle bank takes the code, the select moves one clock later, cal_ok one clock after that
    // and ready one more clock later
    set_window(4, 12);
    start_calibration();
    wait_state(LOAD, CALIBRATION_LIMIT);
    #1;
    check(trim === 4'd9 && cal_ok === 1'b0, "pins keep the old trim while the idle bank loads");
    check(midpoint(select ? bank0 : bank1) === 4'd8,
          "idle bank holds code 8 (stored 0000) while loading");
    check((select ? bank0 : bank1) === window_word(4, 12), "idle bank holds the edge distances of 4..12");
    @(posedge clk_int);
    #1;
    check(trim === 4'd8 && cal_ok === 1'b0, "trim switches one clock after the load, cal_ok low");
    @(posedge clk_int);
    #1;
    check(cal_ok === 1'b1 && ready === 1'b0, "cal_ok one clock after the switch");
    @(posedge clk_int);
    #1;
    check(ready === 1'b1, "ready one clock after cal_ok");
    check(bank0_load === 1'b0 && bank1_load === 1'b0 && select_load === 1'b0 &&
          cal_ok_set === 1'b0, "strobes low when ready");
  endtask

  // Case: random cell offsets of up to 30 mV
  task automatic case_offsets();
    fresh_start();
    for (int draw = 0; draw < 6; draw++) begin
      real margin;
      int  drawn;
      margin = 0.0;
      while (margin < 1.5e-3) begin
        core.cell3.offset_mv = offset_tap7 + real'($urandom_range(600)) / 10.0 - 30.0;
        core.cell4.offset_mv = offset_tap8 + real'($urandom_range(600)) / 10.0 - 30.0;
        model_trim(drawn, margin);
      end
      calibrate_model($sformatf("offsets %0.1f and %0.1f mV", core.cell3.offset_mv,
                                core.cell4.offset_mv));
    end
  endtask

  // Outcome of a calibration that may fail, never with a wrong trim
  task automatic check_safe(input logic [3:0] kept, input int expected, input string what);
    check(ready === 1'b1, {what, ": ready rises after the calibration"});
    check(cal_ok === 1'b0 && trim === kept || cal_ok === 1'b1 && trim === 4'(expected),
          $sformatf("%s: fails and keeps trim %0d, or gives trim %0d (trim %0d cal_ok %b)", what,
                    kept, expected, trim, cal_ok));
    if (cal_ok === 1'b1)
      check(trim === 4'(expected), {what, ": cal_ok only with the expected trim"});
  endtask

  // Calibration with a rail event in the dwell of one code of a sweep
  task automatic calibrate_with_event(input int sweep, input int code, input int clock, input real level,
                                      input real hold, input string what);
    int taken;
    int expected;
    logic [3:0] kept;
    kept = trim;
    expected_trim(expected);
    fork
      calibrate(taken);
      begin
        wait_sweep_code(sweep, code);
        repeat (clock) @(posedge clk_int);
        #2;
        rail(level);
        #(hold);
        rail(VDD);
      end
    join
    check_safe(kept, expected, what);
    // the taps settle before the next calibration
    clocks(100);
  endtask

  // Case: a droop or an overshoot of 100 mV for 200 ns at each window edge of one sweep. From clock 2
  // of the dwell it ends before the sample, from clock 10 it covers it. When the trim in use is
  // already the model's 8 we move the window to 4..10, so that a pass never looks like a failure.
  // With odd set the windows are 4..11 and 5..12, whose midpoints move when either edge moves.
  task automatic case_window_edges(input int sweep, input int clock, input bit odd = 1'b0);
    int edges[4];
    real levels[2];
    int taken;
    levels[0] = VDD - 0.1;
    levels[1] = VDD + 0.1;
    fresh_start();
    set_window(4, 9);
    calibrate(taken);
    check(trim === 4'd6 && cal_ok === 1'b1, "window 4..9 gives trim 6");
    for (int i = 0; i < 4; i++) begin
      for (int l = 0; l < 2; l++) begin
        int low;
        int high;
        int expected;
        restore_model();
        low = 5;
        high = 11;
        if (odd) begin
          low = trim === 4'd7 ? 5 : 4;
          high = trim === 4'd7 ? 12 : 11;
          set_window(low, high);
        end else if (trim === 4'd8) begin
          low = 4;
          high = 10;
          set_window(low, high);
        end
        expected_trim(expected);
        check(expected == (low + high) / 2, $sformatf("the model's window is %0d..%0d", low, high));
        edges[0] = low - 1;
        edges[1] = low;
        edges[2] = high;
        edges[3] = high + 1;
        calibrate_with_event(sweep, edges[i], clock, levels[l], 200.0,
                             $sformatf("%s at code %0d of sweep %0d from clock %0d (window %0d..%0d)",
                                       l ? "overshoot" : "droop", edges[i], sweep, clock, low, high));
      end
    end
  endtask

  // Case: rail events that must fail the calibration: a deep droop over codes 12 and 13 of the
  // first sweep, which both read valid, and a droop over the sample of the final check
  task automatic case_edge_failures();
    int taken;
    fresh_start();
    set_window(4, 9);
    calibrate(taken);
    check(trim === 4'd6 && cal_ok === 1'b1, "window 4..9 gives trim 6");
    restore_model();
    calibrate_with_event(1, 12, 8, VDD - 0.2, (DWELL + 8) * period, "droop over codes 12 and 13");
    check(cal_ok === 1'b0 && trim === 4'd6, "droop over codes 12 and 13 fails");
    fork
      calibrate(taken);
      begin
        wait (ctrl.state == CHECK && ctrl.count == 4'd8);
        rail(VDD - 0.2);
        wait (ctrl.state != CHECK);
        rail(VDD);
      end
    join
    check(ready === 1'b1 && cal_ok === 1'b0 && trim === 4'd6, "midpoint that fails its check");
  endtask

  // Case: pd during calibration, cal_start in power-down and during the wake count (R6, P3)
  task automatic case_power_down();
    int taken;
    fresh_start();
    set_window(3, 9);
    calibrate(taken);
    check(trim === 4'd6 && cal_ok === 1'b1, "window 3..9 gives trim 6");
    set_window(8, 12);
    fork
      start_calibration();
      begin
        wait_sweep_code(1, 6);
        @(posedge clk_pin);
        #2 pd = 1'b1;
        repeat (20) @(posedge clk_pin);
        check_pd_pins(4'd6, 1'b0, "pd during calibration");
        #3 pd = 1'b0;
      end
    join
    check(trim === 4'd6, "trim in use kept through pd during calibration");
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after pd during calibration", taken));
    check(cal_ok === 1'b0 && trim === 4'd6, "interrupted calibration leaves cal_ok low, trim kept");
    clocks(2 * 16 * DWELL);
    check(trim === 4'd6 && ready === 1'b1, "interrupted calibration does not resume");
    // A completed calibration, then a cal_start pulse that lies wholly in power-down
    calibrate(taken);
    check(trim === 4'd10 && cal_ok === 1'b1, "window 8..12 gives trim 10");
    set_window(2, 6);
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b1;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b0;
    repeat (5) @(posedge clk_pin);
    #3 pd = 1'b0;
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, "ready after the wake count after a cal_start pulse in pd");
    clocks(2 * 16 * DWELL);
    check(trim === 4'd10 && cal_ok === 1'b1 && ready === 1'b1,
          "a cal_start pulse that ends in power-down is not seen");
    // cal_start raised in power-down and held is served after the wake count
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b1;
    repeat (10) @(posedge clk_pin);
    check_pd_pins(4'd10, 1'b1, "cal_start raised in pd");
    #3 pd = 1'b0;
    wait_ready(WAKE_CLOCKS, taken);
    check(ready === 1'b0, "ready stays low at the end of the wake count with cal_start raised in pd");
    check(cal_ok === 1'b0, "cal_start raised in pd clears cal_ok");
    wait_ready(CALIBRATION_LIMIT, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd4, "cal_start raised in pd served");
    cal_start = 1'b0;
    // cal_start during the wake count is served when the count ends
    set_window(3, 11);
    power_down(5);
    clocks(50);
    start_calibration();
    clocks(5);
    check(cal_ok === 1'b0, "cal_ok low after cal_start in the wake count");
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(ready === 1'b0, "ready stays low when the wake count ends with a request");
    wait_ready(CALIBRATION_LIMIT, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd7, "request from the wake count served");
  endtask

  // Case: cal_start raised in power-down, around the pd fall, or just after the release while cal_ok
  // is set (P3). Each is held high and served after the wake count.
  // Each served calibration gives the other of 6 and 9, and the next one starts from it.
  task automatic case_start_across_pd();
    real offsets[5];
    int taken;
    offsets[0] = -40.0;
    offsets[1] = -1.0;
    offsets[2] = 1.0;
    offsets[3] = 30.0;
    offsets[4] = 100.0;
    fresh_start();
    set_window(3, 9);
    calibrate(taken);
    check(trim === 4'd6 && cal_ok === 1'b1, "window 3..9 gives trim 6");
    for (int i = 0; i < 5; i++) begin
      logic [3:0] served;
      string what;
      what = $sformatf("cal_start %0.0f ns from the pd fall", offsets[i]);
      check(cal_ok === 1'b1 && (trim === 4'd6 || trim === 4'd9), {what, ": starts from 6 or 9"});
      served = trim === 4'd6 ? 4'd9 : 4'd6;
      if (served == 4'd9)
        set_window(6, 12);
      else
        set_window(3, 9);
      @(posedge clk_pin);
      #2 pd = 1'b1;
      repeat (10) @(posedge clk_pin);
      #3;
      fork
        begin
          #(offsets[i] + 100.0) cal_start = 1'b1;
        end
        begin
          #100 pd = 1'b0;
        end
      join_any
      wait (pd === 1'b0);
      wait_ready(WAKE_CLOCKS, taken);
      check(ready === 1'b0, {what, ": ready low at the end of the wake count"});
      check(cal_ok === 1'b0, {what, ": cal_ok cleared"});
      wait_ready(CALIBRATION_LIMIT, taken);
      check(ready === 1'b1 && cal_ok === 1'b1 && trim === served, {what, ": served"});
      cal_start = 1'b0;
    end
  endtask

  // Case: unknown and random values in every register of the switched domain while pd is high (P2),
  // with either bank in use and with cal_ok high and low. Both banks, the select and cal_ok must
  // come through every wake-up unchanged.
  task automatic case_scramble();
    int taken;
    fresh_start();
    for (int run = 0; run < 24; run++) begin
      logic [17:0] kept;
      logic [3:0] kept_trim;
      if (run == 0) begin
        set_window(2, 9);
        calibrate(taken);
        check(trim === 4'd5 && cal_ok === 1'b1 && select === 1'b1, "window 2..9 gives trim 5 in bank 1");
      end
      if (run == 8) begin
        set_window(6, 13);
        calibrate(taken);
        check(trim === 4'd9 && cal_ok === 1'b1 && select === 1'b0, "window 6..13 gives trim 9 in bank 0");
      end
      if (run == 16) begin
        set_window(0, 6);
        expect_failed_window(4'd9, "failed calibration before deposits");
        set_window(6, 13);
      end
      kept = kept_state();
      kept_trim = trim;
      recover = run % 2;
      @(posedge clk_pin);
      #2 pd = 1'b1;
      repeat (5) @(posedge clk_pin);
      scramble(run % 8 == 0);
      repeat (5) @(posedge clk_pin);
      check_pd_pins(kept_trim, kept[0], $sformatf("deposit %0d", run));
      #3 pd = 1'b0;
      // The domain powers up with random registers before its reset reaches them
      #(power_on_delay + 0.5);
      scramble(run % 8 == 1);
      wait_ready(WAKE_CLOCKS + 10, taken);
      check(taken == WAKE_CLOCKS, $sformatf("deposit %0d: ready after %0d clocks", run, taken));
      check(kept_state() === kept, $sformatf("deposit %0d: banks, select and cal_ok kept", run));
      check(code === 3'd3 && droop === 1'b0 && over === 1'b0, $sformatf("deposit %0d: rest code", run));
      fork
        clocks(2 * DWELL);
        @(posedge droop) check(1'b0, $sformatf("deposit %0d: no droop after the wake", run));
      join_any
      disable fork;
      check(ready === 1'b1 && kept_state() === kept, $sformatf("deposit %0d: stays idle", run));
    end
    recover = 1'b0;
    set_window(3, 12);
    calibrate(taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd7, "calibration after the deposits");
  endtask

  // Case: truncated, absent and broken windows (R8), through the cells' offsets and ratios
  task automatic case_windows();
    int taken;
    fresh_start();
    set_window(4, 10);
    calibrate(taken);
    check(trim === 4'd7 && cal_ok === 1'b1, "window 4..10 gives trim 7");
    set_window(0, 6);
    expect_failed_window(4'd7, "window reaching code 0");
    set_window(9, 15);
    expect_failed_window(4'd7, "window reaching code 15");
    set_window(9, 20);
    expect_failed_window(4'd7, "window beyond code 15");
    set_window(20, 30);
    expect_failed_window(4'd7, "absent window");
    set_window(12, 5);
    expect_failed_window(4'd7, "no code valid, both taps wrong");
    // Both thresholds five trim steps up, which moves the window onto code 0
    restore_model();
    core.cell3.ratio8 = ratio_tap7 + 5.0 * step_tap7;
    core.cell4.ratio8 = ratio_tap8 + 5.0 * step_tap8;
    expect_failed_window(4'd7, "window reaching code 0 through the ratio");
    // The threshold of tap 7 below its tap at every code
    restore_model();
    core.cell3.ratio8 = ratio_tap7 - 12.0 * step_tap7;
    expect_failed_window(4'd7, "absent window through the ratio");
    restore_model();
    window_core = 1'b1;
    low_edge = 3;
    high_edge = 11;
    hole = 7;
    expect_failed_calibration(4'd7, "window with a hole");
    window_core = 1'b0;
    hole = -1;
    // At 19.2 MHz, since at 50 MHz code 0 may still read valid after the 15 to 0 jump (jump_residual)
    period = PERIOD_19MHZ;
    set_window(1, 14);
    calibrate_model("widest window 1..14 at 19.2 MHz");
    check(trim === 4'd7 && cal_ok === 1'b1, "widest window 1..14 gives trim 7");
    period = PERIOD_50MHZ;
  endtask

  // Case: window 1..4, with code 0's threshold of tap 7 half a step below the tap. At 50 MHz the VDD/2
  // node is still about 6 mV high one dwell after the 15 to 0 jump, so code 0 may read valid in the
  // second sweep and fail the calibration. At 19.2 MHz it settles, and the calibration gives 2.
  task automatic case_jump_residual();
    int taken;
    int expected;
    fresh_start();
    set_window(6, 12);
    calibrate(taken);
    check(trim === 4'd9 && cal_ok === 1'b1, "window 6..12 gives trim 9");
    set_window(1, 4);
    expected_trim(expected);
    check(expected == 2, "the model's window 1..4 gives 2");
    calibrate(taken);
    check_safe(4'd9, expected, "window 1..4 at 50 MHz");
    period = PERIOD_19MHZ;
    set_window(6, 12);
    calibrate(taken);
    check(trim === 4'd9 && cal_ok === 1'b1, "window 6..12 gives trim 9 at 19.2 MHz");
    set_window(1, 4);
    calibrate_model("window 1..4 at 19.2 MHz");
    period = PERIOD_50MHZ;
  endtask

  // Case: failed calibration restores the old trim and keeps ready low for one dwell
  task automatic case_fail_dwell();
    int low_clocks;
    fresh_start();
    set_window(0, 6);
    start_calibration();
    wait (ctrl.state == FAIL);
    @(posedge clk_int);
    #1;
    check(core_trim === 4'd8 && trim === 4'd8, "old trim back on the cells after a failure");
    low_clocks = 1;
    while (ready !== 1'b1 && low_clocks < 100) begin
      check(core_trim === 4'd8, "old trim held while ready is low");
      @(posedge clk_int);
      #1;
      low_clocks++;
    end
    check(low_clocks == DWELL, $sformatf("ready low %0d clocks after a failure, expected %0d",
                                         low_clocks, DWELL));
    check(cal_ok === 1'b0 && ready === 1'b1, "cal_ok low and ready high after the fail dwell");
  endtask

  // Case: pd rises in one of the loading cycles, with the pin clock high (the NAND2 gives rds_ctrl
  // an extra edge) and low, and with the clock or the synchroniser's reset first
  task automatic case_race(input logic [3:0] target);
    for (int phase = 0; phase < 2; phase++) begin
      for (int d = 0; d < 3; d++) begin
        int taken;
        logic [3:0] old_trim;
        logic [3:0] new_trim;
        logic [7:0] old_word;
        logic [7:0] new_word;
        string what;
        fresh_start();
        // synchroniser first, clock first, together
        if (d == 1) begin
          nand_delay = 0.0;
          keep_pd_delay = 0.1;
        end
        if (d == 2) begin
          nand_delay = 0.0;
          keep_pd_delay = 0.0;
        end
        what = $sformatf("race at state %b, clock %s, delays %0.2f/%0.2f", target,
                         phase ? "high" : "low", nand_delay, keep_pd_delay);
        set_window(2, 3);
        old_trim = 4'd8;
        new_trim = 4'd2;
        old_word = selected_word();
        new_word = window_word(2, 3);
        check(old_word === 8'h00, {what, ": reset word in use"});
        start_calibration();
        // the last clock of the check dwell, or the loading states
        if (target == CHECK)
          wait (ctrl.state == CHECK && ctrl.count == 4'd15);
        else
          wait (ctrl.state == target);
        if (phase)
          @(posedge clk_pin);
        #2 pd = 1'b1;
        #1;
        check(trim === old_trim || trim === new_trim, {what, ": trim is old or new"});
        if (cal_ok === 1'b1)
          check(trim === new_trim, {what, ": cal_ok only with the new trim"});
        check(selected_word() === old_word || selected_word() === new_word,
              {what, ": word in use is the old or the new set"});
        check(midpoint(selected_word()) === trim, {what, ": word in use gives the trim"});
        repeat (10) @(posedge clk_pin);
        check_pd_pins(trim, cal_ok, what);
        #3 pd = 1'b0;
        wait_ready(WAKE_CLOCKS + 10, taken);
        check(taken == WAKE_CLOCKS, {what, ": wake count"});
        check(trim === old_trim || trim === new_trim, {what, ": trim old or new after the wake"});
        if (cal_ok === 1'b1)
          check(trim === new_trim && selected_word() === new_word,
                {what, ": cal_ok after the wake only with the new trim and distances"});
        check(selected_word() === old_word || selected_word() === new_word,
              {what, ": word in use after the wake is the old or the new set"});
        if (target == RESWEEP || target == CHECK)
          check(trim === old_trim && cal_ok === 1'b0, {what, ": old trim kept"});
        if (target == FINISH)
          check(trim === new_trim, {what, ": new trim kept"});
      end
    end
    nand_delay = 0.1;
    keep_pd_delay = 0.0;
  endtask

  // Case: pd at every phase of wake-up and calibration. The old trim and cal_ok stay unless the
  // select has switched, and the wake count after it is exact. Each phase starts from trim 5 or 9
  // with cal_ok, its calibration gives 7, and the calibration after it gives the other of 5 and 9.
  task automatic case_pd_phases(input int first, input int last);
    int taken;
    fresh_start();
    set_window(2, 9);
    calibrate(taken);
    check(trim === 4'd5 && cal_ok === 1'b1, "window 2..9 gives trim 5");
    for (int phase = first; phase <= last; phase++) begin
      logic [3:0] old_trim;
      logic [3:0] new_trim;
      logic [3:0] next_trim;
      logic [7:0] old_word;
      logic [7:0] new_word;
      logic calibrating;
      string what;
      old_trim = trim;
      new_trim = 4'd7;
      old_word = selected_word();
      new_word = window_word(3, 12);
      next_trim = old_trim === 4'd5 ? 4'd9 : 4'd5;
      check(cal_ok === 1'b1 && (old_trim === 4'd5 || old_trim === 4'd9),
            $sformatf("pd at phase %0d: starts from trim 5 or 9 with cal_ok", phase));
      set_window(3, 12);
      calibrating = phase >= 5;
      if (phase == 16) begin
        // a failing window, for the fail dwell
        set_window(0, 6);
        new_trim = old_trim;
        new_word = old_word;
      end
      if (!calibrating) begin
        @(posedge clk_pin);
        #2 pd = 1'b1;
        repeat (4) @(posedge clk_pin);
        #3 pd = 1'b0;
      end else
        start_calibration();
      case (phase)
        0: wait (keep.sync === 2'b01);
        1: wait (keep.sync === 2'b11);
        2: wait (ctrl.state == WAKE && ctrl.code == 4'd0 && ctrl.count == 4'd3);
        3: wait (ctrl.state == WAKE && ctrl.code == 4'd5);
        4: wait (ctrl.state == WAKE && ctrl.code == 4'd9 && ctrl.count == 4'd15);
        5: wait (ctrl.state == SWEEP && ctrl.code == 4'd0);
        6: wait (ctrl.state == SWEEP && ctrl.code == 4'd7 && ctrl.count == 4'd8);
        7: wait (ctrl.state == SWEEP && ctrl.code == 4'd15 && ctrl.count == 4'd15);
        8: wait (ctrl.state == RESWEEP && ctrl.code == 4'd0);
        9: wait (ctrl.state == RESWEEP && ctrl.code == 4'd9);
        10: wait (ctrl.state == RESWEEP && ctrl.code == 4'd15 && ctrl.count == 4'd15);
        11: wait (ctrl.state == CHECK && ctrl.count == 4'd4);
        12: wait (ctrl.state == LOAD);
        13: wait (ctrl.state == SELECT);
        14: wait (ctrl.state == FINISH);
        15: wait (ctrl.state == IDLE && ready === 1'b1);
        16: wait (ctrl.state == FAIL && ctrl.count == 4'd6);
      endcase
      what = $sformatf("pd at phase %0d (state %b code %0d count %0d)", phase, ctrl.state,
                       ctrl.code, ctrl.count);
      #3 pd = 1'b1;
      repeat (6) @(posedge clk_pin);
      check_pd_pins(trim, cal_ok, what);
      #3 pd = 1'b0;
      wait_ready(WAKE_CLOCKS + 10, taken);
      check(taken == WAKE_CLOCKS, $sformatf("%s: ready after %0d clocks", what, taken));
      check(code === 3'd3, {what, ": rest code at ready"});
      check(selected_word() === old_word || selected_word() === new_word,
            {what, ": word in use is the old or the new set"});
      check(midpoint(selected_word()) === trim, {what, ": word in use gives the trim"});
      if (selected_word() === new_word && old_word !== new_word)
        check(trim === new_trim, {what, ": the new distances only with the new trim"});
      if (!calibrating)
        check(trim === old_trim && cal_ok === 1'b1, {what, ": trim and cal_ok kept"});
      else if (phase < 13 || phase == 16)
        check(trim === old_trim && cal_ok === 1'b0, {what, ": old trim, cal_ok low"});
      else if (phase == 13)
        check((trim === old_trim || trim === new_trim) && cal_ok === 1'b0,
              {what, ": old or new trim, cal_ok low"});
      else if (phase == 14)
        check(trim === new_trim, {what, ": new trim"});
      else
        check(trim === new_trim && cal_ok === 1'b1, {what, ": new trim and cal_ok"});
      clocks(2 * DWELL);
      check(ready === 1'b1, {what, ": stays idle"});
      // the macro still calibrates
      if (next_trim == 4'd9)
        set_window(6, 13);
      else
        set_window(2, 9);
      calibrate(taken);
      check(ready === 1'b1 && cal_ok === 1'b1 && trim === next_trim, {what, ": calibrates afterwards"});
    end
  endtask

  // Case: cal_start during a calibration starts it again
  task automatic case_restart(input int first, input int last);
    int taken;
    fresh_start();
    set_window(3, 11);
    if (first == 0)
      fork
        start_calibration();
        begin
          wait_sweep_code(2, 5);
          set_window(5, 13);
          start_calibration();
        end
      join
    else begin
      set_window(5, 13);
      start_calibration();
    end
    wait_ready(CALIBRATION_LIMIT, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd9,
          first == 0 ? "cal_start mid-calibration restarts" : "window 5..13 gives trim 9");
    // A cal_start whose edge lands in the loading cycles waits for the select to switch, leaves
    // cal_ok low and starts the next calibration
    for (int offset = first; offset <= last; offset++) begin
      logic [3:0] old_trim;
      old_trim = trim;
      set_window(2, 8);
      fork
        start_calibration();
        begin
          wait (ctrl.state == CHECK && ctrl.count == 4'd11);
          set_window(4, 12);
          repeat (offset) @(posedge clk_int);
          @(posedge clk_pin);
          #4 cal_start = 1'b1;
          repeat (6) @(posedge clk_pin);
          #4 cal_start = 1'b0;
        end
      join
      wait (ctrl.state == SWEEP);
      #1;
      check(cal_ok === 1'b0, $sformatf("cal_start %0d clocks before the load: cal_ok low", offset));
      check(trim === 4'd5 || trim === old_trim,
            $sformatf("cal_start %0d clocks before the load: trim old or new", offset));
      wait_ready(CALIBRATION_LIMIT, taken);
      check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd8,
            $sformatf("cal_start %0d clocks before the load: served", offset));
    end
  endtask

  // Sense at rest: the core trim, the pins and the flags over a few microseconds
  task automatic check_sense(input logic [7:0] word, input logic [3:0] kept, input logic fine,
                             input string what);
    for (int mode = 0; mode < 4; mode++) begin
      logic [3:0] expected;
      sense = 2'(mode);
      expected = fine ? sensed_trim(word, 2'(mode)) : kept;
      #1;
      check(core_trim === expected && trim === kept,
            $sformatf("%s, sense %b: core trim %0d, pins %0d (core %0d pins %0d)", what, sense, expected,
                      kept, core_trim, trim));
    end
    sense = 2'b00;
    #1;
  endtask

  // Case: fine codes of calibrated windows, at rest and next to codes 0 and 15, every kept word
  // with its clamps, and no fine code without cal_ok
  task automatic case_sense_codes();
    int taken;
    int windows[7][2] = '{'{3, 12}, '{1, 6}, '{9, 14}, '{4, 9}, '{2, 13}, '{1, 14}, '{6, 12}};
    logic [7:0] word;
    fresh_start();
    check(cal_ok === 1'b0 && selected_word() === 8'h00, "reset word 8 with distances of 3");
    check_sense(8'h00, 4'd8, 1'b0, "no calibration yet");
    for (int w = 0; w < 7; w++) begin
      int low;
      int high;
      string what;
      low = windows[w][0];
      high = windows[w][1];
      what = $sformatf("window %0d..%0d", low, high);
      // At 50 MHz code 0 may still read valid after the 15 to 0 jump (jump_residual)
      if (low == 1)
        period = PERIOD_19MHZ;
      set_window(low, high);
      calibrate_model(what);
      period = PERIOD_50MHZ;
      check(selected_word() === window_word(low, high), {what, ": midpoint and distances kept"});
      check_sense(window_word(low, high), 4'((low + high) / 2), 1'b1, what);
      // Inside the stored range the fine codes are the window's own edges moved in by j
      if ((low + high) / 2 - low <= 5 && high - (low + high) / 2 <= 5) begin
        check(sensed_trim(selected_word(), 2'b01) == 4'(low + FINE_STEP), {what, ": lo + j"});
        check(sensed_trim(selected_word(), 2'b10) == 4'(high - FINE_STEP), {what, ": hi - j"});
      end
      // The model's flags stay low while sense moves the trim at rest
      fork
        begin
          sense = 2'b01;
          #2000;
          sense = 2'b10;
          #2000;
          sense = 2'b11;
          #2000;
          sense = 2'b00;
          #2000;
        end
        begin
          @(posedge droop or posedge over);
          check(1'b0, {what, ": no flag when sense changes at rest"});
        end
      join_any
      disable fork;
    end
    // Every word the bank in use can hold, as the model of rds_retain gives it
    for (int value = 0; value < 256; value++) begin
      word = 8'(value);
      deposit_word(word);
      check_sense(word, midpoint(word), 1'b1, $sformatf("kept word %b", word));
    end
    deposit_word({2'b11, 2'b11, 4'b1001});
    sense = 2'b01;
    #1;
    check(core_trim === 4'd0, "midpoint 1 and m - lo of 5 clamp to code 0");
    deposit_word({2'b11, 2'b11, 4'b0111});
    sense = 2'b10;
    #1;
    check(core_trim === 4'd15, "midpoint 15 and hi - m of 5 clamp to code 15");
    sense = 2'b00;
    set_window(3, 10);
    calibrate_model("window 3..10 after the deposits");
    // A failed calibration leaves cal_ok low, so no edges are trusted
    set_window(0, 6);
    expect_failed_window(4'd6, "window reaching code 0");
    check_sense(selected_word(), 4'd6, 1'b0, "failed calibration");
    // A calibration request clears cal_ok at once, before ready falls
    set_window(3, 10);
    calibrate_model("window 3..10 again");
    sense = 2'b01;
    #1;
    check(core_trim === 4'd4, "window 3..10, sense 01 gives 4");
    start_calibration();
    clocks(3);
    check(cal_ok === 1'b0 && ready === 1'b0, "cal_start clears cal_ok and ready");
    wait_ready(CALIBRATION_LIMIT, taken);
    check(cal_ok === 1'b1 && core_trim === 4'd4 && trim === 4'd6,
          "window 3..10 with sense 01 held through its calibration");
    sense = 2'b00;
  endtask

  // Case: the distances go with their bank, sense during calibration, and pd and ready around sense
  task automatic case_sense_banks();
    int taken;
    logic [7:0] first;
    logic [7:0] second;
    fresh_start();
    set_window(3, 12);
    calibrate_model("window 3..12");
    first = window_word(3, 12);
    check(select === 1'b1 && bank1 === first && bank0 === 8'h00, "window 3..12 written into bank 1");
    check_sense(first, 4'd7, 1'b1, "window 3..12 in bank 1");
    // A calibration with sense changing all the time sweeps and checks the codes as without it
    set_window(5, 10);
    fork
      calibrate(taken);
      forever begin
        #($urandom_range(400) + 1);
        sense = 2'($urandom);
      end
      forever begin
        @(posedge clk_int);
        #1;
        if (ctrl.sweeping)
          check(core_trim === ctrl.code, "sweep code on the core whatever sense says");
        if (ready !== 1'b1 && !ctrl.sweeping)
          check(core_trim === trim, "kept trim on the core while ready is low");
      end
    join_any
    disable fork;
    sense = 2'b00;
    second = window_word(5, 10);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd7, "window 5..10 through a changing sense");
    check(select === 1'b0 && bank0 === second && bank1 === first, "window 5..10 written into bank 0");
    check_sense(second, 4'd7, 1'b1, "window 5..10 in bank 0");
    // Both banks hold the same midpoint, so only the distances tell the bank in use
    check(sensed_trim(second, 2'b01) === 4'd6 && sensed_trim(first, 2'b01) === 4'd4,
          "the banks' fine codes differ");
    // pd keeps both words and the select, and sense applies again after the wake
    sense = 2'b10;
    #1;
    check(core_trim === 4'd9, "window 5..10, sense 10 gives 9");
    power_down(20);
    wait_ready(WAKE_CLOCKS + 10, taken);
    #1;
    check(bank0 === second && bank1 === first && select === 1'b0, "words and select kept through pd");
    check(core_trim === 4'd9, "sense 10 after the wake gives 9");
    // During the wake count ready is low, and the kept midpoint is on the core
    power_down(20);
    clocks(40);
    check(ready === 1'b0 && core_trim === 4'd7, "kept trim on the core during the wake count");
    wait_ready(WAKE_CLOCKS + 10, taken);
    sense = 2'b00;
    // The next calibration writes bank 1 again, and bank 0 keeps its word
    set_window(2, 11);
    calibrate_model("window 2..11");
    check(select === 1'b1 && bank1 === window_word(2, 11) && bank0 === second,
          "window 2..11 written into bank 1, bank 0 kept");
    check_sense(window_word(2, 11), 4'd6, 1'b1, "window 2..11 in bank 1");
    // A window of one code keeps distances of 2, so the fine codes step past its edges
    set_window(9, 9);
    calibrate_model("window 9..9");
    check(selected_word() === window_word(9, 9), "window 9..9 kept with distances of 2");
    check_sense(window_word(9, 9), 4'd9, 1'b1, "window 9..9");
  endtask

  // Overshoot recovery on taps 7 and 8 from the bench, after a calibration so that sense applies
  task automatic recover_start();
    int taken;
    fresh_start();
    set_window(3, 12);
    calibrate_model("window 3..12");
    direct_core = 1'b1;
    recover = 1'b1;
    clocks(20);
  endtask

  // A droop of width ns 5 ns after a clock edge, and the clocks until droop falls
  task automatic held_droop(input real width, output int taken);
    @(posedge clk_int);
    #5;
    droop_pulse(width);
    #0.1;
    check(droop === 1'b1, $sformatf("droop rises with a %0.1f ns droop", width));
    release_clocks(400, taken);
  endtask

  realtime droop_fell = -1.0;
  realtime over_rose = -1.0;

  always @(negedge droop)
    droop_fell = $realtime;

  always @(posedge over)
    over_rose = $realtime;

  // Case: the full count, its restart, short droops, and a droop on the hold's last clock
  task automatic case_recover_count();
    int taken;
    int edges;
    realtime rise;
    recover_start();
    recover_edges(200, edges);
    check(edges == 0, $sformatf("recovery clock stopped while idle (%0d edges)", edges));
    // The full count from one droop, with the recovery clock running for it alone
    edges = recovery_edges;
    held_droop(30.0, taken);
    edges = recovery_edges - edges;
    check(taken == 128, $sformatf("hold of 128 clocks after a 30 ns droop (%0d)", taken));
    check(edges == 128, $sformatf("recovery clock runs for the hold (%0d edges)", edges));
    recover_edges(200, edges);
    check(edges == 0, $sformatf("recovery clock stopped after the hold (%0d edges)", edges));
    check(droop === 1'b0 && ready === 1'b1, "droop low after the hold");
    // A droop of 0.3 ns is still caught, and one of 3 us holds from its rise
    held_droop(0.3, taken);
    check(taken == 128, $sformatf("hold of 128 clocks after a 0.3 ns droop (%0d)", taken));
    @(posedge clk_int);
    #5;
    rise = $realtime;
    droop_pulse(3000.0);
    #3100;
    check(droop === 1'b0 && droop_fell > rise + 2999.0 && droop_fell < rise + 3001.0,
          $sformatf("droop falls with a 3 us droop, the count having run out (%0.1f ns)", droop_fell - rise));
    // A second droop restarts the count
    clocks(20);
    @(posedge clk_int);
    #5;
    rise = $realtime;
    droop_pulse(30.0);
    clocks(60);
    @(posedge clk_int);
    #5;
    check(droop === 1'b1 && droop_fell < rise, "droop stays high from the first droop to the second");
    droop_pulse(30.0);
    release_clocks(400, taken);
    check(taken == 128, $sformatf("second droop restarts the hold for 128 clocks (%0d)", taken));
    // A droop in the hold's last clock, early and late in it, and right after its end
    for (int place = 0; place < 3; place++) begin
      real delay;
      delay = place == 0 ? 5.0 : place == 1 ? period - 1.5 : period + 5.0;
      clocks(20);
      @(posedge clk_int);
      #5;
      droop_pulse(30.0);
      clocks(127);
      rise = $realtime;
      #(delay);
      droop_pulse(10.0);
      #0.1;
      check(droop === 1'b1, $sformatf("droop %0.1f ns after the hold's last clock began", delay));
      if (place < 2)
        check(droop_fell < rise, $sformatf("droop %0.1f ns into the last clock: no gap", delay));
      else
        check(droop_fell > rise, "droop after the hold's end: the hold ended first");
      release_clocks(400, taken);
      check(taken == 128,
            $sformatf("droop %0.1f ns after the hold's last clock began: 128 clocks (%0d)", delay, taken));
    end
  endtask

  // Case: the early release by over, and a set that wins over it
  task automatic case_recover_release();
    int taken;
    int edges;
    realtime over_rise;
    realtime start;
    recover_start();
    // over clears the hold within the clock, and the recovery clock stops
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(40);
    #5;
    over_pulse(100.0);
    over_rise = $realtime;
    #0.5;
    check(over === 1'b1 && droop === 1'b0, "over rises and droop falls at once");
    recover_edges(200, edges);
    check(edges == 0, $sformatf("recovery clock stops at the release (%0d edges)", edges));
    check(droop === 1'b0 && droop_fell >= over_rise, "droop stays low after the release");
    // over high when a droop comes: the droop sets the hold, and the level of over clears nothing
    qb4_direct = 1'b1;
    clocks(5);
    held_droop(30.0, taken);
    check(taken == 128, $sformatf("droop during over: hold of 128 clocks (%0d)", taken));
    qb4_direct = 1'b0;
    // over rising while therm3 is high: the set wins
    clocks(20);
    @(posedge clk_int);
    #5;
    droop_pulse(200.0);
    fork
      release_clocks(400, taken);
      begin
        #100;
        over_pulse(50.0);
      end
    join
    check(taken == 128, $sformatf("over during the droop: hold of 128 clocks (%0d)", taken));
    // over in the hold's last clock and right after its end
    clocks(20);
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(127);
    #5;
    over_pulse(30.0);
    #0.5;
    check(droop === 1'b0, "over in the hold's last clock releases it");
    clocks(200);
    check(droop === 1'b0, "no hold after over in the last clock");
    // The release by a real return: a droop of 150 mV held 2 us, through the core model
    direct_core = 1'b0;
    clocks(100);
    @(posedge clk_int);
    #5;
    start = $realtime;
    rail(VDD - 0.15);
    #20;
    check(droop === 1'b1, "droop rises with a 150 mV droop");
    #1980;
    check(droop === 1'b1 && droop_fell < start, "droop held through a 150 mV droop of 2 us");
    rail(VDD);
    @(posedge over);
    over_rise = $realtime;
    #20;
    check(droop === 1'b0 && droop_fell >= over_rise,
          $sformatf("droop falls within 20 ns of over (%0.1f ns)", droop_fell - over_rise));
    clocks(400);
    // A return of 150 mV after 100 ns shows no overshoot, so the hold runs its count
    @(posedge clk_int);
    #5;
    start = $realtime;
    fork
      release_clocks(400, taken);
      begin
        rail(VDD - 0.15);
        #100;
        rail(VDD);
      end
    join
    check(taken == 128, $sformatf("150 mV droop of 100 ns: hold runs the count (%0d)", taken));
    check(over_rose < start, "no overshoot on the return after 100 ns");
  endtask

  // Case: recover, sense, ready, pd and reset while the hold is on
  task automatic case_recover_modes();
    int taken;
    int edges;
    recover_start();
    // recover low clears the hold, and its return does not bring it back
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(30);
    recover = 1'b0;
    #0.5;
    check(droop === 1'b0, "recover low clears the hold");
    clocks(10);
    recover = 1'b1;
    recover_edges(200, edges);
    check(droop === 1'b0 && edges == 0, "recover high again brings no hold back");
    // With recover low a droop is flagged only while it lasts
    recover = 1'b0;
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    #10;
    check(droop === 1'b1, "droop with recover low");
    #25;
    check(droop === 1'b0, "no hold with recover low");
    recover_edges(50, edges);
    check(edges == 0, "recovery clock stopped with recover low");
    // recover rising during a droop holds nothing, since no rise came with recover high
    droop_pulse(100.0);
    #50;
    recover = 1'b1;
    #60;
    check(droop === 1'b0, "recover rising during a droop holds nothing");
    // sense during a hold moves the core trim and leaves the hold and its count
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(30);
    sense = 2'b01;
    #1;
    check(core_trim === 4'd4 && droop === 1'b1, "sense 01 during the hold");
    clocks(30);
    sense = 2'b10;
    #1;
    check(core_trim === 4'd11 && droop === 1'b1, "sense 10 during the hold");
    release_clocks(400, taken);
    check(taken == 128 - 60, $sformatf("hold keeps its count through sense changes (%0d)", taken));
    sense = 2'b00;
    // ready low clears the hold: a calibration request, with taps 7 and 8 from the model again
    clocks(20);
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(10);
    direct_core = 1'b0;
    start_calibration();
    clocks(2);
    check(ready === 1'b0 && droop === 1'b0, "a calibration clears the hold");
    wait_ready(CALIBRATION_LIMIT, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd7, "window 3..12 calibrated again");
    direct_core = 1'b1;
    recover_edges(200, edges);
    check(droop === 1'b0 && edges == 0, "no hold after the calibration");
    // A droop while ready is low holds nothing after ready rises
    power_down(10);
    clocks(100);
    droop_pulse(30.0);
    wait_ready(WAKE_CLOCKS + 10, taken);
    recover_edges(100, edges);
    check(droop === 1'b0 && edges == 0, "a droop in the wake count holds nothing");
    // pd during the hold
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(50);
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (10) @(posedge clk_pin);
    check_pd_pins(4'd7, 1'b1, "pd during the hold");
    #3 pd = 1'b0;
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, $sformatf("pd during the hold: ready after %0d clocks", taken));
    recover_edges(200, edges);
    check(droop === 1'b0 && edges == 0, "pd during the hold: no hold after the wake");
    held_droop(30.0, taken);
    check(taken == 128, $sformatf("pd during the hold: the next hold is 128 clocks (%0d)", taken));
    // reset during the hold
    @(posedge clk_int);
    #5;
    droop_pulse(30.0);
    clocks(50);
    rst_n = 1'b0;
    #1;
    check(droop === 1'b0 && ready === 1'b0, "reset during the hold clears droop");
    clocks(3);
    #3 rst_n = 1'b1;
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, $sformatf("reset during the hold: ready after %0d clocks", taken));
    recover_edges(200, edges);
    check(droop === 1'b0 && edges == 0, "reset during the hold: no hold after the wake");
    held_droop(30.0, taken);
    check(taken == 128, $sformatf("reset during the hold: the next hold is 128 clocks (%0d)", taken));
    recover = 1'b0;
  endtask

  localparam int NOISE_RUNS = 40;

  task automatic set_noise(input real rms_mv);
    core.cell0.noise_mv = rms_mv;
    core.cell1.noise_mv = rms_mv;
    core.cell2.noise_mv = rms_mv;
    core.cell3.noise_mv = rms_mv;
    core.cell4.noise_mv = rms_mv;
    core.cell5.noise_mv = rms_mv;
    core.cell6.noise_mv = rms_mv;
  endtask

  // Calibration whose first two sweeps read the windows first and second on the behavioural window,
  // as decision noise at an edge code makes them, and whose third sweep reads like the first or the
  // second. Two sweeps out of three then agree on every code, and their window sets the trim.
  task automatic calibrate_disputed(input int first_low, input int first_high, input int second_low,
                                    input int second_high, input bit third_as_first);
    int taken;
    int expected;
    int votes;
    string what;
    string third;
    third = "second";
    if (third_as_first)
      third = "first";
    what = $sformatf("windows %0d..%0d then %0d..%0d, third sweep as the %s", first_low, first_high,
                     second_low, second_high, third);
    expected = third_as_first ? (first_low + first_high) / 2 : (second_low + second_high) / 2;
    votes = third_sweeps;
    low_edge = first_low;
    high_edge = first_high;
    fork
      calibrate(taken);
      begin
        wait (ctrl.state == RESWEEP);
        low_edge = second_low;
        high_edge = second_high;
        wait (ctrl.state != RESWEEP);
        if (third_as_first) begin
          low_edge = first_low;
          high_edge = first_high;
        end
      end
    join
    check(third_sweeps == votes + 1, {what, ": one third sweep"});
    check(ready === 1'b1 && cal_ok === 1'b1, {what, ": cal_ok high"});
    check(trim === 4'(expected) && core_trim === trim,
          $sformatf("%s: trim %0d (trim %0d)", what, expected, trim));
    check(trim === 4'((first_low + first_high) / 2) || trim === 4'((second_low + second_high) / 2),
          {what, ": the midpoint of a window that one sweep read"});
    clocks(20);
  endtask

  // Case: one edge code, or both, read differently by the two sweeps on a static rail, and pd or a
  // new cal_start during the third sweep
  task automatic case_edge_disputes();
    int taken;
    int windows[5][4] = '{'{4, 11, 5, 11}, '{5, 11, 4, 11}, '{4, 11, 4, 12}, '{4, 12, 4, 11},
                          '{4, 11, 5, 12}};
    logic [3:0] kept;
    fresh_start();
    window_core = 1'b1;
    for (int w = 0; w < 5; w++)
      for (int third = 0; third < 2; third++)
        calibrate_disputed(windows[w][0], windows[w][1], windows[w][2], windows[w][3], third[0]);
    // pd in the third sweep keeps the old trim and leaves cal_ok low
    kept = trim;
    low_edge = 2;
    high_edge = 9;
    fork
      start_calibration();
      begin
        wait (ctrl.state == RESWEEP);
        low_edge = 3;
        wait (ctrl.state == VOTE && ctrl.code == 4'd5);
        @(posedge clk_pin);
        #2 pd = 1'b1;
        repeat (10) @(posedge clk_pin);
        check_pd_pins(kept, 1'b0, "pd in the third sweep");
        #3 pd = 1'b0;
      end
    join
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after pd in the third sweep", taken));
    check(cal_ok === 1'b0 && trim === kept, "pd in the third sweep: old trim, cal_ok low");
    // cal_start in the third sweep starts a new calibration, which serves the window of that time
    low_edge = 2;
    high_edge = 9;
    fork
      start_calibration();
      begin
        wait (ctrl.state == RESWEEP);
        low_edge = 3;
        wait (ctrl.state == VOTE && ctrl.code == 4'd7);
        low_edge = 6;
        high_edge = 13;
        start_calibration();
      end
    join
    wait_ready(CALIBRATION_LIMIT, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd9, "cal_start in the third sweep restarts");
    window_core = 1'b0;
  endtask

  // Case: repeated calibrations on the model at a static rail, with the window 5..11 and the cell on
  // tap 8 0.18 mV above its tap at code 12, and every cell's threshold drawn afresh every 0.5 ns with
  // 0.276 mV rms, the threshold noise estimate at fs. The core's VDD/2 node settles a one-code step
  // to about 1 uV in a dwell, where the model's default node time constant would leave 0.4 mV, more
  // than the margin under test, so the two cells get 30 ns here.
  task automatic case_edge_noise();
    int taken;
    int expected;
    int votes;
    int failed;
    real margin;
    real node_tau;
    fresh_start();
    node_tau = core.cell4.node_tau_ns;
    set_window(5, 11);
    core.cell4.offset_mv = 1e3 * (8.0 / 15.0 * VDD + 0.18e-3 - core.cell4.ratio(4'd12) * VDD);
    core.cell3.node_tau_ns = 30.0;
    core.cell4.node_tau_ns = 30.0;
    model_trim(expected, margin);
    check(expected == 8 && margin > 0.17e-3 && margin < 0.19e-3,
          $sformatf("the model's window 5..11 gives 8 with code 12 0.18 mV off (%0d, %0.3f mV)", expected,
                    1e3 * margin));
    set_noise(0.276);
    votes = third_sweeps;
    failed = 0;
    for (int run = 0; run < NOISE_RUNS; run++) begin
      calibrate(taken);
      if (cal_ok !== 1'b1)
        failed++;
      check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd8,
            $sformatf("noisy calibration %0d: cal_ok and trim 8 (cal_ok %b trim %0d)", run, cal_ok, trim));
      clocks(20);
    end
    votes = third_sweeps - votes;
    $display("NOISE calibrations %0d failed %0d third sweeps %0d", NOISE_RUNS, failed, votes);
    check(votes > 0, "the noise moved code 12 between sweeps in at least one calibration");
    set_noise(0.0);
    core.cell3.node_tau_ns = node_tau;
    core.cell4.node_tau_ns = node_tau;
  endtask

  localparam int CASES = 36;

  string   case_name = "";
  realtime case_started = 0.0;
  int      case_checks;
  int      case_failures;

  task automatic run(input int index);
    case_started = $realtime;
    case_checks = checks;
    case_failures = failures;
    case (index)
      0: begin
        case_name = "reset";
        case_reset();
      end
      1: begin
        case_name = "wake";
        case_wake();
      end
      2: begin
        case_name = "normal";
        case_normal();
      end
      3: begin
        case_name = "offsets";
        case_offsets();
      end
      4: begin
        case_name = "window_edges_sweep1_early";
        case_window_edges(1, 2);
      end
      5: begin
        case_name = "window_edges_sweep1_late";
        case_window_edges(1, 10);
      end
      6: begin
        case_name = "window_edges_sweep2_early";
        case_window_edges(2, 2);
      end
      7: begin
        case_name = "window_edges_sweep2_late";
        case_window_edges(2, 10);
      end
      8: begin
        case_name = "edge_failures";
        case_edge_failures();
      end
      9: begin
        case_name = "power_down";
        case_power_down();
      end
      10: begin
        case_name = "start_across_pd";
        case_start_across_pd();
      end
      11: begin
        case_name = "scramble";
        case_scramble();
      end
      12: begin
        case_name = "windows";
        case_windows();
      end
      13: begin
        case_name = "jump_residual";
        case_jump_residual();
      end
      14: begin
        case_name = "fail_dwell";
        case_fail_dwell();
      end
      15: begin
        case_name = "race_check";
        case_race(CHECK);
      end
      16: begin
        case_name = "race_load";
        case_race(LOAD);
      end
      17: begin
        case_name = "race_select";
        case_race(SELECT);
      end
      18: begin
        case_name = "race_finish";
        case_race(FINISH);
      end
      19: begin
        case_name = "race_resweep";
        case_race(RESWEEP);
      end
      20: begin
        case_name = "pd_phases_wake";
        case_pd_phases(0, 5);
      end
      21: begin
        case_name = "pd_phases_sweep";
        case_pd_phases(6, 11);
      end
      22: begin
        case_name = "pd_phases_load";
        case_pd_phases(12, 16);
      end
      23: begin
        case_name = "restart_early";
        case_restart(0, 3);
      end
      24: begin
        case_name = "restart_late";
        case_restart(4, 7);
      end
      25: begin
        case_name = "sense_codes";
        case_sense_codes();
      end
      26: begin
        case_name = "sense_banks";
        case_sense_banks();
      end
      27: begin
        case_name = "recover_count";
        case_recover_count();
      end
      28: begin
        case_name = "recover_release";
        case_recover_release();
      end
      29: begin
        case_name = "recover_modes";
        case_recover_modes();
      end
      30: begin
        case_name = "window_edges_odd_sweep1_early";
        case_window_edges(1, 2, 1'b1);
      end
      31: begin
        case_name = "window_edges_odd_sweep1_late";
        case_window_edges(1, 10, 1'b1);
      end
      32: begin
        case_name = "window_edges_odd_sweep2_early";
        case_window_edges(2, 2, 1'b1);
      end
      33: begin
        case_name = "window_edges_odd_sweep2_late";
        case_window_edges(2, 10, 1'b1);
      end
      34: begin
        case_name = "edge_disputes";
        case_edge_disputes();
      end
      35: begin
        case_name = "edge_noise";
        case_edge_noise();
      end
    endcase
    $display("CASE %s checks %0d failures %0d", case_name, checks - case_checks,
             failures - case_failures);
  endtask

  task automatic finish();
    if (deposited > 0)
      $display("DEPOSIT bits %0d", deposited);
    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  endtask

  // All cases, or the one that +case=N names, so that a script can run them side by side. Each case
  // begins with a reset, and the reset case from the state at time zero.
  initial begin
    int only;
    if ($test$plusargs("cases")) begin
      $display("CASES %0d", CASES);
      $finish;
    end
    #0.001;
    save_model();
    if ($value$plusargs("case=%d", only))
      run(only);
    else
      for (int i = 0; i < CASES; i++)
        run(i);
    finish();
  end

  // A case that runs for 1 ms has hung, since the longest takes about 0.15 ms
  initial
    forever begin
      #10us;
      if ($realtime - case_started > 1ms) begin
        failures++;
        $display("FAIL %s timed out", case_name);
        $display("CASE %s checks %0d failures %0d", case_name, checks - case_checks,
                 failures - case_failures);
        finish();
      end
    end

endmodule
