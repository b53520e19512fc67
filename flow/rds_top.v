// Logic of rds_top as spice/rds_top.spice wires it, the analog core and the header left out. rds_retain
// is the structural netlist of its bits that scripts/retain_liberty.py writes.
module rds_top (
  input        clk,
  input        rst_n,
  input        pd,
  input        cal_start,
  input  [1:0] sense,
  input        recover,
  input  [6:0] qb,
  output [3:0] core_trim,
  output [6:0] therm,
  output [2:0] code,
  output       droop,
  output       over,
  output       ready,
  output       cal_ok,
  output [3:0] trim
);

  wire       rst_n_i;
  wire       pd_i;
  wire       cal_start_i;
  wire [1:0] sense_i;
  wire       recover_i;
  wire       pdb_i;
  wire       clk_ctrl;
  wire       bank0_gate_n;
  wire       bank1_gate_n;
  wire       select_gate_n;
  wire       cal_ok_gate_n;
  wire [7:0] bank_data;
  wire       select_data;
  wire       awake;
  wire       bank_reset_n;
  wire       cal_ok_reset_n;
  wire [7:0] bank0;
  wire [7:0] bank1;
  wire       select;

  sg13g2_buf_1 buf_rst (.X(rst_n_i), .A(rst_n));
  sg13g2_buf_1 buf_pd (.X(pd_i), .A(pd));
  sg13g2_buf_1 buf_cal (.X(cal_start_i), .A(cal_start));
  sg13g2_buf_1 buf_sense0 (.X(sense_i[0]), .A(sense[0]));
  sg13g2_buf_1 buf_sense1 (.X(sense_i[1]), .A(sense[1]));
  sg13g2_buf_1 buf_recover (.X(recover_i), .A(recover));
  sg13g2_inv_1 inv_pd (.Y(pdb_i), .A(pd_i));
  sg13g2_nand2_1 clk_gate (.Y(clk_ctrl), .A(clk), .B(pdb_i));

  rds_logic logic (
    .clk(clk_ctrl), .rst_n(rst_n_i), .pdb(pdb_i), .cal_start(cal_start_i), .sense(sense_i),
    .recover(recover_i), .qb(qb),
    .core_trim(core_trim), .therm(therm), .code(code), .droop(droop), .over(over), .ready(ready),
    .trim(trim), .bank0_gate_n(bank0_gate_n), .bank1_gate_n(bank1_gate_n), .select_gate_n(select_gate_n),
    .cal_ok_gate_n(cal_ok_gate_n), .bank_data(bank_data), .select_data(select_data), .awake(awake),
    .bank_reset_n(bank_reset_n), .cal_ok_reset_n(cal_ok_reset_n), .bank0(bank0), .bank1(bank1),
    .select(select), .cal_ok(cal_ok)
  );

  rds_retain retain (
    .bank0_gate_n(bank0_gate_n), .bank1_gate_n(bank1_gate_n), .select_gate_n(select_gate_n),
    .cal_ok_gate_n(cal_ok_gate_n), .bank_data(bank_data), .select_data(select_data), .cal_ok_data(awake),
    .bank_reset_n(bank_reset_n), .select_reset_n(rst_n_i), .cal_ok_reset_n(cal_ok_reset_n), .bank0(bank0),
    .bank1(bank1), .select(select), .cal_ok(cal_ok)
  );

endmodule
