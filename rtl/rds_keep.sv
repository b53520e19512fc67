// Always-on logic of the rebound droop sensor: the strobes, data and resets of the kept bits in
// rds_retain, the kept-trim multiplexer, and the clamps on every net that leaves vdd_sw. A two-flop
// synchroniser on the clock NAND2 output holds the switched domain asleep until two clocks after pd
// falls. While it is asleep every clamp has its awake or asleep input at the controlling value, so
// the strobes read hold, the kept bits' data and the pins read low.
`timescale 1ns / 1ps

module rds_keep (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pdb,
  input  logic [6:0] qb,
  input  logic       bank0_load,
  input  logic       bank1_load,
  input  logic [7:0] bank_data_n,
  input  logic       select_load,
  input  logic       select_data_n,
  input  logic       cal_ok_set,
  input  logic       cal_ok_clear,
  input  logic [3:0] core_trim_n,
  input  logic       ready_n,
  input  logic [2:0] code_n,
  input  logic       droop_n,
  input  logic       over_n,
  input  logic [3:0] bank0,
  input  logic [3:0] bank1,
  input  logic       select,
  output logic       awake,
  output logic [3:0] trim,
  output logic [3:0] core_trim,
  output logic [6:0] therm,
  output logic [2:0] code,
  output logic       droop,
  output logic       over,
  output logic       ready,
  output logic       bank0_gate_n,
  output logic       bank1_gate_n,
  output logic       select_gate_n,
  output logic       cal_ok_gate_n,
  output logic [7:0] bank_data,
  output logic       select_data,
  output logic       bank_reset_n,
  output logic       cal_ok_reset_n
);

  logic       sync_reset_n;
  logic [1:0] sync;
  logic       asleep;
  logic       asleep_data;
  logic       asleep_distance;
  logic       asleep_therm;
  logic       asleep_pins;
  logic       cal_ok_clear_n;
  logic [3:0] kept;

  // Power-up synchroniser
  (* keep *) sg13g2_and2_1 sync_reset_gate (.X(sync_reset_n), .A(pdb), .B(rst_n));

  always_ff @(posedge clk or negedge sync_reset_n)
    if (!sync_reset_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], pdb};

  assign awake = sync[1];

  // The kit's Liberty allows a fanout of 8, so asleep reaches its 26 clamps through four buffers
  // and rst_n reaches the bank bits of rds_retain through one
  (* keep *) sg13g2_inv_1 asleep_driver (.Y(asleep), .A(awake));
  (* keep *) sg13g2_buf_1 asleep_data_buffer (.X(asleep_data), .A(asleep));
  (* keep *) sg13g2_buf_1 asleep_distance_buffer (.X(asleep_distance), .A(asleep));
  (* keep *) sg13g2_buf_1 asleep_therm_buffer (.X(asleep_therm), .A(asleep));
  (* keep *) sg13g2_buf_1 asleep_pins_buffer (.X(asleep_pins), .A(asleep));
  (* keep *) sg13g2_buf_1 bank_reset_buffer (.X(bank_reset_n), .A(rst_n));

  // Strobe clamps, high (hold) while asleep. The strobes close the kept bits through awake directly,
  // while the data clamps act only after the asleep inverter and its buffer, so a pd edge during a
  // write cannot change the data before the bit is shut.
  (* keep *) sg13g2_nand2_1 bank0_clamp (.Y(bank0_gate_n), .A(bank0_load), .B(awake));
  (* keep *) sg13g2_nand2_1 bank1_clamp (.Y(bank1_gate_n), .A(bank1_load), .B(awake));
  (* keep *) sg13g2_nand2_1 select_clamp (.Y(select_gate_n), .A(select_load), .B(awake));
  (* keep *) sg13g2_nand2_1 cal_ok_set_clamp (.Y(cal_ok_gate_n), .A(cal_ok_set), .B(awake));
  (* keep *) sg13g2_nand2_1 cal_ok_clear_clamp (.Y(cal_ok_clear_n), .A(cal_ok_clear), .B(awake));

  // Data clamps, low while asleep
  for (genvar i = 0; i < 4; i++) begin : data_clamp
    (* keep *) sg13g2_nor2_1 clamp (.Y(bank_data[i]), .A(bank_data_n[i]), .B(asleep_data));
  end

  for (genvar i = 4; i < 8; i++) begin : distance_clamp
    (* keep *) sg13g2_nor2_1 clamp (.Y(bank_data[i]), .A(bank_data_n[i]), .B(asleep_distance));
  end

  (* keep *) sg13g2_nor2_1 select_data_clamp (.Y(select_data), .A(select_data_n), .B(asleep_data));

  // rds_retain's cal_ok bit takes awake as its data, which is high whenever the set strobe can open
  // it. A clear or rst_n resets it.
  (* keep *) sg13g2_and2_1 cal_ok_reset_gate (.X(cal_ok_reset_n), .A(cal_ok_clear_n), .B(rst_n));

  // Kept trim, for the pins and rds_ctrl
  for (genvar i = 0; i < 4; i++) begin : trim_mux
    (* keep *) sg13g2_mux2_1 mux (.X(kept[i]), .A0(bank0[i]), .A1(bank1[i]), .S(select));
  end

  assign trim[2:0] = kept[2:0];

  (* keep *) sg13g2_inv_1 trim3_inverter (.Y(trim[3]), .A(kept[3]));

  // Output clamps, low while asleep
  for (genvar i = 0; i < 7; i++) begin : therm_clamp
    (* keep *) sg13g2_nor2_1 clamp (.Y(therm[i]), .A(qb[i]), .B(asleep_therm));
  end

  for (genvar i = 0; i < 4; i++) begin : core_trim_clamp
    (* keep *) sg13g2_nor2_1 clamp (.Y(core_trim[i]), .A(core_trim_n[i]), .B(asleep_pins));
  end

  for (genvar i = 0; i < 3; i++) begin : code_clamp
    (* keep *) sg13g2_nor2_1 clamp (.Y(code[i]), .A(code_n[i]), .B(asleep_pins));
  end

  (* keep *) sg13g2_nor2_1 droop_clamp (.Y(droop), .A(droop_n), .B(asleep_data));
  (* keep *) sg13g2_nor2_1 over_clamp (.Y(over), .A(over_n), .B(asleep_data));
  (* keep *) sg13g2_nor2_1 ready_clamp (.Y(ready), .A(ready_n), .B(asleep_data));

endmodule
