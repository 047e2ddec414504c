`timescale 1ps/1fs

module obeliq_tb;

  localparam realtime REF_HALF = 2000;
  localparam realtime PCLK_HALF = 5000;
  localparam int RESET_PCLK_CYCLES = 8;
  localparam realtime ALIGN = 20000;
  localparam int BUS_WAIT_LIMIT = 400;
  localparam int TAIL_CYCLES = 256;
  localparam int CLOCK_CYCLES = 64;

  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] IRQ_STATUS = 8'h0C;
  localparam logic [7:0] IRQ_ENABLE = 8'h10;
  localparam logic [7:0] TP_COUNT = 8'h18;
  localparam logic [7:0] ID = 8'hFC;
  localparam logic [31:0] ID_VALUE = 32'h0B311C02;
  localparam logic [31:0] IRQ_ALL = 32'hF;

  // bring-up results, as bringup/obeliq.h numbers them
  localparam int OK = 0;
  localparam int ERROR_BUS = -2;
  localparam int ERROR_ID = -3;
  localparam int ERROR_BUSY = -5;
  localparam int ERROR_TIMEOUT = -6;
  localparam int ERROR_NO_BAND = -7;
  localparam int ERROR_REFERENCE_LOST = -8;
  localparam int ERROR_OFF = -9;
  localparam int PENDING = 1;

  logic        ref_in = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready;
  wire         pslverr;
  wire         irq;
  wire         clk_i;
  wire         clk_ib;
  wire         clk_q;
  wire         clk_qb;

  obeliq dut (
    .ref_in(ref_in), .clk_i(clk_i), .clk_ib(clk_ib), .clk_q(clk_q), .clk_qb(clk_qb),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq)
  );

  always #(REF_HALF) ref_in = ~ref_in;
  always #(PCLK_HALF) pclk = ~pclk;

  int     out;
  longint cycle = 0;

  // one trace row a reference cycle
  always @(dut.analog.stepped) begin
    $fdisplay(out, "cycle %0d %0d %.9e %0d %.9e %.9e", cycle, dut.analog.running, dut.analog.error_s,
              dut.ctrl.sequencer.state, dut.analog.v_ctrl, dut.analog.v_c1);
    cycle++;
  end

  // output clocks over the last cycles of a run's tail
  longint  i_rises = 0;
  realtime i_rise = 0;
  realtime q_lag = 0;

  always @(posedge clk_i) begin
    i_rises++;
    i_rise = $realtime;
  end

  always @(posedge clk_q) q_lag = $realtime - i_rise;

  // The count starts and stops an eighth of a ring period after a reference edge, because
  // in lock clk_i rises within a picosecond of ref_in and an edge on the boundary counts either way.
  task automatic clock_figures(input int divide);
    longint start;
    real period, offset;
    @(posedge ref_in);
    #(2 * REF_HALF / (8 * divide));
    start = i_rises;
    repeat (CLOCK_CYCLES) @(posedge ref_in);
    #(2 * REF_HALF / (8 * divide));
    period = CLOCK_CYCLES * 2 * REF_HALF / (i_rises - start);
    offset = i_rise - ($realtime - 2 * REF_HALF / (8 * divide));
    if (offset < -period / 2) offset = offset + period;
    $fdisplay(out, "clock %0d %0d %.4f %.4f", divide, i_rises - start, 360.0 * q_lag / period, offset);
  endtask

  task automatic access(input logic [7:0] address, input bit write, input logic [31:0] data,
                        output logic [31:0] value, output bit refused, output longint first);
    int waited;
    @(negedge pclk);
    first = cycle;
    paddr = address;
    pwrite = write;
    pwdata = write ? data : '0;
    psel = 1'b1;
    penable = 1'b0;
    @(negedge pclk);
    penable = 1'b1;
    for (waited = 0; waited < BUS_WAIT_LIMIT && pready !== 1'b1; waited++) @(negedge pclk);
    value = prdata;
    refused = pslverr !== 1'b0 || pready !== 1'b1;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] value, output bit refused);
    longint first;
    access(address, 1'b0, '0, value, refused, first);
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data, output bit refused,
                       output longint first);
    logic [31:0] value;
    access(address, 1'b1, data, value, refused, first);
  endtask

  // wait_for_lock of bringup/obeliq.c
  task automatic wait_lock(input int divide, input int polls, output int result);
    logic [31:0] status;
    bit refused;
    result = ERROR_TIMEOUT;
    for (int poll = 0; poll < polls; poll++) begin
      read(STATUS, status, refused);
      if (refused) result = ERROR_BUS;
      else if (status[5]) result = ERROR_REFERENCE_LOST;
      else if (status[7] && status[20:16] == divide) result = OK;
      else if (status[3:0] == 4'd8 || status[4]) result = ERROR_NO_BAND;
      else if (status[3:0] == 4'd0) result = ERROR_OFF;
      else result = PENDING;
      if (result != PENDING) return;
    end
    result = ERROR_TIMEOUT;
  endtask

  task automatic power_up(input int divide, input int polls, output int result, output longint first);
    logic [31:0] value;
    bit refused;
    longint ignored;
    first = cycle;
    read(ID, value, refused);
    if (refused || value !== ID_VALUE) begin
      result = refused ? ERROR_BUS : ERROR_ID;
      return;
    end
    write(DIVIDE, divide, refused, ignored);
    write(IRQ_STATUS, IRQ_ALL, refused, ignored);
    write(IRQ_ENABLE, IRQ_ALL, refused, ignored);
    read(CTRL, value, refused);
    if (!value[0]) begin
      write(CTRL, 32'h1, refused, first);
      if (refused) begin
        result = ERROR_BUSY;
        return;
      end
    end
    wait_lock(divide, polls, result);
  endtask

  task automatic set_divide(input int divide, input int polls, output int result, output longint first);
    bit refused;
    write(DIVIDE, divide, refused, first);
    if (refused) begin
      result = ERROR_BUSY;
      return;
    end
    wait_lock(divide, polls, result);
  endtask

  task automatic tail(input int cycles);
    repeat (cycles) @(dut.analog.stepped);
  endtask

  initial begin
    string path;
    int divides[0:2];
    int first_divide;
    int second_divide;
    int third_divide;
    int polls;
    int result;
    longint first;
    logic [31:0] timer;
    logic [31:0] status;
    bit refused;

    if (!$value$plusargs("out=%s", path)) path = "svmodel_trace.txt";
    if (!$value$plusargs("n0=%d", first_divide)) first_divide = 16;
    if (!$value$plusargs("n1=%d", second_divide)) second_divide = 0;
    if (!$value$plusargs("n2=%d", third_divide)) third_divide = 0;
    divides = '{first_divide, second_divide, third_divide};
    if (!$value$plusargs("polls=%d", polls)) polls = 800;
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("obeliq_tb: cannot write %s", path);
      $finish;
    end
    $fdisplay(out, "obeliq svmodel trace");
    $fdisplay(out, "t_ref_s %.9e", dut.analog.T_REF_S);

    // reset, released on a common edge of pclk and the reference
    presetn = 1'b0;
    repeat (RESET_PCLK_CYCLES) @(negedge pclk);
    while ($realtime % ALIGN != 0) @(negedge pclk);
    presetn = 1'b1;
    repeat (RESET_PCLK_CYCLES) @(negedge pclk);

    power_up(divides[0], polls, result, first);
    tail(TAIL_CYCLES - CLOCK_CYCLES - 1);
    clock_figures(divides[0]);
    $fdisplay(out, "run cold_start %0d %0d %0d %0d", divides[0], result, first, cycle);
    read(TP_COUNT, timer, refused);
    read(STATUS, status, refused);
    $fdisplay(out, "codes %0d %0d %0d %0d", status[11:8], status[14:12], status[27:24], timer[9:0]);

    for (int k = 1; k < 3; k++)
      if (divides[k] != 0) begin
        set_divide(divides[k], polls, result, first);
        tail(TAIL_CYCLES - CLOCK_CYCLES - 1);
        clock_figures(divides[k]);
        $fdisplay(out, "run relock %0d %0d %0d %0d", divides[k], result, first, cycle);
      end

    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
