// signoff sim signoff/rds_retain.toml retain --corner slow,fast at 1701c44-dirty, written by scripts/retain_liberty.py
module rds_retain (
  input        bank0_gate_n,
  input        bank1_gate_n,
  input        select_gate_n,
  input        cal_ok_gate_n,
  input  [7:0] bank_data,
  input        select_data,
  input        cal_ok_data,
  input        bank_reset_n,
  input        select_reset_n,
  input        cal_ok_reset_n,
  output [7:0] bank0,
  output [7:0] bank1,
  output       select,
  output       cal_ok
);

  rds_retain_bit bank0_0_bit (.d(bank_data[0]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[0]));
  rds_retain_bit bank0_1_bit (.d(bank_data[1]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[1]));
  rds_retain_bit bank0_2_bit (.d(bank_data[2]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[2]));
  rds_retain_bit bank0_3_bit (.d(bank_data[3]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[3]));
  rds_retain_bit bank0_4_bit (.d(bank_data[4]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[4]));
  rds_retain_bit bank0_5_bit (.d(bank_data[5]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[5]));
  rds_retain_bit bank0_6_bit (.d(bank_data[6]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[6]));
  rds_retain_bit bank0_7_bit (.d(bank_data[7]), .gate_n(bank0_gate_n), .reset_n(bank_reset_n), .q(bank0[7]));
  rds_retain_bit bank1_0_bit (.d(bank_data[0]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[0]));
  rds_retain_bit bank1_1_bit (.d(bank_data[1]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[1]));
  rds_retain_bit bank1_2_bit (.d(bank_data[2]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[2]));
  rds_retain_bit bank1_3_bit (.d(bank_data[3]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[3]));
  rds_retain_bit bank1_4_bit (.d(bank_data[4]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[4]));
  rds_retain_bit bank1_5_bit (.d(bank_data[5]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[5]));
  rds_retain_bit bank1_6_bit (.d(bank_data[6]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[6]));
  rds_retain_bit bank1_7_bit (.d(bank_data[7]), .gate_n(bank1_gate_n), .reset_n(bank_reset_n), .q(bank1[7]));
  rds_retain_bit select_bit (.d(select_data), .gate_n(select_gate_n), .reset_n(select_reset_n), .q(select));
  rds_retain_bit cal_ok_bit (.d(cal_ok_data), .gate_n(cal_ok_gate_n), .reset_n(cal_ok_reset_n), .q(cal_ok));

endmodule
