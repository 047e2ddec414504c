`timescale 1ns/1ps

module obeliq_apb (
  input  logic        pclk,
  input  logic        pclk_rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        irq,

  input  logic        ref_lost,

  output logic        request,
  output logic        access_write,
  output logic [7:0]  access_address,
  output logic [31:0] access_data,
  input  logic        acknowledge,
  input  logic [31:0] read_data,
  input  logic        error,

  input  logic        lock_event,
  input  logic        loss_event,
  input  logic        no_band_event
);

  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] IRQ_STATUS = 8'h0c;
  localparam logic [7:0] IRQ_ENABLE = 8'h10;
  localparam logic [7:0] TP_COUNT = 8'h18;
  localparam logic [7:0] GAIN_TABLE = 8'h20;
  localparam logic [7:0] COUNT = 8'h24;
  localparam logic [7:0] USABLE = 8'h28;
  localparam logic [7:0] PUMP_TABLE = 8'h2c;
  localparam logic [7:0] LEVEL_TABLE = 8'h30;
  localparam logic [7:0] DTC_PERIOD = 8'hb8;
  localparam logic [7:0] ID = 8'hfc;
  localparam logic [31:0] IDENTITY = 32'h0b311c02;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] QUEUE = 2'd1;
  localparam logic [1:0] WAIT = 2'd2;
  localparam logic [1:0] ANSWER = 2'd3;

  logic [1:0]  phase;
  logic        acknowledge_synced;
  logic        pending;
  logic [2:0]  events_synced;
  logic [2:0]  events_previous;
  logic [2:0]  events_seen;
  logic        ref_lost_previous;
  logic [3:0]  irq_status;
  logic [3:0]  irq_enable;
  logic [3:0]  irq_set;

  logic        setup;
  logic        band_address;
  logic        target_address;
  logic        kcount_address;
  logic        pump_address;
  logic        level_address;
  logic        local_register;
  logic        remote_read;
  logic        remote_write;
  logic        local_error;
  logic [31:0] local_value;

  obeliq_sync acknowledge_sync (
    .clock(pclk), .reset_n(pclk_rst_n), .d(acknowledge), .q(acknowledge_synced)
  );

  obeliq_sync #(.WIDTH(3)) event_sync (
    .clock(pclk), .reset_n(pclk_rst_n), .d({no_band_event, loss_event, lock_event}), .q(events_synced)
  );

  // an abandoned request is still pending until the reference domain answers it
  assign pending = request != acknowledge_synced;

  // address map
  assign band_address = paddr[7:6] == 2'b01 && paddr[1:0] == 2'b00;
  assign target_address = paddr[7:5] == 3'b100 && paddr[4:2] < 3'd5 && paddr[1:0] == 2'b00;
  assign kcount_address = paddr[7:5] == 3'b101 && paddr[4:2] < 3'd5 && paddr[1:0] == 2'b00;
  assign pump_address = paddr[7:5] == 3'b110 && paddr[4:2] < 3'd5 && paddr[1:0] == 2'b00;
  assign level_address = paddr[7:5] == 3'b111 && paddr[4:2] < 3'd5 && paddr[1:0] == 2'b00;

  always_comb begin
    local_register = paddr == IRQ_STATUS || paddr == IRQ_ENABLE || paddr == ID;
    remote_write = paddr == CTRL || paddr == DIVIDE || paddr == DTC_PERIOD || target_address || pump_address;
    remote_read = remote_write || paddr == STATUS || paddr == TP_COUNT || paddr == GAIN_TABLE
                  || paddr == COUNT || paddr == USABLE || paddr == PUMP_TABLE || paddr == LEVEL_TABLE
                  || band_address || kcount_address || level_address;
    local_error = pwrite ? !(remote_write || paddr == IRQ_STATUS || paddr == IRQ_ENABLE)
                         : !(remote_read || local_register);
    case (paddr)
      IRQ_STATUS: local_value = {28'b0, irq_status};
      IRQ_ENABLE: local_value = {28'b0, irq_enable};
      ID: local_value = IDENTITY;
      default: local_value = '0;
    endcase
  end

  assign setup = psel && !penable;
  assign events_seen = events_synced ^ events_previous;
  assign irq_set = {events_seen[2], ref_lost && !ref_lost_previous, events_seen[1], events_seen[0]};

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      phase <= IDLE;
      request <= 1'b0;
      access_write <= 1'b0;
      access_address <= '0;
      access_data <= '0;
      prdata <= '0;
      pready <= 1'b0;
      pslverr <= 1'b0;
      events_previous <= '0;
      ref_lost_previous <= 1'b0;
      irq_status <= '0;
      irq_enable <= '0;
      irq <= 1'b0;
    end else begin
      pready <= 1'b0;
      pslverr <= 1'b0;
      events_previous <= events_synced;
      ref_lost_previous <= ref_lost;

      // interrupts, a new event wins over a clear in the same cycle
      if (phase == IDLE && setup && pwrite && !local_error && paddr == IRQ_STATUS)
        irq_status <= (irq_status & ~pwdata[3:0]) | irq_set;
      else
        irq_status <= irq_status | irq_set;
      if (phase == IDLE && setup && pwrite && paddr == IRQ_ENABLE) irq_enable <= pwdata[3:0];
      irq <= |(irq_status & irq_enable);

      case (phase)
        IDLE:
          if (setup) begin
            if (local_error || local_register || ref_lost) begin
              prdata <= local_register && !pwrite ? local_value : '0;
              pslverr <= local_error || (ref_lost && !local_register);
              pready <= 1'b1;
              phase <= ANSWER;
            end else begin
              access_write <= pwrite;
              access_address <= paddr;
              access_data <= pwdata;
              phase <= QUEUE;
            end
          end
        QUEUE:
          if (ref_lost) begin
            pslverr <= 1'b1;
            pready <= 1'b1;
            phase <= ANSWER;
          end else if (!pending) begin
            request <= ~request;
            phase <= WAIT;
          end
        WAIT:
          if (!pending) begin
            prdata <= access_address == STATUS ? read_data | {26'b0, ref_lost, 5'b0} : read_data;
            pslverr <= error;
            pready <= 1'b1;
            phase <= ANSWER;
          end else if (ref_lost) begin
            prdata <= '0;
            pslverr <= 1'b1;
            pready <= 1'b1;
            phase <= ANSWER;
          end
        default:
          phase <= IDLE;
      endcase
    end

endmodule
