// Logic of the rebound droop sensor in both power domains, as rds_top wires it. rds_keep is always
// on, rds_ctrl, rds_recover and rds_encoder sit on vdd_sw, and the synchroniser's awake reaches the
// resets of rds_ctrl and rds_recover through one buffer on vdd_sw. The kept bits live in rds_retain beside this block, so their strobes,
// data and resets leave here and the stored bits come back.
`timescale 1ns / 1ps

module rds_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pdb,
  input  logic       cal_start,
  input  logic [1:0] sense,
  input  logic       recover,
  input  logic [6:0] qb,
  output logic [3:0] core_trim,
  output logic [6:0] therm,
  output logic [2:0] code,
  output logic       droop,
  output logic       over,
  output logic       ready,
  output logic [3:0] trim,
  output logic       bank0_gate_n,
  output logic       bank1_gate_n,
  output logic       select_gate_n,
  output logic       cal_ok_gate_n,
  output logic [7:0] bank_data,
  output logic       select_data,
  output logic       awake,
  output logic       bank_reset_n,
  output logic       cal_ok_reset_n,
  input  logic [7:0] bank0,
  input  logic [7:0] bank1,
  input  logic       select,
  input  logic       cal_ok
);

  logic       ctrl_rst_n;
  logic [3:0] core_trim_n;
  logic       ready_n;
  logic       bank0_load;
  logic       bank1_load;
  logic [7:0] bank_data_n;
  logic       select_load;
  logic       select_data_n;
  logic       cal_ok_set;
  logic       cal_ok_clear;
  logic [2:0] code_n;
  logic       droop_n;
  logic       over_n;
  logic       hold;

  rds_keep keep (
    .clk, .rst_n, .pdb, .qb, .bank0_load, .bank1_load, .bank_data_n, .select_load, .select_data_n,
    .cal_ok_set, .cal_ok_clear, .core_trim_n, .ready_n, .code_n, .droop_n, .over_n,
    .bank0(bank0[3:0]), .bank1(bank1[3:0]), .select, .awake, .trim, .core_trim, .therm, .code, .droop,
    .over, .ready, .bank0_gate_n, .bank1_gate_n, .select_gate_n, .cal_ok_gate_n, .bank_data,
    .select_data, .bank_reset_n, .cal_ok_reset_n
  );

  sg13g2_buf_2 release_buffer (.X(ctrl_rst_n), .A(awake));

  rds_ctrl ctrl (
    .clk, .rst_n(ctrl_rst_n), .cal_start, .sense, .qb3(qb[3]), .qb4(qb[4]), .trim, .bank0, .bank1,
    .select, .cal_ok, .core_trim_n, .ready_n, .bank0_load, .bank1_load, .bank_data_n, .select_load,
    .select_data_n, .cal_ok_set, .cal_ok_clear
  );

  rds_recover recovery (.clk, .rst_n(ctrl_rst_n), .recover, .ready, .qb3(qb[3]), .qb4(qb[4]), .hold);

  rds_encoder encoder (.qb, .ready, .hold, .code_n, .droop_n, .over_n);

endmodule
