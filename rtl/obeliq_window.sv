`timescale 1ns/1ps

module obeliq_window #(
  parameter int W = 16,
  parameter int WS = 8,
  parameter int WK = 32,
  parameter int BAND_GAP = 3,
  parameter int LEVEL_SETTLE = 8,
  parameter int PRESET_SETTLE = 36
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [2:0]  mode,
  input  logic [7:0]  rise_step,
  input  logic [7:0]  fall_step,
  output logic        last,
  output logic [11:0] sum
);

  localparam logic [2:0] SHORT = 3'd0;
  localparam logic [2:0] RUN = 3'd1;
  localparam logic [2:0] FULL = 3'd2;
  localparam logic [2:0] LEVEL = 3'd3;
  localparam logic [2:0] BOTH = 3'd4;
  localparam logic [2:0] PRESET = 3'd5;

  localparam int LONGEST = W > WK ? (W > WS ? W : WS) : (WK > WS ? WK : WS);
  localparam int LENGTH_BITS = $clog2(LONGEST + 1);
  localparam int LONGEST_GAP = BAND_GAP > LEVEL_SETTLE ? (BAND_GAP > PRESET_SETTLE ? BAND_GAP : PRESET_SETTLE)
                              : (LEVEL_SETTLE > PRESET_SETTLE ? LEVEL_SETTLE : PRESET_SETTLE);
  localparam int GAP_BITS = $clog2(LONGEST_GAP + 1);

  logic [GAP_BITS-1:0]    gap_left;
  logic [LENGTH_BITS-1:0] left;
  logic                   both;
  logic [11:0]            total;
  logic [8:0]             step;
  logic [12:0]            wide;

  assign step = both ? {1'b0, rise_step} + {1'b0, fall_step} : {1'b0, rise_step};
  assign wide = {1'b0, total} + {4'b0, step};
  assign sum = wide[12] ? 12'hfff : wide[11:0];

  // a restart hides the end of the window it replaces
  assign last = !start && gap_left == '0 && left == LENGTH_BITS'(1);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gap_left <= '0;
      left <= '0;
      both <= 1'b0;
      total <= '0;
    end else if (start) begin
      case (mode)
        RUN: begin
          both <= 1'b0;
          gap_left <= '0;
          left <= LENGTH_BITS'(W - 1);
          total <= {4'b0, rise_step};
        end
        FULL: begin
          both <= 1'b0;
          gap_left <= GAP_BITS'(BAND_GAP - 1);
          left <= LENGTH_BITS'(W);
          total <= '0;
        end
        LEVEL: begin
          both <= 1'b1;
          gap_left <= GAP_BITS'(LEVEL_SETTLE - 1);
          left <= LENGTH_BITS'(WK);
          total <= '0;
        end
        BOTH: begin
          both <= 1'b1;
          gap_left <= GAP_BITS'(BAND_GAP - 1);
          left <= LENGTH_BITS'(WK);
          total <= '0;
        end
        PRESET: begin
          both <= 1'b0;
          gap_left <= GAP_BITS'(PRESET_SETTLE - 1);
          left <= LENGTH_BITS'(WS);
          total <= '0;
        end
        default: begin
          both <= 1'b0;
          gap_left <= GAP_BITS'(BAND_GAP - 1);
          left <= LENGTH_BITS'(WS);
          total <= '0;
        end
      endcase
    end else if (gap_left != '0) begin
      gap_left <= gap_left - 1'b1;
    end else if (left != '0) begin
      left <= left - 1'b1;
      total <= sum;
    end

endmodule
