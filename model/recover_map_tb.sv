// Hold and release of the droop flag with recover high, over droop depth and duration, on the macro model
`timescale 1ns / 1ps

module recover_map_tb;

  localparam real REST = 1.2;
  localparam real PERIOD = 20.0;
  localparam real EDGE = 0.2;
  localparam real HOLD = 150.0;
  localparam real RESOLUTION_NS = 2.0;
  localparam real RELEASE_LONGEST_NS = 2000.0;

  localparam int DEPTHS = 7;
  localparam int WIDTHS = 12;
  real DEPTH_MV [DEPTHS] = '{80.0, 100.0, 120.0, 150.0, 200.0, 300.0, 400.0};
  real WIDTH_NS [WIDTHS] = '{20.0, 50.0, 100.0, 200.0, 300.0, 400.0, 500.0, 750.0, 1000.0, 1500.0, 2000.0,
                             3000.0};

  real        vdd = REST;
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       cal_start = 1'b0;
  logic [1:0] sense = 2'b00;
  logic       recover = 1'b0;
  logic [6:0] therm;
  logic [2:0] code;
  logic       droop;
  logic       over;
  logic       ready;
  logic       cal_ok;
  logic [3:0] trim;

  int sense_code = 0;

  rds_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Pin events of the case in progress
  logic recording = 1'b0;
  int   droop_rises;
  real  droop_rise_at;
  real  droop_first_fall_at;
  real  droop_fall_at;
  real  over_rise_at;

  always @(posedge droop)
    if (recording) begin
      droop_rises++;
      if (droop_rise_at < 0.0)
        droop_rise_at = $realtime;
    end

  always @(negedge droop)
    if (recording) begin
      if (droop_first_fall_at < 0.0)
        droop_first_fall_at = $realtime;
      droop_fall_at = $realtime;
    end

  always @(posedge over)
    if (recording && over_rise_at < 0.0)
      over_rise_at = $realtime;

  // Smallest held step that raises therm[3], or with rise over, by bisection to 1 mV
  task automatic moves(input real size, input logic rise, output logic moved);
    vdd = REST;
    dut.core.settle();
    #20;
    moved = 1'b0;
    for (int i = 1; i <= 10; i++) begin
      #(EDGE / 10);
      vdd = rise ? REST + size * i / 10 : REST - size * i / 10;
    end
    fork
      begin : hold
        #(HOLD);
      end
      begin : watch
        if (rise)
          @(posedge over);
        else
          @(posedge therm[3]);
        moved = 1'b1;
      end
    join_any
    disable fork;
    vdd = REST;
  endtask

  task automatic smallest_step(input logic rise, output real size);
    real  low;
    real  high;
    logic moved;
    low = 0.0;
    high = 0.25;
    moves(high, rise, moved);
    if (!moved) begin
      size = -1.0;
      return;
    end
    while (high - low > 1e-3) begin
      moves((low + high) / 2, rise, moved);
      if (moved)
        high = (low + high) / 2;
      else
        low = (low + high) / 2;
    end
    size = high;
  endtask

  // A trapezoid droop from rest, its width counted between the edges' middles. The latch is cleared
  // by recover low first, so that no case inherits a caught rise from the one before.
  task automatic droop_case(input real depth, input real width, output real end_at,
                            output logic stuck);
    recover = 1'b0;
    vdd = REST;
    dut.core.settle();
    #(2 * PERIOD);
    recover = 1'b1;
    #(2 * PERIOD);
    @(posedge clk);
    #3;
    droop_rises = 0;
    droop_rise_at = -1.0;
    droop_first_fall_at = -1.0;
    droop_fall_at = -1.0;
    over_rise_at = -1.0;
    recording = 1'b1;
    end_at = $realtime + width + EDGE / 2;
    for (int i = 1; i <= 10; i++) begin
      #(EDGE / 10);
      vdd = REST - depth * i / 10;
    end
    #(width - EDGE);
    for (int i = 9; i >= 0; i--) begin
      #(EDGE / 10);
      vdd = REST - depth * i / 10;
    end
    stuck = 1'b0;
    fork
      begin : limit
        #(dut.logic_blocks.recovery.HOLD_CLOCKS * PERIOD + 1000.0);
        stuck = droop;
      end
      begin : watch
        if (droop === 1'b1)
          @(negedge droop);
      end
    join_any
    disable fork;
    #(50.0);
    recording = 1'b0;
  endtask

  function automatic string after(input real at, input real end_at);
    if (at < 0.0)
      return "none";
    return $sformatf("%0.3f", at - end_at);
  endfunction

  // Released means held through the droop and cleared within 20 ns of over. A deep return raises over
  // within its own edge, before the middle that end_at marks.
  function automatic logic released(input real end_at);
    return over_rise_at >= end_at - EDGE && droop_fall_at >= over_rise_at
           && droop_first_fall_at >= end_at - EDGE && droop_fall_at - over_rise_at <= 20.0;
  endfunction

  initial begin
    real  droop_trip;
    real  over_trip;
    real  end_at;
    logic stuck;
    real  low;
    real  high;
    void'($value$plusargs("sense=%d", sense_code));
    pd = 1'b1;
    #5 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD) pd = 1'b0;
    wait (ready === 1'b1);
    #(3 * PERIOD) cal_start = 1'b1;
    #(3 * PERIOD) cal_start = 1'b0;
    wait (ready === 1'b0);
    wait (ready === 1'b1);
    sense = sense_code[1:0];
    #(3 * PERIOD);
    smallest_step(1'b0, droop_trip);
    smallest_step(1'b1, over_trip);
    $display("SETUP sense %b cal_ok %b trim %0d core_trim %0d droop_trip_mv %0.1f over_trip_mv %0.1f hold_clocks %0d period_ns %0.1f",
             sense, cal_ok, trim, dut.core_trim, droop_trip * 1e3, over_trip * 1e3,
             dut.logic_blocks.recovery.HOLD_CLOCKS, PERIOD);

    for (int d = 0; d < DEPTHS; d++)
      for (int w = 0; w < WIDTHS; w++) begin
        droop_case(DEPTH_MV[d] * 1e-3, WIDTH_NS[w], end_at, stuck);
        $display({"CASE depth_mv %0.1f width_ns %0.1f rises %0d rise_ns %s first_fall_ns %s fall_ns %s ",
                  "over_ns %s stuck %b released %b"}, DEPTH_MV[d], WIDTH_NS[w], droop_rises,
                 after(droop_rise_at, end_at - WIDTH_NS[w]), after(droop_first_fall_at, end_at),
                 after(droop_fall_at, end_at), after(over_rise_at, end_at), stuck, released(end_at));
      end

    // Shortest droop that over releases on its return, by bisection
    for (int d = 0; d < DEPTHS; d++) begin
      droop_case(DEPTH_MV[d] * 1e-3, RELEASE_LONGEST_NS, end_at, stuck);
      if (!released(end_at))
        $display("RELEASE depth_mv %0.1f width_ns none", DEPTH_MV[d]);
      else begin
        low = 2 * EDGE;
        high = RELEASE_LONGEST_NS;
        while (high - low > RESOLUTION_NS) begin
          droop_case(DEPTH_MV[d] * 1e-3, (low + high) / 2, end_at, stuck);
          if (released(end_at))
            high = (low + high) / 2;
          else
            low = (low + high) / 2;
        end
        $display("RELEASE depth_mv %0.1f width_ns %0.1f", DEPTH_MV[d], high);
      end
    end
    $display("DONE");
    $finish;
  end

endmodule
