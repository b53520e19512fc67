// Thermometer decode and flags of the rebound droop sensor
`timescale 1ns / 1ps

module rds_encoder (
  input  logic [6:0] qb,
  input  logic       ready,
  output logic [6:0] therm,
  output logic [2:0] code,
  output logic       droop,
  output logic       over
);

  assign therm = ~qb;

  // ones count, so a bubble in the code still reads the number of taps above threshold
  always_comb begin
    code = '0;
    for (int i = 0; i < 7; i++)
      code = code + 3'(therm[i]);
  end

  assign droop = therm[3] & ready;
  assign over  = ~therm[4] & ready;

endmodule
