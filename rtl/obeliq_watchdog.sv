`timescale 1ns/1ps

module obeliq_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic pclk,
  input  logic pclk_rst_n,
  output logic ref_lost
);

  localparam int SILENCE = 64;
  localparam int RETURN_CHANGES = 4;

  logic [2:0] divider;
  logic       beacon;
  logic       beacon_synced;
  logic       beacon_previous;
  logic       change;
  logic [5:0] silence;
  logic [2:0] changes;

  // reference divided by 16
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      divider <= '0;
      beacon <= 1'b0;
    end else begin
      divider <= divider + 3'd1;
      if (divider == 3'd7) beacon <= ~beacon;
    end

  obeliq_sync beacon_sync (
    .clock(pclk), .reset_n(pclk_rst_n), .d(beacon), .q(beacon_synced)
  );

  assign change = beacon_synced != beacon_previous;

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      beacon_previous <= 1'b0;
      silence <= '0;
      changes <= '0;
      ref_lost <= 1'b0;
    end else begin
      beacon_previous <= beacon_synced;
      if (change) begin
        silence <= '0;
        if (ref_lost) begin
          if (changes == 3'(RETURN_CHANGES - 1)) begin
            ref_lost <= 1'b0;
            changes <= '0;
          end else begin
            changes <= changes + 3'd1;
          end
        end
      end else if (silence == 6'(SILENCE - 1)) begin
        ref_lost <= 1'b1;
        changes <= '0;
      end else begin
        silence <= silence + 6'd1;
      end
    end

endmodule
