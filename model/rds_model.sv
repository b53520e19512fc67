// Rebound droop sensor macro for system simulation: the real-number core behind the RTL of both logic
// domains. The switched domain keeps its state in power-down here, where the silicon loses it.
`timescale 1ns / 1ps

module rds_model (
  input  real        vdd,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_start,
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

  assign clk_gated = clk & ~pd;

  rds_core_model core (.vdd, .pd, .trim(core_trim), .qb);

  rds_logic logic_blocks (
    .clk(clk_gated), .rst_n, .pdb(~pd), .cal_start, .qb, .core_trim, .therm, .code, .droop, .over,
    .ready, .cal_ok, .trim
  );

endmodule
