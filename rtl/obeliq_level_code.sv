`timescale 1ns/1ps

module obeliq_level_code #(
  parameter int WK = 32
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             start,
  input  logic [4:0][11:0] low_counts,
  input  logic [4:0][11:0] high_counts,
  output logic             busy,
  output logic [19:0]      codes,
  output logic [4:0]       valid
);

  // the code nearest 4 + 8 (T - L) / (H - L), half up, is floor((9 D + 16 (T - L)) / 2 D)
  // with D = H - L and T = WK * N; it lies in 0 to 15 exactly when 0 <= numerator < 32 D
  localparam int WIDE = 20;

  localparam logic [2:0] LOAD = 3'd4;

  logic [2:0]             divide_index;
  logic [2:0]             phase;
  logic [WIDE-1:0]        remainder;
  logic [WIDE-1:0]        divisor;
  logic [3:0]             quotient;
  logic                   in_range;

  logic [11:0]            low;
  logic [11:0]            high;
  logic signed [WIDE-1:0] spread;
  logic signed [WIDE-1:0] excess;
  logic signed [WIDE-1:0] numerator;
  logic [WIDE-1:0]        shifted;
  logic                   fits;

  // operands of the divide in hand
  assign low = divide_index == 3'd4 ? low_counts[4] : divide_index == 3'd3 ? low_counts[3]
               : divide_index == 3'd2 ? low_counts[2] : divide_index == 3'd1 ? low_counts[1] : low_counts[0];
  assign high = divide_index == 3'd4 ? high_counts[4] : divide_index == 3'd3 ? high_counts[3]
                : divide_index == 3'd2 ? high_counts[2] : divide_index == 3'd1 ? high_counts[1] : high_counts[0];

  assign spread = $signed(WIDE'(high)) - $signed(WIDE'(low));
  assign excess = $signed(WIDE'(WK * (12 + 2 * divide_index))) - $signed(WIDE'(low));
  assign numerator = 9 * spread + 16 * excess;

  // one quotient bit a cycle from the top, against 2 D shifted by the bit
  assign shifted = divisor << phase;
  assign fits = remainder >= shifted;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      divide_index <= '0;
      phase <= LOAD;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      in_range <= 1'b0;
      codes <= '0;
      valid <= '0;
    end else if (start) begin
      busy <= 1'b1;
      divide_index <= '0;
      phase <= LOAD;
    end else if (busy) begin
      if (phase == LOAD) begin
        remainder <= numerator;
        divisor <= WIDE'(2 * spread);
        quotient <= '0;
        in_range <= high > low && numerator >= 0 && numerator < 32 * spread;
        phase <= 3'd3;
      end else begin
        if (fits) begin
          remainder <= remainder - shifted;
          quotient[phase[1:0]] <= 1'b1;
        end
        if (phase == '0) begin
          codes[4*divide_index +: 4] <= in_range ? {quotient[3:1], fits} : 4'd0;
          valid[divide_index] <= in_range;
          if (divide_index == 3'd4) busy <= 1'b0;
          divide_index <= divide_index + 1'b1;
          phase <= LOAD;
        end else begin
          phase <= phase - 1'b1;
        end
      end
    end

endmodule
