// Overshoot-recovery hold of the rebound droop sensor, in the switched domain. With recover and ready
// high, a rise of therm3 sets hold at once through a flop that therm3 clocks, and a count on the
// block's own gated clock keeps hold high until 128 clocks after the last rise. A rise of over clears
// hold at once through a flop that qb4 clocks, unless therm3 is high, so a set wins over that clear.
`timescale 1ns / 1ps

module rds_recover (
  input  logic clk,
  input  logic rst_n,
  input  logic recover,
  input  logic ready,
  input  logic qb3,
  input  logic qb4,
  output logic hold
);

  localparam int HOLD_CLOCKS = 128;
  // Of the 128 clocks the synchroniser takes two and the reload two, and the count stops on the clock
  // after it reaches LAST_COUNT
  localparam logic [6:0] LAST_COUNT = 7'(HOLD_CLOCKS - 5);

  logic       therm3;
  logic       enable;
  logic       gclk;
  logic       gate_enable;
  logic       gate_latched;
  logic       caught;
  logic       catch_clear_n;
  logic       released;
  logic       release_clear_n;
  logic       run_n;
  logic [1:0] seen;
  logic       counting;
  logic [6:0] count;

  assign therm3 = ~qb3;
  assign enable = rst_n & recover & ready;

  // Clock gate, as in rds_ctrl. hold can rise at any time, but then every flop on gclk either holds
  // its value or is the synchroniser's first, so a short first pulse is harmless. The clock runs
  // during reset for the same reason as rds_ctrl's.
  always_latch
    if (!clk)
      gate_latched = gate_enable;

  assign gclk = clk & gate_latched;
  assign gate_enable = hold | ~rst_n;

  // Rise of therm3, kept until the count has taken it
  assign catch_clear_n = enable & ~seen[1];

  always_ff @(posedge therm3 or negedge catch_clear_n)
    if (!catch_clear_n)
      caught <= 1'b0;
    else
      caught <= 1'b1;

  // Rise of over. therm3 high holds the flop clear, so a droop that is still on keeps its hold.
  assign release_clear_n = enable & qb3;

  always_ff @(posedge qb4 or negedge release_clear_n)
    if (!release_clear_n)
      released <= 1'b0;
    else
      released <= 1'b1;

  // Count. caught may stay high after a release, which only marks the next rise early.
  assign run_n = enable & ~released;

  always_ff @(posedge gclk or negedge run_n)
    if (!run_n) begin
      seen     <= '0;
      counting <= 1'b0;
      count    <= '0;
    end else begin
      seen <= {seen[0], caught};
      if (seen[1]) begin
        counting <= 1'b1;
        count    <= '0;
      end else if (counting) begin
        count <= count + 7'd1;
        if (count == LAST_COUNT)
          counting <= 1'b0;
      end
    end

  // seen[1] bridges caught's clear and the first counted clock, so hold does not dip
  assign hold = (caught | seen[1] | counting) & enable & ~released;

endmodule
