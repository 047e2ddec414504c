`timescale 1ns/1ps

module obeliq_ctrl #(
  parameter int W = 16,
  parameter int WS = 8,
  parameter int WK = 32,
  parameter int ACQUIRE_TIMEOUT = 500,
  parameter int SETTLE_TIMEOUT = 256,
  parameter int TP_TIMEOUT = 1023,
  parameter int START_WAIT = 32,
  parameter int SEARCH_HOLD = 10,
  parameter int LEVEL_SETTLE = 8,
  parameter int HANDOFF_QUIET = 8,
  parameter logic [23:0] GAIN_TARGET_RESET_12 = 24'd60000,
  parameter logic [23:0] GAIN_TARGET_RESET_14 = 24'd50000,
  parameter logic [23:0] GAIN_TARGET_RESET_16 = 24'd45000,
  parameter logic [23:0] GAIN_TARGET_RESET_18 = 24'd40000,
  parameter logic [23:0] GAIN_TARGET_RESET_20 = 24'd36000
) (
  input  logic        ref_clk,
  input  logic        dclk,
  input  logic        near,
  input  logic        upq,
  input  logic        dnq,
  input  logic        tp_trip,

  output logic [3:0]  band,
  output logic [3:0]  m,
  output logic [2:0]  g,
  output logic [1:0]  pl,
  output logic        preset,
  output logic        vco_en,
  output logic        rstn,
  output logic        fll_en,
  output logic        dz_sel,
  output logic        ss_en,
  output logic        tp_run,

  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        irq
);

  logic              ref_rst_n;
  logic              hold_n;
  logic              pclk_rst_n;
  logic              ref_lost;
  logic              held;

  logic [7:0]        rise_gray;
  logic [7:0]        fall_gray;
  logic [7:0]        rise_step;
  logic [7:0]        fall_step;
  logic              up_seen;
  logic              down_seen;
  logic              near_synced;
  logic              tp_trip_synced;

  logic              request;
  logic              access_write;
  logic [7:0]        access_address;
  logic [31:0]       access_data;
  logic              acknowledge;
  logic [31:0]       read_data;
  logic              error;

  logic              enable;
  logic [4:0][23:0]  gain_targets;
  logic [4:0]        divide_value;
  logic              write_control;
  logic              write_divide;
  logic              write_target;

  logic [2:0]        state;
  logic [15:0][11:0] band_counts;
  logic [3:0]        usable;
  logic              table_valid;
  logic [9:0]        tp_count;
  logic [4:0][11:0]  kcounts;
  logic [14:0]       gain_codes;
  logic [11:0]       last_count;
  logic [4:0]        n_in_use;
  logic              coder_busy;
  logic              lock_event;
  logic              loss_event;
  logic              no_band_event;

  // resets
  obeliq_reset_sync ref_reset (
    .clock(ref_clk), .clear_n(presetn), .reset_n(ref_rst_n)
  );

  obeliq_reset_sync pclk_reset (
    .clock(pclk), .clear_n(presetn), .reset_n(pclk_rst_n)
  );

  // a lost reference holds the sequencer at once and lets it go on a reference edge
  obeliq_reset_sync ref_hold (
    .clock(ref_clk), .clear_n(presetn && !ref_lost), .reset_n(hold_n)
  );

  // enable cannot change while the hold is applied, and presetn drops held
  // before the synchronised resets can move
  assign held = presetn && enable && !hold_n;

  // ring counts
  obeliq_dclk_counter rise_counter (
    .clock(dclk), .presetn(presetn), .gray(rise_gray)
  );

  obeliq_dclk_counter fall_counter (
    .clock(~dclk), .presetn(presetn), .gray(fall_gray)
  );

  obeliq_gray_increment rise_increment (
    .clock(ref_clk), .reset_n(ref_rst_n), .gray(rise_gray), .increment(rise_step)
  );

  obeliq_gray_increment fall_increment (
    .clock(ref_clk), .reset_n(ref_rst_n), .gray(fall_gray), .increment(fall_step)
  );

  // pump flags and comparators
  obeliq_pulse_catcher up_catcher (
    .pulse(upq), .clock(ref_clk), .reset_n(ref_rst_n), .seen(up_seen)
  );

  obeliq_pulse_catcher down_catcher (
    .pulse(dnq), .clock(ref_clk), .reset_n(ref_rst_n), .seen(down_seen)
  );

  obeliq_sync #(.WIDTH(2)) comparator_sync (
    .clock(ref_clk), .reset_n(ref_rst_n), .d({tp_trip, near}), .q({tp_trip_synced, near_synced})
  );

  obeliq_watchdog watchdog (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .pclk(pclk), .pclk_rst_n(pclk_rst_n), .ref_lost(ref_lost)
  );

  // registers
  obeliq_apb apb (
    .pclk(pclk), .pclk_rst_n(pclk_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq),
    .ref_lost(ref_lost),
    .request(request), .access_write(access_write), .access_address(access_address),
    .access_data(access_data), .acknowledge(acknowledge), .read_data(read_data), .error(error),
    .lock_event(lock_event), .loss_event(loss_event), .no_band_event(no_band_event)
  );

  obeliq_ref_registers #(
    .GAIN_TARGET_RESET({GAIN_TARGET_RESET_20, GAIN_TARGET_RESET_18, GAIN_TARGET_RESET_16,
                        GAIN_TARGET_RESET_14, GAIN_TARGET_RESET_12})
  ) registers (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .hold_n(hold_n),
    .request(request), .access_write(access_write), .access_address(access_address),
    .access_data(access_data), .acknowledge(acknowledge), .read_data(read_data), .error(error),
    .state(state), .coder_busy(coder_busy), .band(band), .g(g), .n_in_use(n_in_use),
    .table_valid(table_valid), .tp_count(tp_count), .kcounts(kcounts),
    .gain_codes(gain_codes), .last_count(last_count), .usable(usable), .band_counts(band_counts),
    .enable(enable), .gain_targets(gain_targets), .divide_value(divide_value),
    .write_control(write_control), .write_divide(write_divide), .write_target(write_target)
  );

  obeliq_sequencer #(
    .W(W), .WS(WS), .WK(WK), .ACQUIRE_TIMEOUT(ACQUIRE_TIMEOUT), .SETTLE_TIMEOUT(SETTLE_TIMEOUT),
    .TP_TIMEOUT(TP_TIMEOUT), .START_WAIT(START_WAIT), .SEARCH_HOLD(SEARCH_HOLD),
    .LEVEL_SETTLE(LEVEL_SETTLE), .HANDOFF_QUIET(HANDOFF_QUIET)
  ) sequencer (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .hold_n(hold_n), .held(held),
    .rise_step(rise_step), .fall_step(fall_step), .up_seen(up_seen), .down_seen(down_seen),
    .near(near_synced), .tp_trip(tp_trip_synced),
    .enable(enable), .divide_value(divide_value), .write_control(write_control),
    .control_enable(access_data[0]), .control_recal(access_data[1]), .write_divide(write_divide),
    .write_target(write_target), .gain_targets(gain_targets),
    .state(state), .band(band), .m(m), .g(g), .pl(pl), .preset(preset), .vco_en(vco_en),
    .rstn(rstn), .fll_en(fll_en), .dz_sel(dz_sel), .ss_en(ss_en), .tp_run(tp_run),
    .band_counts(band_counts), .usable(usable), .table_valid(table_valid), .tp_count(tp_count),
    .kcounts(kcounts), .gain_codes(gain_codes),
    .last_count(last_count), .n_in_use(n_in_use), .coder_busy(coder_busy),
    .lock_event(lock_event), .loss_event(loss_event), .no_band_event(no_band_event)
  );

endmodule
