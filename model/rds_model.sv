// Rebound droop sensor macro for system simulation: the real-number core behind the RTL of both logic
// domains, with the trip select and the overshoot-recovery hold, and the model of rds_retain. The
// switched domain keeps its state in power-down here, where the silicon loses it.
`timescale 1ns / 1ps

module rds_model (
  input  real        vdd,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_start,
  input  logic [1:0] sense,
  input  logic       recover,
  output logic [6:0] therm,
  output logic [2:0] code,
  output logic       droop,
  output logic       over,
  output logic       ready,
  output logic       cal_ok,
  output logic [3:0] trim
);

  logic [6:0] qb;
  logic [3:0] core_trim;
  logic       clk_gated;
  logic [7:0] bank0;
  logic [7:0] bank1;
  logic       select;
  logic       bank0_gate_n;
  logic       bank1_gate_n;
  logic       select_gate_n;
  logic       cal_ok_gate_n;
  logic [7:0] bank_data;
  logic       select_data;
  logic       awake;
  logic       bank_reset_n;
  logic       cal_ok_reset_n;

  assign clk_gated = clk & ~pd;

  rds_core_model core (.vdd, .pd, .trim(core_trim), .qb);

  rds_logic logic_blocks (
    .clk(clk_gated), .rst_n, .pdb(~pd), .cal_start, .sense, .recover, .qb, .core_trim, .therm, .code,
    .droop, .over, .ready, .trim, .bank0_gate_n, .bank1_gate_n, .select_gate_n, .cal_ok_gate_n,
    .bank_data, .select_data, .awake, .bank_reset_n, .cal_ok_reset_n, .bank0, .bank1, .select, .cal_ok
  );

  rds_retain retain (
    .bank0_gate_n, .bank1_gate_n, .select_gate_n, .cal_ok_gate_n, .bank_data, .select_data,
    .cal_ok_data(awake), .bank_reset_n, .select_reset_n(rst_n), .cal_ok_reset_n, .bank0, .bank1,
    .select, .cal_ok
  );

endmodule
