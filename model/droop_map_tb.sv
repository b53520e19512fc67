// Shortest droop that the cell on tap 7 flags, at each depth, on the core model at a fixed trim
`timescale 1ns / 1ps

module droop_map_tb;

  localparam real REST = 1.2;
  localparam real EDGE = 0.2;
  localparam real WATCH = 200.0;

  real        vdd = REST;
  logic       pd = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [6:0] qb;
  int         code;
  real        depth_from_mv = 60.0;
  real        depth_to_mv = 600.0;
  real        depth_step_mv = 20.0;
  real        longest_ns = 1000.0;
  real        resolution_ns = 0.05;

  rds_core_model core (.vdd, .pd, .trim, .qb);

  // A trapezoid droop of the given depth, its width counted between the edges' middles
  task automatic droop(input real depth, input real width, output logic flagged);
    real start;
    core.settle();
    #10;
    flagged = 1'b0;
    start = $realtime;
    for (int i = 1; i <= 10; i++) begin
      #(EDGE / 10);
      vdd = REST - depth * i / 10;
    end
    fork
      begin : pulse
        #(width - EDGE);
        for (int i = 9; i >= 0; i--) begin
          #(EDGE / 10);
          vdd = REST - depth * i / 10;
        end
        #(WATCH);
      end
      begin : watch
        @(negedge qb[3]);
        flagged = 1'b1;
      end
    join_any
    disable fork;
    vdd = REST;
    #1;
  endtask

  initial begin
    logic flagged;
    real  low;
    real  high;
    if ($value$plusargs("code=%d", code))
      trim = code[3:0];
    void'($value$plusargs("depth_from_mv=%f", depth_from_mv));
    void'($value$plusargs("depth_to_mv=%f", depth_to_mv));
    void'($value$plusargs("depth_step_mv=%f", depth_step_mv));
    #1;
    for (real depth = depth_from_mv; depth <= depth_to_mv + 1e-6; depth += depth_step_mv) begin
      droop(depth * 1e-3, longest_ns, flagged);
      if (!flagged)
        $display("MAP depth_mv %0.1f width_ns none", depth);
      else begin
        low = EDGE;
        high = longest_ns;
        while (high - low > resolution_ns) begin
          droop(depth * 1e-3, (low + high) / 2, flagged);
          if (flagged)
            high = (low + high) / 2;
          else
            low = (low + high) / 2;
        end
        $display("MAP depth_mv %0.1f width_ns %0.3f", depth, high);
      end
    end
    $display("MAP done");
    $finish;
  end

endmodule
