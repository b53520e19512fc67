// Wake-up and trim calibration controller of the rebound droop sensor.
// After reset or power-down it counts 160 clocks for the taps to settle, raises ready and stops
// its own clock. A rising cal_start sweeps the trim from 0 to 15 twice, checks the midpoint of the
// valid window, and commits it through a spare trim register, so the trim in use only ever
// switches between two complete codes.
`timescale 1ns / 1ps

module rds_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_start,
  input  logic       tap7_high,
  input  logic       tap8_high,
  output logic [3:0] trim,
  output logic       ready,
  output logic       cal_ok
);

  // State codes. A rising pd can clock the registers while it clears the state, so the codes
  // that switch the trim (COMMIT) and set cal_ok (FINISH) are no subset of any other code: no
  // state passes through them while its bits fall to WAKE.
  localparam logic [3:0] WAKE    = 4'b0000;
  localparam logic [3:0] SWEEP   = 4'b0001;
  localparam logic [3:0] RESWEEP = 4'b0011;
  localparam logic [3:0] CHECK   = 4'b0010;
  localparam logic [3:0] FAIL    = 4'b0100;
  localparam logic [3:0] IDLE    = 4'b1000;
  localparam logic [3:0] COMMIT  = 4'b1100;
  localparam logic [3:0] FINISH  = 4'b1010;

  localparam logic [3:0] WAKE_DWELLS = 4'd5;  // 5 x 32 = 160 clocks

  logic       gclk;
  logic       gate_enable;
  logic       gate_latched;
  logic       hold_set;
  logic [1:0] release_sync;
  logic       hold;
  logic [2:0] start_sync;
  logic       start_edge;
  logic       request;
  logic       take;
  logic       tap7_sync;
  logic       tap8_sync;
  logic       valid;
  logic [3:0] state;
  logic [4:0] count;
  logic [3:0] code;
  logic [3:0] high;
  logic [3:0] bank0;
  logic [3:0] bank1;
  logic       select;
  logic [3:0] low;
  logic [4:0] sum;
  logic       dwell_end;
  logic       wake_end;
  logic       sweeping;
  logic       edge_code;
  logic       in_window;
  logic       store;

  // Clock gate
  // The latch is open while clk is low, so the enable can only change with clk low and gclk
  // never gets a short pulse. It maps onto a kit latch and an AND2 (sg13g2_lgcp_1 is dont_use).
  always_latch
    if (!clk)
      gate_latched = gate_enable;

  assign gclk = clk & gate_latched;
  assign gate_enable = ~ready | request;

  // pd and reset release
  assign hold_set = pd | ~rst_n;

  always_ff @(posedge gclk or posedge hold_set)
    if (hold_set)
      release_sync <= 2'b11;
    else
      release_sync <= {release_sync[0], 1'b0};

  assign hold = release_sync[1];

  // cal_start, on the free clock so that it can wake the gate. The chain is set during hold so
  // that a cal_start raised in power-down is no edge when the chain starts.
  always_ff @(posedge clk or posedge hold)
    if (hold)
      start_sync <= 3'b111;
    else
      start_sync <= {start_sync[1:0], cal_start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  always_ff @(posedge clk or posedge hold)
    if (hold)
      request <= 1'b0;
    else
      request <= start_edge | (request & ~take);

  // Comparator outputs
  // The valid flag is the second stage of both synchronisers.
  always_ff @(posedge gclk or posedge hold)
    if (hold) begin
      tap7_sync <= 1'b0;
      tap8_sync <= 1'b0;
      valid     <= 1'b0;
    end else begin
      tap7_sync <= tap7_high;
      tap8_sync <= tap8_high;
      valid     <= ~tap7_sync & tap8_sync;
    end

  // Sequencer
  assign dwell_end = &count;
  assign wake_end  = (state == WAKE) && dwell_end && (code == WAKE_DWELLS - 4'd1);
  assign take      = request && (state != WAKE || wake_end);
  assign sweeping  = (state == SWEEP) || (state == RESWEEP) || (state == CHECK);
  assign edge_code = (code == 4'd0) || (code == 4'd15);

  // The lowest valid code of the first sweep lives in the spare trim register.
  assign low       = select ? bank0 : bank1;
  assign in_window = (code >= low) && (code <= high);
  assign sum       = {1'b0, low} + {1'b0, high};

  always_ff @(posedge gclk or posedge hold)
    if (hold) begin
      state <= WAKE;
      count <= '0;
      code  <= '0;
      high  <= '0;
      ready <= 1'b0;
    end else if (take) begin
      state <= SWEEP;
      count <= '0;
      code  <= '0;
      high  <= '0;
      ready <= 1'b0;
    end else begin
      count <= count + 5'd1;
      case (state)
        WAKE:
          if (dwell_end) begin
            code <= code + 4'd1;
            if (wake_end) begin
              state <= IDLE;
              code  <= '0;
              ready <= 1'b1;
            end
          end
        // high stays 0 until a valid code is seen, since code 0 can never be valid
        SWEEP:
          if (dwell_end) begin
            code <= code + 4'd1;
            if (valid && (edge_code || (high != 4'd0 && code != high + 4'd1)))
              state <= FAIL;
            else begin
              if (valid)
                high <= code;
              if (code == 4'd15)
                state <= (high == 4'd0) ? FAIL : RESWEEP;
            end
          end
        RESWEEP:
          if (dwell_end) begin
            code <= code + 4'd1;
            if (valid != in_window)
              state <= FAIL;
            else if (code == 4'd15) begin
              state <= CHECK;
              code  <= sum[4:1];
            end
          end
        CHECK:
          if (dwell_end)
            state <= valid ? COMMIT : FAIL;
        COMMIT:
          state <= FINISH;
        FINISH: begin
          state <= IDLE;
          ready <= 1'b1;
        end
        FAIL:
          if (dwell_end) begin
            state <= IDLE;
            ready <= 1'b1;
          end
        IDLE: ;
        default:
          state <= FAIL;
      endcase
    end

  // Trim and status, kept through pd
  // The spare register takes the lowest valid code during the first sweep and the checked
  // midpoint at the end. select moves to it one clock later and cal_ok rises one clock after that.
  assign store = (state == SWEEP && dwell_end && valid && !edge_code && high == 4'd0) ||
                 (state == CHECK && dwell_end && valid);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      bank0  <= 4'd8;
      bank1  <= 4'd8;
      select <= 1'b0;
      cal_ok <= 1'b0;
    end else begin
      if (store && select)
        bank0 <= code;
      if (store && !select)
        bank1 <= code;
      if (state == COMMIT)
        select <= ~select;
      if (request)
        cal_ok <= 1'b0;
      else if (state == FINISH)
        cal_ok <= 1'b1;
    end

  assign trim = sweeping ? code : (select ? bank1 : bank0);

endmodule
