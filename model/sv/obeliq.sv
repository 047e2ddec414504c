`timescale 1ps/1fs

module obeliq (
  input  logic        ref_in,
  output logic        clk_i,
  output logic        clk_ib,
  output logic        clk_q,
  output logic        clk_qb,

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

  logic [3:0] band;
  logic [3:0] m;
  logic [2:0] g;
  logic [3:0] pl;
  logic [3:0] ps;
  logic       preset;
  logic       vco_en;
  logic       rstn;
  logic       fll_en;
  logic       dz_sel;
  logic       boost_en;
  logic       pull;
  logic       kick;
  logic       ss_en;
  logic       tp_run;
  logic       dclk;
  logic       near;
  logic       upq;
  logic       dnq;
  logic       tp_trip;

  obeliq_ctrl ctrl (
    .ref_clk(ref_in), .dclk(dclk), .near(near), .upq(upq), .dnq(dnq), .tp_trip(tp_trip),
    .band(band), .m(m), .g(g), .pl(pl), .ps(ps), .preset(preset), .vco_en(vco_en), .rstn(rstn),
    .fll_en(fll_en), .dz_sel(dz_sel), .boost_en(boost_en), .pull(pull), .kick(kick), .ss_en(ss_en),
    .tp_run(tp_run), .d(), .modulus(), .blank(),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq)
  );

  obeliq_analog analog (
    .ref_in(ref_in), .b(band), .m(m), .g(g), .s(ps), .pl(pl), .fll_en(fll_en), .dz_sel(dz_sel),
    .boost_en(boost_en), .pull(pull), .kick(kick), .ss_en(ss_en), .preset(preset), .vco_en(vco_en),
    .rstn(rstn), .tp_run(tp_run),
    .clk_i(clk_i), .clk_ib(clk_ib), .clk_q(clk_q), .clk_qb(clk_qb), .upq(upq), .dnq(dnq), .near(near),
    .tp_trip(tp_trip), .dclk(dclk)
  );

endmodule
