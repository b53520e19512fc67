// Real-number model of the rebound droop sensor's analog core: the ladder and seven cells on taps 4 to 10
`timescale 1ns / 1ps

module rds_core_model (
  input  real        vdd,
  input  logic       pd,
  input  logic [3:0] trim,
  output logic [6:0] qb
);

  real tap4;
  real tap5;
  real tap6;
  real tap7;
  real tap8;
  real tap9;
  real tap10;

  rds_ladder ladder (.tap4, .tap5, .tap6, .tap7, .tap8, .tap9, .tap10);

  rds_cell #(.INDEX(0)) cell0 (.qb(qb[0]));
  rds_cell #(.INDEX(1)) cell1 (.qb(qb[1]));
  rds_cell #(.INDEX(2)) cell2 (.qb(qb[2]));
  rds_cell #(.INDEX(3)) cell3 (.qb(qb[3]));
  rds_cell #(.INDEX(4)) cell4 (.qb(qb[4]));
  rds_cell #(.INDEX(5)) cell5 (.qb(qb[5]));
  rds_cell #(.INDEX(6)) cell6 (.qb(qb[6]));

  // Time steps: every change of an input, and a timer whose step shrinks near a decision
  localparam real STEP_MIN_NS = 0.02;
  localparam real STEP_MAX_NS = 50.0;

  real  updated_at = 0.0;
  real  deadline = 0.0;
  logic pd_last = 1'b1;

  always @(vdd, pd, trim)
    update();

  // Taps and thresholds at rest, for benches that start from a settled rail
  task automatic settle();
    ladder.settle(vdd);
    cell0.settle(vdd, trim);
    cell1.settle(vdd, trim);
    cell2.settle(vdd, trim);
    cell3.settle(vdd, trim);
    cell4.settle(vdd, trim);
    cell5.settle(vdd, trim);
    cell6.settle(vdd, trim);
    pd_last = pd;
    update();
    cell0.decide();
    cell1.decide();
    cell2.decide();
    cell3.decide();
    cell4.decide();
    cell5.decide();
    cell6.decide();
  endtask

  task automatic update();
    real h;
    real step;
    h = $realtime - updated_at;
    updated_at = $realtime;

    ladder.advance(h, vdd, pd_last);
    cell0.advance(h, vdd, tap4, pd, trim);
    cell1.advance(h, vdd, tap5, pd, trim);
    cell2.advance(h, vdd, tap6, pd, trim);
    cell3.advance(h, vdd, tap7, pd, trim);
    cell4.advance(h, vdd, tap8, pd, trim);
    cell5.advance(h, vdd, tap9, pd, trim);
    cell6.advance(h, vdd, tap10, pd, trim);
    pd_last = pd;

    step = STEP_MAX_NS;
    if (cell0.horizon_ns < step) step = cell0.horizon_ns;
    if (cell1.horizon_ns < step) step = cell1.horizon_ns;
    if (cell2.horizon_ns < step) step = cell2.horizon_ns;
    if (cell3.horizon_ns < step) step = cell3.horizon_ns;
    if (cell4.horizon_ns < step) step = cell4.horizon_ns;
    if (cell5.horizon_ns < step) step = cell5.horizon_ns;
    if (cell6.horizon_ns < step) step = cell6.horizon_ns;
    if (step < STEP_MIN_NS) step = STEP_MIN_NS;
    deadline = $realtime + step;
    fork
      timer(step);
    join_none
  endtask

  // A timer left over from before the last input change ends early and is dropped
  task automatic timer(input real step);
    #(step);
    if ($realtime >= deadline - 0.001)
      update();
  endtask

endmodule
