// Bias calibration search and tracking

`timescale 1ps / 1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       track,
  output logic [5:0] code,
  output logic       en,
  output logic       done,
  output logic       hold,
  output logic       cal_fail
);

  localparam logic [5:0] ResetCode = 6'b100000;
  localparam logic [5:0] TopCode = 6'b111111;

  // One tracking comparison every 4 cycles (1 us at 4 MHz), one decision a
  // step. The comparator's offset is static (sigma 0.34 mV against an LSB of
  // 2.7 mV at REP), so it only moves the threshold by about 0.13 LSB and a
  // repeated decision gives the same answer. A vote would only slow the loop,
  // which must follow a supply step of several LSB within about 10 us.
  localparam logic [1:0] SearchLast = 2'd2;
  localparam logic [1:0] TrackLast = 2'd3;

  // A one-LSB bang-bang loop would spend half its time on the code above the
  // threshold and could be frozen there. The trim therefore stays on the
  // highest code that the comparator keeps. A code found high is left at once,
  // and the code above the trim is tried only after four decisions that keep
  // the trim, so a trial takes one comparison in five and is never frozen.
  // The same count gives the bias 4 cycles after reset and the replica 4
  // cycles after HOLD falls, and the wake leaves it at its end, so tracking
  // starts with a trial.
  localparam logic [1:0] CountLast = 2'd3;

  typedef enum logic [2:0] {
    SETTLE,
    SEARCH,
    HELD,
    WAKE,
    TRACKING
  } state_t;

  // Every flop is clocked on the falling edge. EN then changes only while
  // CLK is low, so the comparator's EN AND CLK gate never makes a runt pulse,
  // and DEC is read half a cycle after the rising edge that fired it.

  logic [1:0] reset_sync;
  logic       run_n;
  logic [1:0] track_sync;
  logic       tracking;

  state_t     state, state_next;
  logic [1:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [1:0] phase, phase_next;
  logic [5:0] trim, trim_next;
  logic       probe, probe_next;
  logic       en_next;
  logic       done_next;
  logic       hold_next;

  // synchronise reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // synchronise TRACK from the host
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n)
      track_sync <= 2'b00;
    else
      track_sync <= {track_sync[0], track};
  end

  assign tracking = track_sync[1];

  // choose the next state
  always_comb begin
    state_next        = state;
    count_next        = count;
    bit_index_next    = bit_index;
    phase_next        = phase;
    trim_next         = trim;
    probe_next        = probe;
    en_next           = en;
    done_next         = done;
    hold_next         = hold;

    case (state)
      // let the bias network settle
      SETTLE: begin
        if (count == CountLast)
          state_next = SEARCH;
        else
          count_next = count + 2'd1;
      end

      // search one bit every three cycles
      SEARCH: begin
        phase_next = phase + 2'd1;

        // arm the comparator for the next rising edge
        if (phase == SearchLast - 2'd1)
          en_next = 1'b1;

        // keep or clear the trial bit, then try the next one
        if (phase == SearchLast) begin
          en_next              = 1'b0;
          phase_next           = 2'd0;
          trim_next[bit_index] = dec;
          if (bit_index == 3'd0) begin
            state_next = HELD;
            done_next  = 1'b1;
            hold_next  = ~tracking;
          end else begin
            trim_next[bit_index - 3'd1] = 1'b1;
            bit_index_next              = bit_index - 3'd1;
          end
        end
      end

      // hold the code with the sense supply off
      HELD: begin
        hold_next = ~tracking;
        if (tracking) begin
          state_next = WAKE;
          count_next = 2'd0;
        end
      end

      // wait for the replica and the reference copy
      WAKE: begin
        if (count == CountLast) begin
          state_next = TRACKING;
          phase_next = 2'd0;
        end else begin
          count_next = count + 2'd1;
        end
      end

      // compare every four cycles and step by one LSB
      default: begin
        phase_next = phase + 2'd1;

        if (phase == TrackLast - 2'd1)
          en_next = 1'b1;

        if (phase == TrackLast) begin
          en_next = 1'b0;
          if (!dec) begin
            // code above the target: drop the trial or step down
            count_next = 2'd0;
            if (probe)
              probe_next = 1'b0;
            else if (trim != 6'd0)
              trim_next = trim - 6'd1;
          end else if (probe) begin
            // the trial held: it becomes the trim, and the next code is tried
            trim_next  = trim + 6'd1;
            probe_next = trim != TopCode - 6'd1;
          end else if (count == CountLast && trim != TopCode) begin
            probe_next = 1'b1;
          end else begin
            count_next = count + 2'd1;
          end
        end
      end
    endcase

    // freeze at the trim as soon as TRACK falls, mid-comparison too
    if ((state == WAKE || state == TRACKING) && !tracking) begin
      state_next = HELD;
      hold_next  = 1'b1;
      en_next    = 1'b0;
      trim_next  = trim;
      probe_next = 1'b0;
    end
  end

  // register the state and the outputs
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      state        <= SETTLE;
      count        <= 2'd0;
      bit_index    <= 3'd5;
      phase        <= 2'd0;
      trim         <= ResetCode;
      probe        <= 1'b0;
      code         <= ResetCode;
      en           <= 1'b0;
      done         <= 1'b0;
      hold         <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      bit_index    <= bit_index_next;
      phase        <= phase_next;
      trim         <= trim_next;
      probe        <= probe_next;
      code         <= trim_next + {5'd0, probe_next};
      en           <= en_next;
      done         <= done_next;
      hold         <= hold_next;
      cal_fail     <= done_next && (trim_next == 6'd0 || trim_next == TopCode);
    end
  end

endmodule
