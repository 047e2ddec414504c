`timescale 1ns/1ps

module obeliq_pulse_catcher (
  input  logic pulse,
  input  logic clock,
  input  logic reset_n,
  output logic seen
);

  logic toggle;
  logic synced;
  logic previous;

  // the pulse is no free-running clock, so the toggle takes the reset of the
  // reading domain. The pump is off whenever that reset is released.
  always_ff @(posedge pulse or negedge reset_n)
    if (!reset_n) toggle <= 1'b0;
    else toggle <= ~toggle;

  obeliq_sync toggle_sync (
    .clock(clock), .reset_n(reset_n), .d(toggle), .q(synced)
  );

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) previous <= 1'b0;
    else previous <= synced;

  assign seen = synced ^ previous;

endmodule
