// Thermometer decode and flags of the rebound droop sensor, in the switched domain. The outputs are
// active low, since each reaches its pin through a NOR2 clamp in rds_keep.
`timescale 1ns / 1ps

module rds_encoder (
  input  logic [6:0] qb,
  input  logic       ready,
  input  logic       hold,
  output logic [2:0] code_n,
  output logic       droop_n,
  output logic       over_n
);

  logic [6:0] therm;
  logic [2:0] code;

  assign therm = ~qb;

  // ones count, so a bubble in the code still reads the number of taps above threshold
  always_comb begin
    code = '0;
    for (int i = 0; i < 7; i++)
      code = code + 3'(therm[i]);
  end

  assign code_n  = ~code;
  assign droop_n = ~((therm[3] | hold) & ready);
  assign over_n  = ~(~therm[4] & ready);

endmodule
