// Wake-up and trim calibration controller of the rebound droop sensor, in the switched domain.
// Its only reset is rds_keep's power-up synchroniser. After the release it counts 160 clocks for the
// taps to settle, raises ready and stops its own clock. A rising cal_start sweeps the trim from 0 to 15
// twice, checks the midpoint of the valid window and writes it into the idle bank of rds_retain, then
// switches the bank select and sets cal_ok, one clock apart, with strobes that come straight from flops.
`timescale 1ns / 1ps

module rds_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic       qb3,
  input  logic       qb4,
  input  logic [3:0] trim,
  input  logic       select,
  output logic [3:0] core_trim_n,
  output logic       ready_n,
  output logic       bank0_load,
  output logic       bank1_load,
  output logic [3:0] bank_data_n,
  output logic       select_load,
  output logic       select_data_n,
  output logic       cal_ok_set,
  output logic       cal_ok_clear
);

  localparam logic [3:0] WAKE    = 4'b0000;
  localparam logic [3:0] SWEEP   = 4'b0001;
  localparam logic [3:0] RESWEEP = 4'b0011;
  localparam logic [3:0] CHECK   = 4'b0010;
  localparam logic [3:0] FAIL    = 4'b0100;
  localparam logic [3:0] IDLE    = 4'b1000;
  localparam logic [3:0] LOAD    = 4'b1100;
  localparam logic [3:0] SELECT  = 4'b1110;
  localparam logic [3:0] FINISH  = 4'b1010;

  localparam logic [3:0] WAKE_DWELLS = 4'd10;  // 10 x 16 = 160 clocks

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
  logic       ready;
  logic [4:0] sum;
  logic       dwell_end;
  logic       wake_end;
  logic       sweeping;
  logic       loading;
  logic       edge_code;
  logic       in_window;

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
  assign sweeping  = (state == SWEEP) || (state == RESWEEP) || (state == CHECK);
  assign edge_code = (code == 4'd0) || (code == 4'd15);
  assign in_window = (code >= low) && (code <= high);
  assign sum       = {1'b0, low} + {1'b0, high};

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
        state <= SWEEP;
        count <= '0;
        code  <= '0;
        high  <= '0;
        ready <= 1'b0;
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
              if (valid != in_window)
                state <= FAIL;
              else if (code == 4'd15) begin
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

  // Bank bit 3 is kept inverted, so that the latches' reset gives code 8. Every data line is
  // inverted again by its NOR2 clamp in rds_keep.
  assign bank_data_n = {code[3], ~code[2:0]};
  assign core_trim_n = ~(sweeping ? code : trim);
  assign ready_n     = ~ready;

endmodule
