// Detection delay of the core model after a 1.2 V to 1.0 V droop, the step of the detection row
`timescale 1ns / 1ps

module step_tb;

  localparam real RAIL = 1.2;
  localparam real DROOP = 0.2;
  localparam int INCREMENTS = 40;
  localparam real EDGE_NS = 0.2;
  localparam real TIMEOUT_NS = 200.0;

  real        vdd = RAIL;
  logic       pd = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [6:0] qb;
  int         code = -1;
  real        step_mid_ns;
  real        fall_ns = -1.0;
  logic       armed = 1'b0;

  rds_core_model core (.vdd, .pd, .trim, .qb);

  always @(negedge qb[3])
    if (armed && fall_ns < 0.0)
      fall_ns = $realtime;

  initial begin
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
      $fatal(1, "step_tb: +code=0..15 is required");
    trim = code[3:0];

    // The cells read their plusargs at time 0, so we settle after them.
    #1;
    core.settle();
    #99;
    if (qb[3] !== 1'b1 || qb[4] !== 1'b0)
      $fatal(1, "step_tb: qb3 must rest high and qb4 low at code %0d, qb is %b", code, qb);

    $display("tau_ns_read = %.9g", core.ladder.tau_ns);
    $display("ratio8_read = %.9g", core.cell3.ratio8);
    $display("trim_step_read = %.9g", core.cell3.trim_step);
    $display("share_read = %.9g", core.cell3.share);
    $display("node_tau_ns_read = %.9g", core.cell3.node_tau_ns);
    $display("kick_read = %.9g", core.cell3.kick);
    $display("delay_floor_ns_read = %.9g", core.cell3.delay_floor_ns);
    $display("delay_charge_read = %.9g", core.cell3.delay_charge);

    // A linear edge in fine increments, whose midpoint is the step's 50% point
    armed = 1'b1;
    step_mid_ns = $realtime + EDGE_NS / 2.0;
    for (int i = 1; i <= INCREMENTS; i++) begin
      #(EDGE_NS / INCREMENTS);
      vdd = RAIL - DROOP * i / INCREMENTS;
    end

    fork
      wait (fall_ns >= 0.0);
      #(TIMEOUT_NS);
    join_any
    disable fork;
    if (fall_ns < 0.0)
      $fatal(1, "step_tb: qb3 did not fall within %.0f ns of the step", TIMEOUT_NS);

    $display("model_delay_ns = %.6f", fall_ns - step_mid_ns);
    $finish;
  end

endmodule
