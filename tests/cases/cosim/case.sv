// Module of the d_cosim port tests
module cosim_case (
  input  logic       clk,
  input  logic [2:0] qb,
  input  logic [1:0] bank0,
  output logic [1:0] trim,
  output logic       ready
);
  assign trim = bank0;
  assign ready = clk & qb[0];
endmodule
