`timescale 1ns/1ps

module obeliq_fraction #(
  parameter int CODE_OFFSET = 1,
  parameter logic [22:0] SEED = 23'h1d2c3b
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        load,
  input  logic        stop,
  input  logic [20:0] divide,
  input  logic        period_load,
  input  logic [11:0] period,

  output logic        running,
  output logic [7:0]  code,
  output logic        modulus,
  output logic        blank
);

  // K = G / (N + alpha) carries this many fraction bits, and so does the delay in codes
  localparam int CODE_FRACTION = 12;
  localparam int K_BITS = 8 + CODE_FRACTION;
  localparam int DELAY_BITS = 8 + CODE_FRACTION;
  localparam int LFSR_BITS = 23;

  logic [20:0]              divisor;
  logic [16:0]              step_size;
  logic                     armed;
  logic                     dividing;
  logic [4:0]               bits_left;
  logic [21:0]              remainder;
  logic [K_BITS-1:0]        quotient;
  logic [K_BITS-1:0]        k;
  logic [21:0]              remainder_doubled;
  logic                     subtract;

  logic [16:0]              phase;
  logic [17:0]              phase_next;
  logic                     borrow;
  logic                     phase_valid;

  logic [16+K_BITS-1:0]     product;
  logic [DELAY_BITS-1:0]    delay;
  logic                     delay_borrow;
  logic                     delay_lag;
  logic                     delay_valid;

  logic [LFSR_BITS-1:0]     lfsr;
  logic [LFSR_BITS-1:0]     lfsr_next;
  logic signed [13:0]       error;
  logic signed [22:0]       wanted;
  logic signed [22:0]       dithered;
  logic signed [10:0]       whole;
  logic signed [22:0]       error_next;

  // K by restoring division, one quotient bit a cycle; G < 256 (N + alpha) keeps K under 256
  assign remainder_doubled = {remainder[20:0], 1'b0};
  assign subtract = remainder_doubled >= {1'b0, divisor};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      divisor <= '0;
      step_size <= '0;
      armed <= 1'b0;
      dividing <= 1'b0;
      bits_left <= '0;
      remainder <= '0;
      quotient <= '0;
      k <= '0;
      running <= 1'b0;
    end else begin
      if (load || period_load) begin
        dividing <= 1'b1;
        bits_left <= 5'(K_BITS);
        remainder <= {2'b0, period, 8'b0};
        quotient <= '0;
      end else if (dividing) begin
        remainder <= subtract ? remainder_doubled - {1'b0, divisor} : remainder_doubled;
        quotient <= {quotient[K_BITS-2:0], subtract};
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) dividing <= 1'b0;
      end

      if (load) divisor <= divide;
      if (load) step_size <= divide[16:0];

      // a new G swaps K in without a restart, so the accumulator keeps the ring's phase
      if (dividing && bits_left == 5'd1) k <= {quotient[K_BITS-2:0], subtract};

      if (stop) armed <= 1'b0;
      else if (load) armed <= 1'b1;

      if (stop || load) running <= 1'b0;
      else if (armed && dividing && bits_left == 5'd1) running <= 1'b1;
    end

  // accumulator of (N + alpha) mod 2 counting down, in 2^-16 output periods: the delay from the
  // reference edge to the divided edge, whose low bits are the delay u to the next stable crossing
  assign phase_next = {1'b0, phase} - {1'b0, step_size};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase <= '0;
      borrow <= 1'b0;
      phase_valid <= 1'b0;
    end else if (running) begin
      phase <= phase_next[16:0];
      borrow <= phase_next[17];
      phase_valid <= 1'b1;
    end else begin
      phase <= '0;
      borrow <= 1'b0;
      phase_valid <= 1'b0;
    end

  // d = u K
  assign product = phase[15:0] * k;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      delay <= '0;
      delay_borrow <= 1'b0;
      delay_lag <= 1'b0;
      delay_valid <= 1'b0;
    end else begin
      delay <= phase_valid ? product[16+DELAY_BITS-1:16] : '0;
      delay_borrow <= phase_valid && borrow;
      delay_lag <= phase_valid && phase[16];
      delay_valid <= phase_valid;
    end

  // dither, CODE_FRACTION fresh bits of x^23 + x^18 + 1 a cycle
  function automatic logic [LFSR_BITS-1:0] advance(input logic [LFSR_BITS-1:0] state);
    for (int i = 0; i < CODE_FRACTION; i++)
      state = {state[LFSR_BITS-2:0], state[22] ^ state[17]};
    return state;
  endfunction

  assign lfsr_next = advance(lfsr);

  // first-order error feedback
  assign wanted = 23'(signed'({3'b0, delay})) + 23'(error);
  assign dithered = wanted + 23'(signed'({11'b0, lfsr_next[CODE_FRACTION-1:0]}));
  assign whole = 11'(dithered >>> CODE_FRACTION);
  assign error_next = wanted - (23'(whole) <<< CODE_FRACTION);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lfsr <= SEED;
      error <= '0;
      code <= '0;
      modulus <= 1'b0;
      blank <= 1'b0;
    end else if (delay_valid) begin
      lfsr <= lfsr_next;
      error <= 14'(error_next);
      code <= 8'(whole + 11'(CODE_OFFSET));
      modulus <= delay_borrow;
      blank <= delay_lag;
    end else begin
      lfsr <= SEED;
      error <= '0;
      code <= '0;
      modulus <= 1'b0;
      blank <= 1'b0;
    end

endmodule
