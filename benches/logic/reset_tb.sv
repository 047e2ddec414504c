`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_PCLK_CYCLES = 20;
  localparam int RUN_REF_CYCLES = 40;

  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        dclk = 1'b0;
  logic        near = 1'b0;
  logic        upq = 1'b0;
  logic        dnq = 1'b0;
  logic        tp_trip = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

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

  obeliq_ctrl dut (
    .ref_clk(ref_clk), .dclk(dclk), .near(near), .upq(upq), .dnq(dnq), .tp_trip(tp_trip),
    .band(band), .m(m), .g(g), .pl(pl), .ps(ps), .preset(preset), .vco_en(vco_en), .rstn(rstn),
    .fll_en(fll_en), .dz_sel(dz_sel), .boost_en(boost_en), .pull(pull), .kick(kick), .ss_en(ss_en),
    .tp_run(tp_run), .d(d), .modulus(modulus), .blank(blank),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq)
  );

  always #2 ref_clk = ~ref_clk;
  always #5 pclk = ~pclk;

  wire [73:0] observed = {band, m, g, pl, ps, preset, vco_en, rstn, fll_en, dz_sel, boost_en, pull, kick, ss_en,
                          tp_run, d, modulus, blank, prdata, pready, pslverr, irq};

  integer unknowns;

  initial begin
    repeat (RESET_PCLK_CYCLES) @(posedge pclk);
    presetn = 1'b1;
    repeat (RUN_REF_CYCLES) @(posedge ref_clk);
    #1;

    unknowns = 0;
    for (int i = 0; i < $bits(observed); i++)
      if (observed[i] === 1'bx || observed[i] === 1'bz) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
