// Reset test of the synthesised logic and the model of rds_retain, joined as rds_top joins them, from
// every register unknown
`timescale 1ns / 1ps

module rds_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int  WAKE_CLOCKS = 162;

  logic       clk_pin = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       cal_start = 1'b0;
  logic [1:0] sense = 2'b01;
  logic       recover = 1'b1;
  logic       clk;
  logic       pdb;
  logic [6:0] qb;

  always #(PERIOD / 2) clk_pin = ~clk_pin;

  // rds_top's clock NAND2, and the core parked unless pd is low, else at the rest code 3
  assign clk = ~(clk_pin & ~pd);
  assign pdb = ~pd;
  assign qb = pd === 1'b0 ? 7'b000_1111 : 7'h7f;

  logic [6:0] therm;
  logic [2:0] code;
  logic       droop;
  logic       over;
  logic       ready;
  logic       cal_ok;
  logic [3:0] trim;
  logic [3:0] core_trim;
  logic       awake;
  logic       ctrl_rst_n;
  logic [7:0] bank0;
  logic [7:0] bank1;
  logic       select;
  logic       bank0_gate_n;
  logic       bank1_gate_n;
  logic       select_gate_n;
  logic       cal_ok_gate_n;
  logic [7:0] bank_data;
  logic       select_data;
  logic       bank_reset_n;
  logic       cal_ok_reset_n;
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
    .clk(clk), .rst_n(rst_n), .pdb(pdb),
    .qb_0(qb[0]), .qb_1(qb[1]), .qb_2(qb[2]), .qb_3(qb[3]), .qb_4(qb[4]), .qb_5(qb[5]), .qb_6(qb[6]),
    .bank0_load(bank0_load), .bank1_load(bank1_load),
    .bank_data_n_0(bank_data_n[0]), .bank_data_n_1(bank_data_n[1]), .bank_data_n_2(bank_data_n[2]),
    .bank_data_n_3(bank_data_n[3]), .bank_data_n_4(bank_data_n[4]), .bank_data_n_5(bank_data_n[5]),
    .bank_data_n_6(bank_data_n[6]), .bank_data_n_7(bank_data_n[7]),
    .select_load(select_load), .select_data_n(select_data_n), .cal_ok_set(cal_ok_set),
    .cal_ok_clear(cal_ok_clear),
    .core_trim_n_0(core_trim_n[0]), .core_trim_n_1(core_trim_n[1]), .core_trim_n_2(core_trim_n[2]),
    .core_trim_n_3(core_trim_n[3]),
    .ready_n(ready_n), .code_n_0(code_n[0]), .code_n_1(code_n[1]), .code_n_2(code_n[2]),
    .droop_n(droop_n), .over_n(over_n),
    .bank0_0(bank0[0]), .bank0_1(bank0[1]), .bank0_2(bank0[2]), .bank0_3(bank0[3]),
    .bank1_0(bank1[0]), .bank1_1(bank1[1]), .bank1_2(bank1[2]), .bank1_3(bank1[3]), .select(select),
    .awake(awake),
    .trim_0(trim[0]), .trim_1(trim[1]), .trim_2(trim[2]), .trim_3(trim[3]),
    .core_trim_0(core_trim[0]), .core_trim_1(core_trim[1]), .core_trim_2(core_trim[2]),
    .core_trim_3(core_trim[3]),
    .therm_0(therm[0]), .therm_1(therm[1]), .therm_2(therm[2]), .therm_3(therm[3]),
    .therm_4(therm[4]), .therm_5(therm[5]), .therm_6(therm[6]),
    .code_0(code[0]), .code_1(code[1]), .code_2(code[2]),
    .droop(droop), .over(over), .ready(ready),
    .bank0_gate_n(bank0_gate_n), .bank1_gate_n(bank1_gate_n), .select_gate_n(select_gate_n),
    .cal_ok_gate_n(cal_ok_gate_n),
    .bank_data_0(bank_data[0]), .bank_data_1(bank_data[1]), .bank_data_2(bank_data[2]),
    .bank_data_3(bank_data[3]), .bank_data_4(bank_data[4]), .bank_data_5(bank_data[5]),
    .bank_data_6(bank_data[6]), .bank_data_7(bank_data[7]), .select_data(select_data),
    .bank_reset_n(bank_reset_n),
    .cal_ok_reset_n(cal_ok_reset_n)
  );

  rds_retain retain (
    .bank0_gate_n(bank0_gate_n), .bank1_gate_n(bank1_gate_n), .select_gate_n(select_gate_n),
    .cal_ok_gate_n(cal_ok_gate_n), .bank_data(bank_data), .select_data(select_data),
    .cal_ok_data(awake), .bank_reset_n(bank_reset_n), .select_reset_n(rst_n),
    .cal_ok_reset_n(cal_ok_reset_n), .bank0(bank0), .bank1(bank1), .select(select), .cal_ok(cal_ok)
  );

  sg13g2_buf_2 release_buffer (.X(ctrl_rst_n), .A(awake));

  rds_ctrl ctrl (
    .clk(clk), .rst_n(ctrl_rst_n), .cal_start(cal_start), .sense_0(sense[0]), .sense_1(sense[1]),
    .qb3(qb[3]), .qb4(qb[4]),
    .trim_0(trim[0]), .trim_1(trim[1]), .trim_2(trim[2]), .trim_3(trim[3]),
    .bank0_0(bank0[0]), .bank0_1(bank0[1]), .bank0_2(bank0[2]), .bank0_3(bank0[3]),
    .bank0_4(bank0[4]), .bank0_5(bank0[5]), .bank0_6(bank0[6]), .bank0_7(bank0[7]),
    .bank1_0(bank1[0]), .bank1_1(bank1[1]), .bank1_2(bank1[2]), .bank1_3(bank1[3]),
    .bank1_4(bank1[4]), .bank1_5(bank1[5]), .bank1_6(bank1[6]), .bank1_7(bank1[7]),
    .select(select), .cal_ok(cal_ok),
    .core_trim_n_0(core_trim_n[0]), .core_trim_n_1(core_trim_n[1]), .core_trim_n_2(core_trim_n[2]),
    .core_trim_n_3(core_trim_n[3]),
    .ready_n(ready_n), .bank0_load(bank0_load), .bank1_load(bank1_load),
    .bank_data_n_0(bank_data_n[0]), .bank_data_n_1(bank_data_n[1]), .bank_data_n_2(bank_data_n[2]),
    .bank_data_n_3(bank_data_n[3]), .bank_data_n_4(bank_data_n[4]), .bank_data_n_5(bank_data_n[5]),
    .bank_data_n_6(bank_data_n[6]), .bank_data_n_7(bank_data_n[7]),
    .select_load(select_load), .select_data_n(select_data_n), .cal_ok_set(cal_ok_set),
    .cal_ok_clear(cal_ok_clear)
  );

  rds_recover recovery (
    .clk(clk), .rst_n(ctrl_rst_n), .recover(recover), .ready(ready), .qb3(qb[3]), .qb4(qb[4]),
    .hold(hold)
  );

  rds_encoder encoder (
    .qb_0(qb[0]), .qb_1(qb[1]), .qb_2(qb[2]), .qb_3(qb[3]), .qb_4(qb[4]), .qb_5(qb[5]), .qb_6(qb[6]),
    .ready(ready), .hold(hold), .code_n_0(code_n[0]), .code_n_1(code_n[1]), .code_n_2(code_n[2]),
    .droop_n(droop_n), .over_n(over_n)
  );

  // Every flop and latch of the four netlists and every bit of rds_retain, listed by tests/logic/reset.sh
  task automatic count_registers(output int registers, output int known);
    registers = 0;
    known = 0;
`include "rds_reset_registers.svh"
  endtask

  function automatic int unknown_bits(input logic [22:0] outputs);
    int count = 0;
    for (int i = 0; i < 23; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic logic [22:0] outputs();
    return {therm, code, droop, over, ready, cal_ok, trim, core_trim, hold};
  endfunction

  initial begin
    int registers;
    int known;
    int start_unknowns;
    int unknowns;
    #1;
    count_registers(registers, known);
    start_unknowns = unknown_bits(outputs());
    #(2.5 * PERIOD);
    pd = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_pin);
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk_pin);
    #3 pd = 1'b0;
    repeat (WAKE_CLOCKS + 8) @(posedge clk_pin);
    #3;
    unknowns = unknown_bits(outputs());
    $display("therm %b code %b droop %b over %b ready %b cal_ok %b trim %b core_trim %b hold %b", therm,
             code, droop, over, ready, cal_ok, trim, core_trim, hold);
    $display("RESULT registers %0d known_at_start %0d start_unknowns %0d unknowns %0d", registers,
             known, start_unknowns, unknowns);
    $finish;
  end

endmodule
