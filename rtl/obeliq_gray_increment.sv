`timescale 1ns/1ps

module obeliq_gray_increment (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [7:0] gray,
  output logic [7:0] increment
);

  logic [7:0] synced;
  logic [7:0] binary;
  logic [7:0] previous;

  obeliq_sync #(.WIDTH(8)) gray_sync (
    .clock(clock), .reset_n(reset_n), .d(gray), .q(synced)
  );

  function automatic logic [7:0] gray_to_binary(input logic [7:0] code);
    gray_to_binary[7] = code[7];
    for (int i = 6; i >= 0; i--)
      gray_to_binary[i] = gray_to_binary[i+1] ^ code[i];
  endfunction

  assign binary = gray_to_binary(synced);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) previous <= '0;
    else previous <= binary;

  assign increment = binary - previous;

endmodule
