// Curves of the core model for the datasheet: delay against droop size, and tap 7 against its
// threshold after a 200 mV step
`timescale 1ns / 1ps

module curves_tb;

  localparam real REST = 1.2;
  localparam real EDGE = 0.2;

  real        vdd = REST;
  logic       pd = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [6:0] qb;
  int         code = 8;

  rds_core_model core (.vdd, .pd, .trim, .qb);

  task automatic step(input real size);
    for (int i = 1; i <= 10; i++) begin
      #(EDGE / 10);
      vdd = REST - size * i / 10;
    end
  endtask

  initial begin
    real middle;
    void'($value$plusargs("code=%d", code));
    trim = code[3:0];
    #1;

    // Delay from the step's middle to qb3, for held droops of 60 to 300 mV
    for (int size_mv = 60; size_mv <= 300; size_mv += 10) begin
      vdd = REST;
      core.settle();
      #20;
      middle = $realtime + EDGE / 2;
      fork
        begin : hold
          step(size_mv * 1e-3);
          #(200.0);
          $display("DELAY size_mv %0d delay_ns none", size_mv);
        end
        begin : watch
          @(negedge qb[3]);
          $display("DELAY size_mv %0d delay_ns %0.3f", size_mv, $realtime - middle);
        end
      join_any
      disable fork;
    end

    // Tap 7, the threshold of its cell and qb3 every 5 ns after a held 200 mV step. The model only
    // moves its state when it steps, so we make it step at each sample.
    vdd = REST;
    core.settle();
    #20;
    middle = $realtime + EDGE / 2;
    step(0.2);
    for (int i = 0; i <= 400; i++) begin
      core.update();
      $display("WAVE t_ns %0.1f vdd %0.4f tap7 %0.5f threshold %0.5f qb3 %b", $realtime - middle, vdd,
               core.tap7, core.cell3.threshold, qb[3]);
      #5;
    end
    $display("CURVES done");
    $finish;
  end

endmodule
