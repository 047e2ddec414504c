`timescale 1ns/1ps

module obeliq_band_chooser #(
  parameter int COUNT_BITS = 9
) (
  input  logic                       clock,
  input  logic                       reset_n,
  input  logic                       start,
  input  logic                       scaled,
  input  logic [COUNT_BITS-1:0]      target,
  input  logic [COUNT_BITS-1:0]      fresh,
  input  logic [3:0]                 in_use,
  input  logic [3:0]                 usable,
  input  logic [15:0][COUNT_BITS-1:0] counts,
  output logic                       done,
  output logic [3:0]                 band,
  output logic                       outside
);

  localparam int PRODUCT_BITS = 2 * COUNT_BITS;
  localparam int WIDE = PRODUCT_BITS + 3;

  logic                    busy;
  logic                    first;
  logic [3:0]              index;
  logic [WIDE-1:0]         twice_target;
  logic [PRODUCT_BITS-1:0] previous;
  logic [WIDE-1:0]         best_distance;

  logic [COUNT_BITS-1:0]   factor;
  logic [COUNT_BITS-1:0]   scale;
  logic [PRODUCT_BITS-1:0] product;
  logic [WIDE-1:0]         twice_product;
  logic [WIDE-1:0]         distance;
  logic [WIDE-1:0]         triple_previous;
  logic [WIDE-1:0]         triple_product;
  logic                    below;
  logic                    above;

  // the scaled count of band b is counts[b] * fresh / counts[in_use], and every
  // comparison with it is made with both sides multiplied by 2 * counts[in_use]
  assign factor = first && !scaled ? COUNT_BITS'(1) : counts[first ? in_use : index];
  assign scale = first ? target : (scaled ? fresh : COUNT_BITS'(1));
  assign product = factor * scale;

  assign twice_product = {product, 1'b0};
  assign distance = twice_product > twice_target ? twice_product - twice_target : twice_target - twice_product;

  // edges of the table lie half a step outside the end bands
  assign triple_previous = WIDE'(previous) + WIDE'({previous, 1'b0});
  assign triple_product = WIDE'(product) + WIDE'({product, 1'b0});
  assign below = usable == '0 ? twice_product > twice_target : twice_target + WIDE'(product) < triple_previous;
  assign above = usable == '0 ? twice_product < twice_target : twice_target + WIDE'(previous) > triple_product;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      first <= 1'b0;
      index <= '0;
      twice_target <= '0;
      previous <= '0;
      best_distance <= '0;
      band <= '0;
      outside <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        first <= 1'b1;
        index <= '0;
        outside <= 1'b0;
      end else if (busy && first) begin
        twice_target <= twice_product;
        first <= 1'b0;
      end else if (busy) begin
        if (index == '0 || distance < best_distance) begin
          best_distance <= distance;
          band <= index;
        end
        if (below && index == (usable == '0 ? 4'd0 : 4'd1)) outside <= 1'b1;
        if (index == usable) begin
          if (above) outside <= 1'b1;
          busy <= 1'b0;
          done <= 1'b1;
        end
        previous <= product;
        index <= index + 1'b1;
      end
    end

endmodule
