// Calibration of the macro model over mismatch draws of the cell thresholds, and the smallest droop
// that moves the code after it, with +fine also the fine trips of sense 01 and 10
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
  logic [1:0] sense = 2'b00;
  logic       recover = 1'b0;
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
  int  fine = 0;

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
    // A noise stream of its own for each draw, however the draws are shared out
    dut.core.cell0.noise_seed = 104729 * (draw + 1);
    dut.core.cell1.noise_seed = 104729 * (draw + 1) + 1;
    dut.core.cell2.noise_seed = 104729 * (draw + 1) + 2;
    dut.core.cell3.noise_seed = 104729 * (draw + 1) + 3;
    dut.core.cell4.noise_seed = 104729 * (draw + 1) + 4;
    dut.core.cell5.noise_seed = 104729 * (draw + 1) + 5;
    dut.core.cell6.noise_seed = 104729 * (draw + 1) + 6;
  endtask

  // Does a held droop of this size raise therm[3] within HOLD ns, or with rise an overshoot over. A
  // flag that is already up at rest counts as moved at size 0.
  task automatic moves(input real size, input logic rise, output logic moved);
    vdd = REST;
    dut.core.settle();
    #20;
    moved = rise ? over : therm[3];
    if (moved === 1'b1 || size == 0.0)
      return;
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

  // Bisection to 1 mV between 0 and 250 mV, as the transistor bench does. -1 when 250 mV does not move
  // the code and 0 when it has moved at rest.
  task automatic smallest_step(input logic rise, output real size);
    real  low;
    real  high;
    logic moved;
    moves(0.0, rise, moved);
    if (moved === 1'b1) begin
      size = 0.0;
      return;
    end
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

  // The sense inputs reach the core trim through logic alone. We wait a few clocks anyway, and each
  // step settles the core at the new trim.
  task automatic fine_trips(input int draw, input real droop_00);
    real        over_00;
    real        droop_01;
    real        over_01;
    real        droop_10;
    real        over_10;
    logic [3:0] code_01;
    logic [3:0] code_10;
    smallest_step(1'b1, over_00);
    sense = 2'b01;
    #(3 * PERIOD);
    code_01 = dut.core_trim;
    smallest_step(1'b0, droop_01);
    smallest_step(1'b1, over_01);
    sense = 2'b10;
    #(3 * PERIOD);
    code_10 = dut.core_trim;
    smallest_step(1'b0, droop_10);
    smallest_step(1'b1, over_10);
    sense = 2'b00;
    #(3 * PERIOD);
    $display({"FINE %0d cal_ok %b step %0d trim %0d low %0d high %0d code_01 %0d code_10 %0d ",
              "droop_00_mv %0.1f over_00_mv %0.1f droop_01_mv %0.1f over_01_mv %0.1f droop_10_mv %0.1f ",
              "over_10_mv %0.1f"}, draw, cal_ok, dut.logic_blocks.ctrl.FINE_STEP, trim,
             dut.logic_blocks.ctrl.low, dut.logic_blocks.ctrl.high, code_01, code_10, droop_00 * 1e3,
             over_00 * 1e3, droop_01 * 1e3, over_01 * 1e3, droop_10 * 1e3, over_10 * 1e3);
  endtask

  initial begin
    real size;
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    void'($value$plusargs("fine=%d", fine));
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
      smallest_step(1'b0, size);
      $display("DRAW %0d cal_ok %b trim %0d droop_mv %0.1f offset3_mv %0.3f offset4_mv %0.3f", draw,
               cal_ok, trim, size * 1e3, dut.core.cell3.offset_mv, dut.core.cell4.offset_mv);
      if (fine != 0)
        fine_trips(draw, size);
      rst_n = 1'bx;
      pd = 1'bx;
      #5;
    end
    $display("DONE");
    $finish;
  end

endmodule
