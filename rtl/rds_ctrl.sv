// Wake-up and trim calibration controller of the rebound droop sensor, in the switched domain, reset
// only by rds_keep's power-up synchroniser. After the release it counts 160 clocks for the taps to
// settle, raises ready and stops its own clock. A rising cal_start sweeps the trim from 0 to 15 twice,
// and a third time when the two sweeps disagree only next to an edge of the window, checks the midpoint
// of the valid window and writes it with the window's edge distances into the idle bank of rds_retain,
// then switches the bank select and sets cal_ok, one clock apart, with strobes that come straight from
// flops. While ready and cal_ok are high, sense 01 and 10 move the core's trim to a fine code next to the
// low or the high edge of the kept window.
`timescale 1ns / 1ps

module rds_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic [1:0] sense,
  input  logic       qb3,
  input  logic       qb4,
  input  logic [3:0] trim,
  input  logic [7:0] bank0,
  input  logic [7:0] bank1,
  input  logic       select,
  input  logic       cal_ok,
  output logic [3:0] core_trim_n,
  output logic       ready_n,
  output logic       bank0_load,
  output logic       bank1_load,
  output logic [7:0] bank_data_n,
  output logic       select_load,
  output logic       select_data_n,
  output logic       cal_ok_set,
  output logic       cal_ok_clear
);

  localparam logic [3:0] WAKE    = 4'b0000;
  localparam logic [3:0] SWEEP   = 4'b0001;
  localparam logic [3:0] RESWEEP = 4'b0011;
  localparam logic [3:0] VOTE    = 4'b0111;
  localparam logic [3:0] CHECK   = 4'b0010;
  localparam logic [3:0] FAIL    = 4'b0100;
  localparam logic [3:0] IDLE    = 4'b1000;
  localparam logic [3:0] LOAD    = 4'b1100;
  localparam logic [3:0] SELECT  = 4'b1110;
  localparam logic [3:0] FINISH  = 4'b1010;

  localparam logic [3:0] WAKE_DWELLS = 4'd10;  // 10 x 16 = 160 clocks

  // j of the fine codes lo + j and hi - j. j = 1 gives a fine trip of about 20 to 46 mV, j = 2 about
  // 40 to 66 mV (architecture.md, Trip select).
  localparam logic [3:0] FINE_STEP = 4'd1;

  logic       gclk;
  logic       gate_enable;
  logic       gate_latched;
  logic [2:0] start_sync;
  logic       start_edge;
  logic       request;
  logic       take;
  logic       tap7_sync;
  logic       tap8_sync;
  logic       valid;
  logic [3:0] state;
  logic [3:0] count;
  logic [3:0] code;
  logic [3:0] low;
  logic [3:0] high;
  logic       low_open;
  logic       high_open;
  logic       ready;
  logic [4:0] sum;
  logic       dwell_end;
  logic       wake_end;
  logic       sweeping;
  logic       loading;
  logic       edge_code;
  logic       in_window;
  logic       low_shrink;
  logic       low_grow;
  logic       high_shrink;
  logic       high_grow;
  logic [1:0] below_stored;
  logic [1:0] above_stored;
  logic [7:0] kept_word;
  logic [3:0] kept_midpoint;
  logic [3:0] kept_below;
  logic [3:0] kept_above;
  logic [5:0] low_sum;
  logic [5:0] high_sum;
  logic [3:0] fine_low;
  logic [3:0] fine_high;
  logic       fine;
  logic [3:0] applied;

  // Clock gate
  // The latch is open while clk is low, so the enable can only change with clk low and gclk
  // never gets a short pulse. It maps onto a kit latch and an AND2 (sg13g2_lgcp_1 is dont_use).
  // The clock also runs during reset, so that an RTL model whose reset had no edge is still
  // cleared by the two clocks of the release.
  always_latch
    if (!clk)
      gate_latched = gate_enable;

  assign gclk = clk & gate_latched;
  assign gate_enable = ~ready | request | ~rst_n;

  // cal_start, on the free clock so that it can wake the gate. The chain comes out of reset at zero,
  // so a cal_start that is already high at the release is a request.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      start_sync <= '0;
    else
      start_sync <= {start_sync[1:0], cal_start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request      <= 1'b0;
      cal_ok_clear <= 1'b0;
    end else begin
      request      <= start_edge | (request & ~take);
      cal_ok_clear <= start_edge;
    end

  // Comparator outputs. tap 7 is above its threshold when qb3 is low.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      tap7_sync <= 1'b0;
      tap8_sync <= 1'b0;
      valid     <= 1'b0;
    end else begin
      tap7_sync <= ~qb3;
      tap8_sync <= ~qb4;
      valid     <= ~tap7_sync & tap8_sync;
    end

  // Sequencer
  assign dwell_end = &count;
  assign wake_end  = (state == WAKE) && dwell_end && (code == WAKE_DWELLS - 4'd1);
  assign loading   = (state == LOAD) || (state == SELECT);
  assign take      = request && !loading && (state != WAKE || wake_end);
  assign sweeping  = !state[3] && state[1:0] != 2'b00;
  assign edge_code = (code == 4'd0) || (code == 4'd15);
  assign in_window = (code >= low) && (code <= high);
  assign sum       = {1'b0, low} + {1'b0, high};

  // Disagreements of the second sweep that decision noise can make: one code more or one code less at
  // either end of the first sweep's window, never at code 0 or 15 and never emptying the window. low and
  // high then hold the codes valid in both sweeps, and the code just outside each open end goes to a vote.
  assign low_grow    = valid && !low_open && code + 4'd1 == low && !edge_code;
  assign low_shrink  = !valid && !low_open && code == low && low != high;
  assign high_grow   = valid && !high_open && code == high + 4'd1 && !edge_code;
  assign high_shrink = !valid && !high_open && code == high && low != high;

  // The bank strobe, the select strobe and the cal_ok set strobe each last one clock and follow
  // each other. code and select_data_n only change at other edges, so the kept latches see stable
  // data for as long as they are open.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state         <= WAKE;
      count         <= '0;
      code          <= '0;
      low           <= '0;
      high          <= '0;
      low_open      <= 1'b0;
      high_open     <= 1'b0;
      ready         <= 1'b0;
      bank0_load    <= 1'b0;
      bank1_load    <= 1'b0;
      select_load   <= 1'b0;
      select_data_n <= 1'b0;
      cal_ok_set    <= 1'b0;
    end else begin
      bank0_load  <= 1'b0;
      bank1_load  <= 1'b0;
      select_load <= 1'b0;
      cal_ok_set  <= 1'b0;
      if (take) begin
        state     <= SWEEP;
        count     <= '0;
        code      <= '0;
        high      <= '0;
        low_open  <= 1'b0;
        high_open <= 1'b0;
        ready     <= 1'b0;
      end else begin
        count <= count + 4'd1;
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
                if (valid) begin
                  high <= code;
                  if (high == 4'd0)
                    low <= code;
                end
                if (code == 4'd15)
                  state <= (high == 4'd0) ? FAIL : RESWEEP;
              end
            end
          RESWEEP:
            if (dwell_end) begin
              code <= code + 4'd1;
              if (valid != in_window && !(low_grow || low_shrink || high_grow || high_shrink))
                state <= FAIL;
              else begin
                if (low_grow || low_shrink)
                  low_open <= 1'b1;
                if (high_grow || high_shrink)
                  high_open <= 1'b1;
                if (low_shrink)
                  low <= code + 4'd1;
                else if (high_shrink)
                  high <= high - 4'd1;
                if (code == 4'd15) begin
                  if (low_open || high_open)
                    state <= VOTE;
                  else begin
                    state <= CHECK;
                    code  <= sum[4:1];
                  end
                end
              end
            end
          // A third sweep, of which only the codes next to the open ends count. Each joins the window
          // when it reads valid, so it takes the reading of two sweeps out of three.
          VOTE:
            if (dwell_end) begin
              code <= code + 4'd1;
              if (low_open && code + 4'd1 == low) begin
                low_open <= 1'b0;
                if (valid)
                  low <= code;
              end
              if (high_open && code == high + 4'd1) begin
                high_open <= 1'b0;
                if (valid)
                  high <= code;
              end
              if (code == 4'd15) begin
                state <= CHECK;
                code  <= sum[4:1];
              end
            end
          CHECK:
            if (dwell_end) begin
              if (valid) begin
                state         <= LOAD;
                bank0_load    <= select;
                bank1_load    <= ~select;
                select_data_n <= select;
              end else
                state <= FAIL;
            end
          LOAD: begin
            state       <= SELECT;
            select_load <= 1'b1;
          end
          // A request that is pending or arrives now clears cal_ok, so the set strobe stays low
          SELECT: begin
            state      <= FINISH;
            cal_ok_set <= ~request & ~start_edge;
          end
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
    end

  // Edge distances m - lo and hi - m of the window, stored as 0 to 3 for 2 to 5
  function automatic logic [1:0] distance(input logic [3:0] value);
    if (value < 4'd2)
      return 2'd0;
    if (value > 4'd5)
      return 2'd3;
    return 2'(value - 4'd2);
  endfunction

  assign below_stored = distance(code - low);
  assign above_stored = distance(high - code);

  // Bank bit 3 and the low bit of each distance are kept inverted, so that the latches' reset gives
  // code 8 and distances of 3. Every data line is inverted again by its NOR2 clamp in rds_keep.
  assign bank_data_n = {~above_stored[1], above_stored[0], ~below_stored[1], below_stored[0], code[3],
                        ~code[2:0]};

  // Trip select
  assign kept_word     = select ? bank1 : bank0;
  assign kept_midpoint = {~kept_word[3], kept_word[2:0]};
  assign kept_below    = {2'b00, kept_word[5], ~kept_word[4]} + 4'd2;
  assign kept_above    = {2'b00, kept_word[7], ~kept_word[6]} + 4'd2;
  assign low_sum       = 6'(kept_midpoint) + 6'(FINE_STEP) - 6'(kept_below);
  assign high_sum      = 6'(kept_midpoint) + 6'(kept_above) - 6'(FINE_STEP);
  assign fine_low      = low_sum[5] ? 4'd0 : low_sum[4] ? 4'd15 : low_sum[3:0];
  assign fine_high     = high_sum[5] ? 4'd0 : high_sum[4] ? 4'd15 : high_sum[3:0];

  // Without cal_ok the banks hold no edges that we can trust, so the centred code stays
  assign fine = ready & cal_ok & ~sweeping;

  always_comb
    if (sweeping)
      applied = code;
    else if (fine && sense == 2'b01)
      applied = fine_low;
    else if (fine && sense == 2'b10)
      applied = fine_high;
    else
      applied = trim;

  assign core_trim_n = ~applied;
  assign ready_n     = ~ready;

endmodule
