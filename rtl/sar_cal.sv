// Bias calibration search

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

  localparam int unsigned SettleCycles = 4;
  localparam logic [5:0] ResetCode = 6'b100000;

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    FINISHED
  } state_t;

  // Every flop is clocked on the falling edge. EN then changes only while
  // CLK is low, so the comparator's EN AND CLK gate never makes a runt pulse,
  // and DEC is read half a cycle after the rising edge that fired it.

  logic [1:0] sync;
  logic       run_n;

  state_t     state;
  logic [1:0] settle_count;
  logic [2:0] bit_index;
  logic [1:0] phase;

  // synchronise reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // search, one bit every three cycles
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      bit_index    <= 3'd5;
      phase        <= '0;
      code         <= ResetCode;
      en           <= 1'b0;
      done         <= 1'b0;
      hold         <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (settle_count == 2'(SettleCycles - 1))
            state <= SEARCH;
          else
            settle_count <= settle_count + 2'd1;
        end

        SEARCH: begin
          case (phase)
            2'd0: phase <= 2'd1;

            // arm the comparator for the next rising edge
            2'd1: begin
              en    <= 1'b1;
              phase <= 2'd2;
            end

            // keep or clear the trial bit, then try the next one
            default: begin
              en              <= 1'b0;
              phase           <= 2'd0;
              code[bit_index] <= dec;
              if (bit_index == 3'd0) begin
                state    <= FINISHED;
                done     <= 1'b1;
                hold     <= ~track;
                cal_fail <= ({code[5:1], dec} == 6'd0) || ({code[5:1], dec} == 6'd63);
              end else begin
                code[bit_index - 3'd1] <= 1'b1;
                bit_index              <= bit_index - 3'd1;
              end
            end
          endcase
        end

        default: hold <= ~track;
      endcase
    end
  end

endmodule
