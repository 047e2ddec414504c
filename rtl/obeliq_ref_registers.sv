`timescale 1ns/1ps

module obeliq_ref_registers #(
  parameter logic [119:0] GAIN_TARGET_RESET = '0,
  parameter logic [79:0]  PUMP_TARGET_RESET = '0,
  parameter logic [11:0]  PERIOD_RESET = 12'd2100
) (
  input  logic              ref_clk,
  input  logic              ref_rst_n,
  input  logic              hold_n,

  input  logic              request,
  input  logic              access_write,
  input  logic [7:0]        access_address,
  input  logic [31:0]       access_data,
  output logic              acknowledge,
  output logic [31:0]       read_data,
  output logic              error,

  input  logic [3:0]        state,
  input  logic              coder_busy,
  input  logic [3:0]        band,
  input  logic [2:0]        g,
  input  logic [3:0]        ps,
  input  logic [4:0]        n_in_use,
  input  logic              table_valid,
  input  logic [9:0]        tp_count,
  input  logic [4:0][11:0]  kcounts,
  input  logic [14:0]       gain_codes,
  input  logic [19:0]       pump_codes,
  input  logic [19:0]       level_codes,
  input  logic [4:0]        level_valid,
  input  logic [4:0][3:0]   level_bands,
  input  logic [4:0][11:0]  low_counts,
  input  logic [4:0][11:0]  high_counts,
  input  logic [11:0]       last_count,
  input  logic [3:0]        usable,
  input  logic [15:0][11:0] band_counts,

  output logic              enable,
  output logic [4:0][23:0]  gain_targets,
  output logic [4:0][15:0]  pump_targets,
  output logic [20:0]       divide_value,
  output logic [11:0]       period,
  output logic              write_control,
  output logic              write_divide,
  output logic              write_target,
  output logic              write_period
);

  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] TP_COUNT = 8'h18;
  localparam logic [7:0] GAIN_TABLE = 8'h20;
  localparam logic [7:0] COUNT = 8'h24;
  localparam logic [7:0] USABLE = 8'h28;
  localparam logic [7:0] PUMP_TABLE = 8'h2c;
  localparam logic [7:0] LEVEL_TABLE = 8'h30;
  localparam logic [7:0] DTC_PERIOD = 8'hb8;

  // every code stays within 8 bits at N + alpha = 12
  localparam logic [31:0] PERIOD_FIRST = 32'd1024;
  localparam logic [31:0] PERIOD_LAST = 32'd3024;

  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] FAIL = 4'd8;

  logic [4:0]  divide;
  logic [15:0] fraction;
  logic [4:0]  written_n;
  logic [15:0] written_fraction;
  logic        valid_period;
  logic        request_synced;
  logic        execute;
  logic        idle_state;
  logic        valid_divide;
  logic        refused;
  logic [31:0] register_value;
  logic [31:0] gain_table_value;
  logic        band_address;
  logic [11:0] band_value;
  logic        target_address;
  logic        kcount_address;
  logic        pump_address;
  logic        level_address;
  logic [2:0]  slot;
  logic [23:0] target_value;
  logic [11:0] kcount_value;
  logic [15:0] pump_value;
  logic [27:0] level_value;

  obeliq_sync request_sync (
    .clock(ref_clk), .reset_n(ref_rst_n), .d(request), .q(request_synced)
  );

  // a read of the gain table waits for the coder to finish
  assign execute = request_synced != acknowledge && !coder_busy;

  assign idle_state = state == OFF || state == LOCKED || state == FAIL;
  // N in bits 4:0 and alpha in bits 31:16, from 12 to 20 exactly
  assign written_n = access_data[4:0];
  assign written_fraction = access_data[31:16];
  assign valid_divide = written_n >= 5'd12 && written_n <= 5'd20 && !(written_n == 5'd20 && written_fraction != '0);
  assign valid_period = access_data >= PERIOD_FIRST && access_data <= PERIOD_LAST;

  // per-divide registers at 0x80, 0xa0, 0xc0 and 0xe0, plus 4i for i = 0 to 4
  assign slot = access_address[4:2];
  assign target_address = access_address[7:5] == 3'b100 && slot < 3'd5 && access_address[1:0] == 2'b00;
  assign kcount_address = access_address[7:5] == 3'b101 && slot < 3'd5 && access_address[1:0] == 2'b00;
  assign pump_address = access_address[7:5] == 3'b110 && slot < 3'd5 && access_address[1:0] == 2'b00;
  assign level_address = access_address[7:5] == 3'b111 && slot < 3'd5 && access_address[1:0] == 2'b00;

  always_comb begin
    refused = 1'b0;
    if (!hold_n) refused = 1'b1;
    else if (access_write) begin
      case (access_address)
        CTRL: refused = !idle_state;
        DIVIDE: refused = !idle_state || !valid_divide;
        DTC_PERIOD: refused = !idle_state || !valid_period;
        default: refused = !(target_address || pump_address) || !idle_state;
      endcase
    end
  end

  assign write_control = execute && access_write && !refused && access_address == CTRL;
  assign write_divide = execute && access_write && !refused && access_address == DIVIDE;
  assign write_target = execute && access_write && !refused && (target_address || pump_address);
  assign write_period = execute && access_write && !refused && access_address == DTC_PERIOD;
  assign divide_value = write_divide ? {written_n, written_fraction} : {divide, fraction};

  assign gain_table_value = {13'b0, gain_codes[14:12], 1'b0, gain_codes[11:9], 1'b0, gain_codes[8:6],
                             1'b0, gain_codes[5:3], 1'b0, gain_codes[2:0]};
  assign band_address = access_address[7:6] == 2'b01;
  assign band_value = band_counts[access_address[5:2]];

  assign target_value = slot == 3'd4 ? gain_targets[4] : slot == 3'd3 ? gain_targets[3]
                        : slot == 3'd2 ? gain_targets[2] : slot == 3'd1 ? gain_targets[1] : gain_targets[0];
  assign kcount_value = slot == 3'd4 ? kcounts[4] : slot == 3'd3 ? kcounts[3]
                        : slot == 3'd2 ? kcounts[2] : slot == 3'd1 ? kcounts[1] : kcounts[0];
  assign pump_value = slot == 3'd4 ? pump_targets[4] : slot == 3'd3 ? pump_targets[3]
                      : slot == 3'd2 ? pump_targets[2] : slot == 3'd1 ? pump_targets[1] : pump_targets[0];
  assign level_value = slot == 3'd4 ? {level_bands[4], high_counts[4], low_counts[4]}
                       : slot == 3'd3 ? {level_bands[3], high_counts[3], low_counts[3]}
                       : slot == 3'd2 ? {level_bands[2], high_counts[2], low_counts[2]}
                       : slot == 3'd1 ? {level_bands[1], high_counts[1], low_counts[1]}
                       : {level_bands[0], high_counts[0], low_counts[0]};

  always_comb begin
    register_value = '0;
    case (access_address)
      CTRL: register_value[0] = enable;
      DIVIDE: register_value = {fraction, 11'b0, divide};
      DTC_PERIOD: register_value[11:0] = period;
      STATUS: begin
        register_value[3:0] = state;
        register_value[4] = state == FAIL;
        register_value[6] = table_valid;
        register_value[7] = state == LOCKED;
        register_value[11:8] = band;
        register_value[14:12] = g;
        register_value[20:16] = n_in_use;
        register_value[27:24] = ps;
      end
      TP_COUNT: register_value[9:0] = tp_count;
      GAIN_TABLE: register_value = gain_table_value;
      COUNT: register_value[11:0] = last_count;
      USABLE: register_value[3:0] = usable;
      PUMP_TABLE: register_value[19:0] = pump_codes;
      LEVEL_TABLE: register_value = {3'b0, level_valid, 4'b0, level_codes};
      default:
        if (band_address) register_value[11:0] = band_value;
        else if (target_address) register_value[23:0] = target_value;
        else if (kcount_address) register_value[11:0] = kcount_value;
        else if (pump_address) register_value[15:0] = pump_value;
        else if (level_address) register_value[27:0] = level_value;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      acknowledge <= 1'b0;
      read_data <= '0;
      error <= 1'b0;
      enable <= 1'b0;
      divide <= 5'd16;
      fraction <= '0;
      period <= PERIOD_RESET;
      gain_targets <= GAIN_TARGET_RESET;
      pump_targets <= PUMP_TARGET_RESET;
    end else if (execute) begin
      acknowledge <= request_synced;
      error <= refused;
      read_data <= access_write ? '0 : register_value;
      if (write_control) enable <= access_data[0];
      if (write_divide) begin
        divide <= written_n;
        fraction <= written_fraction;
      end
      if (write_period) period <= access_data[11:0];
      if (write_target && target_address)
        for (int i = 0; i < 5; i++)
          if (slot == 3'(i)) gain_targets[i] <= access_data[23:0];
      if (write_target && pump_address)
        for (int i = 0; i < 5; i++)
          if (slot == 3'(i)) pump_targets[i] <= access_data[15:0];
    end

endmodule
