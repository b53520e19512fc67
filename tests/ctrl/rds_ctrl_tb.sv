// Directed bench of rds_ctrl with a behavioural sensor
`timescale 1ns / 1ps

module rds_ctrl_tb;

  localparam real PERIOD = 20.0;        // 50 MHz pin clock
  localparam int  WAKE_CLOCKS = 162;    // two release flops, then 160 counted clocks
  localparam int  DWELL = 32;

  logic       clk_pin = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       cal_start = 1'bx;
  logic [3:0] trim;
  logic       ready;
  logic       cal_ok;

  // Macro clock NAND and the pd path, with delays that the race cases move
  real  nand_delay = 0.0;
  real  pd_delay = 0.0;
  logic clk_int;
  logic pd_ctrl;

  always @(clk_pin or pd)
    clk_int <= #(nand_delay) ~(clk_pin & ~pd);

  always @(pd)
    pd_ctrl <= #(pd_delay) pd;

  always #(PERIOD / 2) clk_pin = ~clk_pin;

  // Sensor: the valid window runs from low_edge to high_edge, shift moves both edges up (a droop
  // lowers every threshold, so the same reading needs a higher code), and the taps follow the
  // trim 100 ns late.
  int   low_edge = 5;
  int   high_edge = 11;
  int   shift = 0;
  int   hole = -1;
  logic tap7_high = 1'b0;
  logic tap8_high = 1'b0;

  always @(trim or low_edge or high_edge or shift or hole) begin
    tap7_high <= #100 int'(trim) < low_edge + shift || int'(trim) == hole;
    tap8_high <= #100 int'(trim) <= high_edge + shift;
  end

  rds_ctrl dut (
    .clk       (clk_int),
    .rst_n     (rst_n),
    .pd        (pd_ctrl),
    .cal_start (cal_start),
    .tap7_high (tap7_high),
    .tap8_high (tap8_high),
    .trim      (trim),
    .ready     (ready),
    .cal_ok    (cal_ok)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (trim %0d ready %b cal_ok %b)", $realtime, what, trim, ready,
               cal_ok);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk_int);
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
    wait_ready(2 * 16 * DWELL + 3 * DWELL + 20, taken);
  endtask

  // Waits until the sweep shows code on trim in the given sweep (1 or 2)
  task automatic wait_sweep_code(input int sweep, input int code);
    int seen = 0;
    int last = -1;
    int guard = 0;
    while (guard < 4000) begin
      @(posedge clk_int);
      #1;
      guard++;
      if (int'(trim) == code && last != code && dut.sweeping) begin
        seen++;
        if (seen == sweep)
          return;
      end
      last = int'(trim);
    end
    check(1'b0, $sformatf("sweep %0d never showed code %0d", sweep, code));
  endtask

  task automatic expect_failed_calibration(input logic [3:0] kept, input string what);
    int taken;
    calibrate(taken);
    check(ready === 1'b1, {what, ": ready rises after the calibration"});
    check(cal_ok === 1'b0, {what, ": cal_ok stays low"});
    check(trim === kept, {what, ": trim in use kept"});
  endtask

  task automatic fresh_start();
    reset_chip();
    begin
      int taken;
      wait_ready(WAKE_CLOCKS + 10, taken);
    end
    low_edge = 5;
    high_edge = 11;
    shift = 0;
    hole = -1;
  endtask

  // Case: reset from an unknown state, with the clock stopped and with it running
  task automatic case_reset();
    pd = 1'b1;
    cal_start = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b0;
    #1;
    check(trim === 4'd8, "reset without clock sets trim to 8");
    check(ready === 1'b0, "reset without clock clears ready");
    check(cal_ok === 1'b0, "reset without clock clears cal_ok");
    pd = 1'b0;
    clocks(5);
    check(trim === 4'd8 && ready === 1'b0 && cal_ok === 1'b0, "outputs held during reset");
    #3 rst_n = 1'b1;
    begin
      int taken;
      wait_ready(WAKE_CLOCKS + 10, taken);
      check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after reset, expected %0d", taken,
                                            WAKE_CLOCKS));
    end
  endtask

  // Case: wake count, exactly 160 counted clocks after the release, then the clock stops
  task automatic case_wake();
    int taken;
    int gated_edges;
    fresh_start();
    power_down(10);
    check(ready === 1'b0, "ready low right after pd");
    wait_ready(400, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after pd falls, expected %0d", taken,
                                          WAKE_CLOCKS));
    gated_edges = 0;
    fork
      begin
        clocks(100);
      end
      begin
        forever @(posedge dut.gclk) gated_edges++;
      end
    join_any
    disable fork;
    check(gated_edges <= 1, $sformatf("controller clock gated when ready (%0d edges)",
                                      gated_edges));
    // A runt pulse on the falling edge of pd
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (5) @(posedge clk_pin);
    #3 pd = 1'b0;
    #0.3 pd = 1'b1;
    #0.2 pd = 1'b0;
    wait_ready(400, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after a runt at pd fall", taken));
  endtask

  // Case: normal calibrations and their register sequence
  task automatic case_normal();
    int taken;
    int codes_seen;
    int last_code;
    fresh_start();
    start_calibration();
    clocks(3);
    check(cal_ok === 1'b0, "cal_ok low after cal_start");
    check(ready === 1'b0, "ready low during calibration");
    // Both sweeps show every code in order
    codes_seen = 0;
    last_code = -1;
    taken = 0;
    while (ready !== 1'b1 && taken < 1200) begin
      @(posedge clk_int);
      #1;
      taken++;
      if (dut.sweeping && int'(trim) != last_code) begin
        if (codes_seen < 32)
          check(int'(trim) == codes_seen % 16, $sformatf("sweep step %0d shows code %0d",
                                                         codes_seen, trim));
        codes_seen++;
        last_code = int'(trim);
      end
      if (!dut.sweeping)
        last_code = -1;
      if (ready !== 1'b1)
        check(cal_ok === 1'b0, "cal_ok low until ready");
    end
    check(codes_seen == 33, $sformatf("two sweeps and a check, %0d codes shown", codes_seen));
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd8, "window 5..11 gives trim 8");
    // Window 3..10, midpoint rounded down
    low_edge = 3;
    high_edge = 10;
    calibrate(taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd6, "window 3..10 gives trim 6");
    // Window of one code
    low_edge = 9;
    high_edge = 9;
    calibrate(taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd9, "window 9..9 gives trim 9");
    // Select moves one clock before cal_ok rises
    low_edge = 4;
    high_edge = 12;
    start_calibration();
    wait (dut.state == 4'b0010);
    taken = 0;
    while (trim !== 4'd8 || dut.sweeping) begin
      @(posedge clk_int);
      #1;
    end
    check(cal_ok === 1'b0, "cal_ok still low when the trim switches");
    @(posedge clk_int);
    #1;
    check(cal_ok === 1'b1 && ready === 1'b1, "cal_ok and ready one clock after the switch");
  endtask

  // Case: a droop or an overshoot at each window edge during either sweep (R5)
  task automatic case_window_edges();
    int edges[4];
    int shifts[4];
    edges[0] = 4;
    edges[1] = 5;
    edges[2] = 11;
    edges[3] = 12;
    shifts[0] = -1;
    shifts[1] = 1;
    shifts[2] = -1;
    shifts[3] = 1;
    fresh_start();
    // A first calibration to a code apart from reset
    low_edge = 4;
    high_edge = 9;
    begin
      int taken;
      calibrate(taken);
    end
    check(trim === 4'd6 && cal_ok === 1'b1, "window 4..9 gives trim 6");
    low_edge = 5;
    high_edge = 11;
    for (int sweep = 1; sweep <= 2; sweep++) begin
      for (int i = 0; i < 4; i++) begin
        int taken;
        fork
          calibrate(taken);
          begin
            wait_sweep_code(sweep, edges[i]);
            shift = shifts[i];
            while (int'(trim) == edges[i]) @(posedge clk_int);
            shift = 0;
          end
        join
        check(ready === 1'b1 && cal_ok === 1'b0 && trim === 4'd6,
              $sformatf("shift %0d at code %0d of sweep %0d fails and keeps trim", shifts[i],
                        edges[i], sweep));
      end
    end
    // The case of the design review: a droop over codes 12 and 13 of the first sweep
    begin
      int taken;
      fork
        calibrate(taken);
        begin
          wait_sweep_code(1, 12);
          shift = 2;
          while (int'(trim) != 14) @(posedge clk_int);
          shift = 0;
        end
      join
      check(ready === 1'b1 && cal_ok === 1'b0 && trim === 4'd6, "droop over codes 12 and 13 fails");
    end
    // A window that moves away before the final check
    begin
      int taken;
      fork
        calibrate(taken);
        begin
          wait (dut.state == 4'b0010);
          shift = 4;
          wait (dut.state != 4'b0010);
          shift = 0;
        end
      join
      check(ready === 1'b1 && cal_ok === 1'b0 && trim === 4'd6, "midpoint that fails its check");
    end
  endtask

  // Case: pd during calibration, cal_start in power-down and during the wake count (R6)
  task automatic case_power_down();
    int taken;
    fresh_start();
    low_edge = 3;
    high_edge = 9;
    calibrate(taken);
    check(trim === 4'd6 && cal_ok === 1'b1, "window 3..9 gives trim 6");
    low_edge = 8;
    high_edge = 12;
    fork
      start_calibration();
      begin
        wait_sweep_code(1, 6);
        power_down(20);
      end
    join
    check(trim === 4'd6, "trim in use kept through pd during calibration");
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, $sformatf("ready %0d clocks after pd during calibration", taken));
    check(cal_ok === 1'b0 && trim === 4'd6, "interrupted calibration leaves cal_ok low, trim kept");
    clocks(2 * 16 * DWELL);
    check(trim === 4'd6 && ready === 1'b1, "interrupted calibration does not resume");
    // A completed calibration, then cal_start pulses and stays high in power-down
    calibrate(taken);
    check(trim === 4'd10 && cal_ok === 1'b1, "window 8..12 gives trim 10");
    low_edge = 2;
    high_edge = 6;
    @(posedge clk_pin);
    #2 pd = 1'b1;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b1;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b0;
    repeat (5) @(posedge clk_pin);
    cal_start = 1'b1;
    repeat (5) @(posedge clk_pin);
    #3 pd = 1'b0;
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(taken == WAKE_CLOCKS, "ready after the wake count with cal_start held in pd");
    clocks(2 * 16 * DWELL);
    check(trim === 4'd10 && cal_ok === 1'b1 && ready === 1'b1, "cal_start in power-down ignored");
    cal_start = 1'b0;
    // cal_start during the wake count is served when the count ends
    power_down(5);
    clocks(50);
    start_calibration();
    clocks(5);
    check(cal_ok === 1'b0, "cal_ok low after cal_start in the wake count");
    wait_ready(WAKE_CLOCKS + 10, taken);
    check(ready === 1'b0, "ready stays low when the wake count ends with a request");
    wait_ready(2 * 16 * DWELL + 3 * DWELL + 20, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd4, "request from the wake count served");
  endtask

  // Case: truncated, absent and broken windows (R8)
  task automatic case_windows();
    int taken;
    fresh_start();
    low_edge = 4;
    high_edge = 10;
    calibrate(taken);
    check(trim === 4'd7 && cal_ok === 1'b1, "window 4..10 gives trim 7");
    low_edge = 0;
    high_edge = 6;
    expect_failed_calibration(4'd7, "window reaching code 0");
    low_edge = 9;
    high_edge = 15;
    expect_failed_calibration(4'd7, "window reaching code 15");
    low_edge = 9;
    high_edge = 20;
    expect_failed_calibration(4'd7, "window beyond code 15");
    low_edge = 20;
    high_edge = 30;
    expect_failed_calibration(4'd7, "absent window");
    low_edge = 12;
    high_edge = 5;
    expect_failed_calibration(4'd7, "no code valid, both taps wrong");
    low_edge = 3;
    high_edge = 11;
    hole = 7;
    expect_failed_calibration(4'd7, "window with a hole");
    hole = -1;
    low_edge = 1;
    high_edge = 14;
    calibrate(taken);
    check(trim === 4'd7 && cal_ok === 1'b1, "widest window 1..14 gives trim 7");
  endtask

  // Case: failed calibration restores the old trim and keeps ready low for one dwell (review case 14)
  task automatic case_fail_dwell();
    int low_clocks;
    fresh_start();
    low_edge = 0;
    high_edge = 6;
    start_calibration();
    wait (dut.state == 4'b0100);
    @(posedge clk_int);
    #1;
    check(trim === 4'd8, "old trim back on the cells after a failure");
    low_clocks = 1;
    while (ready !== 1'b1 && low_clocks < 100) begin
      check(trim === 4'd8, "old trim held while ready is low");
      @(posedge clk_int);
      #1;
      low_clocks++;
    end
    check(low_clocks == DWELL, $sformatf("ready low %0d clocks after a failure, expected %0d",
                                         low_clocks, DWELL));
  endtask

  // Case: pd rises while the pin clock is high around the commit (review case 13). The NAND gives the
  // controller an extra edge while pd clears its state.
  task automatic case_race();
    logic [3:0] state_at;
    logic [3:0] states[4];
    states[0] = 4'b0010;
    states[1] = 4'b1100;
    states[2] = 4'b1010;
    states[3] = 4'b0011;
    for (int s = 0; s < 4; s++) begin
      for (int d = 0; d < 3; d++) begin
        int taken;
        logic [3:0] old_trim;
        logic [3:0] new_trim;
        fresh_start();
        // simultaneous, clock first, reset first
        nand_delay = 0.0;
        pd_delay = 0.0;
        if (d == 1)
          pd_delay = 0.05;
        if (d == 2)
          nand_delay = 0.05;
        low_edge = 1;
        high_edge = 4;
        old_trim = 4'd8;
        new_trim = 4'd2;
        start_calibration();
        // the last clock of the check dwell, or the commit states
        if (states[s] == 4'b0010)
          wait (dut.state == 4'b0010 && dut.count == 5'd31);
        else
          wait (dut.state == states[s]);
        @(posedge clk_pin);
        #2 pd = 1'b1;
        #1;
        check(trim === old_trim || trim === new_trim,
              $sformatf("race at state %b, delays %0.2f/%0.2f: trim %0d is old or new", states[s],
                        nand_delay, pd_delay, trim));
        if (cal_ok === 1'b1)
          check(trim === new_trim, "race: cal_ok only with the new trim");
        repeat (10) @(posedge clk_pin);
        #3 pd = 1'b0;
        wait_ready(WAKE_CLOCKS + 10, taken);
        check(trim === old_trim || trim === new_trim, "race: trim old or new after the wake");
        if (cal_ok === 1'b1)
          check(trim === new_trim, "race: cal_ok after the wake only with the new trim");
        if (states[s] == 4'b0011)
          check(trim === old_trim && cal_ok === 1'b0, "race during the sweep keeps the old trim");
        nand_delay = 0.0;
        pd_delay = 0.0;
      end
    end
  endtask

  // Case: cal_start during a calibration starts it again
  task automatic case_restart();
    int taken;
    fresh_start();
    low_edge = 3;
    high_edge = 11;
    fork
      start_calibration();
      begin
        wait_sweep_code(2, 5);
        low_edge = 5;
        high_edge = 13;
        start_calibration();
      end
    join
    wait_ready(2 * 16 * DWELL + 3 * DWELL + 20, taken);
    check(ready === 1'b1 && cal_ok === 1'b1 && trim === 4'd9, "cal_start mid-calibration restarts");
  endtask

  initial begin
    case_reset();
    case_wake();
    case_normal();
    case_window_edges();
    case_power_down();
    case_windows();
    case_fail_dwell();
    case_race();
    case_restart();
    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL bench timed out");
    $display("RESULT checks %0d failures %0d", checks, failures + 1);
    $finish;
  end

endmodule
