// Calibration of the macro model over mismatch draws of the cell thresholds, and the smallest droop
// that moves the code after it
`timescale 1ns / 1ps

module calibration_tb;

  localparam real REST = 1.2;
  localparam real PERIOD = 20.0;
  localparam real EDGE = 0.2;
  localparam real HOLD = 150.0;

  real        vdd = REST;
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       cal_start = 1'b0;
  logic [6:0] therm;
  logic [2:0] code;
  logic       droop;
  logic       over;
  logic       ready;
  logic       cal_ok;
  logic [3:0] trim;

  int  first = 0;
  int  draws = 10;
  real sigma_mv = 3.52;

  rds_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic set_offsets(input int draw);
    int seed;
    int microvolts;
    seed = 7919 * (draw + 1);
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell0.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell1.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell2.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell3.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell4.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell5.offset_mv = microvolts * 1e-3;
    microvolts = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
    dut.core.cell6.offset_mv = microvolts * 1e-3;
  endtask

  // Does a held droop of this size raise therm[3] within HOLD ns
  task automatic moves(input real size, output logic moved);
    vdd = REST;
    dut.core.settle();
    #20;
    moved = 1'b0;
    for (int i = 1; i <= 10; i++) begin
      #(EDGE / 10);
      vdd = REST - size * i / 10;
    end
    fork
      begin : hold
        #(HOLD);
      end
      begin : watch
        @(posedge therm[3]);
        moved = 1'b1;
      end
    join_any
    disable fork;
    vdd = REST;
  endtask

  // Bisection to 1 mV between 0 and 250 mV, as the transistor bench does
  task automatic smallest_droop(output real size);
    real  low;
    real  high;
    logic moved;
    low = 0.0;
    high = 0.25;
    moves(high, moved);
    if (!moved) begin
      size = -1.0;
      return;
    end
    while (high - low > 1e-3) begin
      moves((low + high) / 2, moved);
      if (moved)
        high = (low + high) / 2;
      else
        low = (low + high) / 2;
    end
    size = high;
  endtask

  initial begin
    real size;
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    for (int draw = first; draw < first + draws; draw++) begin
      set_offsets(draw);
      vdd = REST;
      pd = 1'b1;
      cal_start = 1'b0;
      #5 rst_n = 1'b0;
      #(3 * PERIOD) rst_n = 1'b1;
      #(2 * PERIOD) pd = 1'b0;
      wait (ready === 1'b1);
      #(3 * PERIOD) cal_start = 1'b1;
      #(3 * PERIOD) cal_start = 1'b0;
      wait (ready === 1'b0);
      wait (ready === 1'b1);
      #(3 * PERIOD);
      smallest_droop(size);
      $display("DRAW %0d cal_ok %b trim %0d droop_mv %0.1f offset3_mv %0.3f offset4_mv %0.3f", draw,
               cal_ok, trim, size * 1e3, dut.core.cell3.offset_mv, dut.core.cell4.offset_mv);
      rst_n = 1'bx;
      pd = 1'bx;
      #5;
    end
    $display("DONE");
    $finish;
  end

endmodule
