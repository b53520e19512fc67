// Behavioural model of rds_retain, the drawn block of kept bits, for the logic bench, the reset
// test and the macro model. Each bit works as the kit's sg13g2_dllrq_1: q follows d while gate_n is
// low and holds while it is high, and a low reset_n clears it and wins. A bit is unknown from power-up
// until its first reset or write, as the transistor latch is.
`timescale 1ns / 1ps

module rds_retain_bit (
  input  logic d,
  input  logic gate_n,
  input  logic reset_n,
  output logic q
);

  logic stored = 1'bx;

  // An unknown strobe keeps the bit only where d already equals it, and an unknown reset keeps it
  // only where the bit would be 0 anyway, as the kit's latch primitive does
  always @(d or gate_n or reset_n) begin
    logic next;
    case (gate_n)
      1'b0: next = d;
      1'b1: next = stored;
      default: next = (d === stored) ? stored : 1'bx;
    endcase
    case (reset_n)
      1'b0: stored = 1'b0;
      1'b1: stored = next;
      default: stored = (next === 1'b0) ? 1'b0 : 1'bx;
    endcase
  end

  assign q = stored;

endmodule

module rds_retain (
  input  logic       bank0_gate_n,
  input  logic       bank1_gate_n,
  input  logic       select_gate_n,
  input  logic       cal_ok_gate_n,
  input  logic [7:0] bank_data,
  input  logic       select_data,
  input  logic       cal_ok_data,
  input  logic       bank_reset_n,
  input  logic       select_reset_n,
  input  logic       cal_ok_reset_n,
  output logic [7:0] bank0,
  output logic [7:0] bank1,
  output logic       select,
  output logic       cal_ok
);

  // One instance a bit, each named at the start of a line, so that the reset test can list them
  rds_retain_bit bank0_0_bit (.d(bank_data[0]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[0]));
  rds_retain_bit bank0_1_bit (.d(bank_data[1]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[1]));
  rds_retain_bit bank0_2_bit (.d(bank_data[2]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[2]));
  rds_retain_bit bank0_3_bit (.d(bank_data[3]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[3]));
  rds_retain_bit bank0_4_bit (.d(bank_data[4]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[4]));
  rds_retain_bit bank0_5_bit (.d(bank_data[5]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[5]));
  rds_retain_bit bank0_6_bit (.d(bank_data[6]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[6]));
  rds_retain_bit bank0_7_bit (.d(bank_data[7]), .gate_n(bank0_gate_n),
                              .reset_n(bank_reset_n), .q(bank0[7]));
  rds_retain_bit bank1_0_bit (.d(bank_data[0]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[0]));
  rds_retain_bit bank1_1_bit (.d(bank_data[1]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[1]));
  rds_retain_bit bank1_2_bit (.d(bank_data[2]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[2]));
  rds_retain_bit bank1_3_bit (.d(bank_data[3]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[3]));
  rds_retain_bit bank1_4_bit (.d(bank_data[4]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[4]));
  rds_retain_bit bank1_5_bit (.d(bank_data[5]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[5]));
  rds_retain_bit bank1_6_bit (.d(bank_data[6]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[6]));
  rds_retain_bit bank1_7_bit (.d(bank_data[7]), .gate_n(bank1_gate_n),
                              .reset_n(bank_reset_n), .q(bank1[7]));
  rds_retain_bit select_bit (.d(select_data), .gate_n(select_gate_n),
                             .reset_n(select_reset_n), .q(select));
  rds_retain_bit cal_ok_bit (.d(cal_ok_data), .gate_n(cal_ok_gate_n),
                             .reset_n(cal_ok_reset_n), .q(cal_ok));

endmodule
