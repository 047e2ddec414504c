`timescale 1ns/1ps

module obeliq_reset_sync #(
  parameter int STAGES = 2
) (
  input  logic clock,
  input  logic clear_n,
  output logic reset_n
);

  logic [STAGES-1:0] chain;

  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) chain <= '0;
    else chain <= {chain[STAGES-2:0], 1'b1};

  assign reset_n = chain[STAGES-1];

endmodule
