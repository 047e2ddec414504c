`timescale 1ns/1ps

module obeliq_dclk_counter (
  input  logic       clock,
  input  logic       presetn,
  output logic [7:0] gray
);

  logic       reset_n;
  logic [7:0] count;
  logic [7:0] count_next;

  // released by the ring clock itself, so a still ring keeps the counter reset
  obeliq_reset_sync reset_release (
    .clock(clock), .clear_n(presetn), .reset_n(reset_n)
  );

  assign count_next = count + 8'd1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count_next;
      gray <= count_next ^ (count_next >> 1);
    end

endmodule
