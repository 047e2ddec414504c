`timescale 1ps/1fs

module tb;

  localparam realtime REF_HALF = 2000;
  localparam realtime PCLK_HALF = 5000;
  localparam realtime PULSE_DELAY = 300;
  localparam realtime PULSE_WIDTH = 100;

  // driven from python
  logic        ref_run = 1'b1;
  logic [31:0] dclk_half_fs = '0;
  logic [3:0]  analog = '0;
  // high until python pulls it low, so that the falling edge resets the
  // ring counters, whose clock is still at rest
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic        tick = 1'b0;
  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        dclk = 1'b0;
  logic        upq = 1'b0;
  logic        dnq = 1'b0;

  wire         near = analog[0];
  wire         tp_trip = analog[1];
  wire         up_request = analog[2];
  wire         down_request = analog[3];

  wire [3:0]   band;
  wire [3:0]   m;
  wire [2:0]   g;
  wire [3:0]   pl;
  wire [3:0]   ps;
  wire         preset;
  wire         vco_en;
  wire         rstn;
  wire         fll_en;
  wire         dz_sel;
  wire         boost_en;
  wire         pull;
  wire         kick;
  wire         ss_en;
  wire         tp_run;
  wire [7:0]   d;
  wire         modulus;
  wire         blank;
  wire [31:0]  prdata;
  wire         pready;
  wire         pslverr;
  wire         irq;

  obeliq_ctrl ctrl (
    .ref_clk(ref_clk), .dclk(dclk), .near(near), .upq(upq), .dnq(dnq), .tp_trip(tp_trip),
    .band(band), .m(m), .g(g), .pl(pl), .ps(ps), .preset(preset), .vco_en(vco_en), .rstn(rstn),
    .fll_en(fll_en), .dz_sel(dz_sel), .boost_en(boost_en), .pull(pull), .kick(kick), .ss_en(ss_en),
    .tp_run(tp_run), .d(d), .modulus(modulus), .blank(blank),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq)
  );

  // python reads the outputs as one two-state word and a flag that is low while
  // any output bit is x or z; the word leaves out the fraction path's outputs
  wire [73:0]  outputs = {blank, modulus, d, prdata, irq, pslverr, pready, tp_run, ss_en, kick, pull, boost_en, dz_sel, fll_en, rstn,
                          vco_en, preset, ps, pl, g, m, band};
  wire         outputs_known = ^outputs !== 1'bx;
  longint      outputs_word;

  always @* outputs_word = outputs[63:0];

  // the tick keeps the reference's time base while ref_clk is stopped, and ref_clk
  // only stops and restarts low so that no short pulse reaches the logic
  always #(REF_HALF) tick = ~tick;
  always @(posedge tick) if (ref_run) ref_clk = 1'b1;
  always @(negedge tick) ref_clk = 1'b0;

  always #(PCLK_HALF) pclk = ~pclk;

  // ring clock divided by 2, continuous in phase across changes of period
  initial forever begin
    if (dclk_half_fs == 0) begin
      dclk = 1'b0;
      wait (dclk_half_fs != 0);
    end else begin
      #(dclk_half_fs * 1.0e-3);
      dclk = ~dclk;
    end
  end

  // python writes the requests at the falling tick, so the pulse lands inside
  // the cycle it belongs to and the logic first sees it at the next reference edge
  always @(negedge tick) begin
    #(PULSE_DELAY);
    if (up_request) begin
      upq = 1'b1;
      #(PULSE_WIDTH) upq = 1'b0;
    end
  end

  always @(negedge tick) begin
    #(PULSE_DELAY);
    if (down_request) begin
      dnq = 1'b1;
      #(PULSE_WIDTH) dnq = 1'b0;
    end
  end

endmodule
