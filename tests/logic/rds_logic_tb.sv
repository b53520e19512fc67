// Logic bench of the macro: rds_ctrl, rds_keep on the kit's cell models, rds_encoder and the model of
// rds_retain around the real-number model of the core, with a model of the switched supply
`timescale 1ns / 1ps

module rds_logic_tb;

  localparam real PERIOD_50MHZ = 20.0;
  localparam real PERIOD_19MHZ = 1000.0 / 19.2;
  localparam real VDD = 1.2;
  localparam int  WAKE_CLOCKS = 162;    // two release flops, then 160 counted clocks
  localparam int  DWELL = 16;
  localparam int  CALIBRATION_LIMIT = 2 * 16 * DWELL + 3 * DWELL + 20;

  localparam logic [3:0] WAKE    = 4'b0000;
  localparam logic [3:0] SWEEP   = 4'b0001;
  localparam logic [3:0] RESWEEP = 4'b0011;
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
  logic [3:0] bank_data_n;
  logic       select_load;
  logic       select_data_n;
  logic       cal_ok_set;
  logic       cal_ok_clear;
  logic [2:0] code_n;
  logic       droop_n;
  logic       over_n;
  logic [3:0] core_trim_n_seen;
  logic       ready_n_seen;
  logic       bank0_load_seen;
  logic       bank1_load_seen;
  logic [3:0] bank_data_n_seen;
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
  logic [3:0] bank0;
  logic [3:0] bank1;
  logic       select;
  logic       bank0_gate_n;
  logic       bank1_gate_n;
  logic       select_gate_n;
  logic       cal_ok_gate_n;
  logic [3:0] bank_data;
  logic       select_data;
  logic       bank_reset_n;
  logic       cal_ok_reset_n;

  rds_ctrl ctrl (
    .clk           (clk_int),
    .rst_n         (ctrl_rst_n),
    .cal_start     (cal_start),
    .qb3           (qb[3]),
    .qb4           (qb[4]),
    .trim          (trim),
    .select        (select),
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

  rds_encoder encoder (
    .qb      (qb),
    .ready   (ready),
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
    .bank0         (bank0),
    .bank1         (bank1),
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

  assign qb = !window_core ? model_qb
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
    `DEPOSIT(ctrl.ready, unknown)
    `DEPOSIT(ctrl.bank0_load, unknown)
    `DEPOSIT(ctrl.bank1_load, unknown)
    `DEPOSIT(ctrl.select_load, unknown)
    `DEPOSIT(ctrl.select_data_n, unknown)
    `DEPOSIT(ctrl.cal_ok_set, unknown)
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
    check(bank_data === 4'd0 && select_data === 1'b0 && core_trim === 4'd0,
          {what, ": data and core trim clamps low in power-down"});
  endtask

  // Everything that rds_retain holds
  function automatic logic [9:0] kept_state();
    return {retain.bank0, retain.bank1, retain.select, retain.cal_ok};
  endfunction

  task automatic fresh_start();
    int taken;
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
    check((select ? bank0 : bank1) === 4'd0,
          "idle bank holds code 8 (stored 0000) while loading");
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
  task automatic case_window_edges(input int sweep, input int clock);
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
        if (trim === 4'd8) begin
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
      logic [9:0] kept;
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
      clocks(2 * DWELL);
      check(ready === 1'b1 && kept_state() === kept, $sformatf("deposit %0d: stays idle", run));
    end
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
        repeat (10) @(posedge clk_pin);
        check_pd_pins(trim, cal_ok, what);
        #3 pd = 1'b0;
        wait_ready(WAKE_CLOCKS + 10, taken);
        check(taken == WAKE_CLOCKS, {what, ": wake count"});
        check(trim === old_trim || trim === new_trim, {what, ": trim old or new after the wake"});
        if (cal_ok === 1'b1)
          check(trim === new_trim, {what, ": cal_ok after the wake only with the new trim"});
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
      logic calibrating;
      string what;
      old_trim = trim;
      new_trim = 4'd7;
      next_trim = old_trim === 4'd5 ? 4'd9 : 4'd5;
      check(cal_ok === 1'b1 && (old_trim === 4'd5 || old_trim === 4'd9),
            $sformatf("pd at phase %0d: starts from trim 5 or 9 with cal_ok", phase));
      set_window(3, 12);
      calibrating = phase >= 5;
      if (phase == 16) begin
        // a failing window, for the fail dwell
        set_window(0, 6);
        new_trim = old_trim;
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

  localparam int CASES = 25;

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
