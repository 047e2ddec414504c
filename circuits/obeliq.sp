* obeliq top level
.subckt obeliq ref_in clk_i clk_ib clk_q clk_qb b0 b1 b2 b3 m0 m1 m2 m3 g0 g1 g2 s0 s1 s2 s3
+ fll_en dz_sel boost_en pull kick ss_en preset vco_en rstn upq dnq near pl0 pl1 pl2 pl3 tp_run tp_trip vdd vss

* reference
xrefbuf ref_in ref vdd vss refbuf

* ring
xvco vip vin vqp vqn vctrl b0 b1 b2 b3 vco_en vdd vss vco

* sub-sampling detector
xsampler_i vip vin ref hp hn vdd vss sampler
xsampler_q vqp vqn ref hqp hqn vdd vss sampler
xpulser ref pulse vdd vss bp pulser
xgate vss vdd pulse ss_en pulse_gated AND2x2_ASAP7_75t_R
xgm hp hn pulse_gated g0 g1 g2 vctrl vdd vss bn gm
xwindow hp hn hqp hqn ref m0 m1 m2 m3 near vdd vss window

* filter and bias
xlpf vctrl c1 preset pull vmid vdd vss lpf
xbias vmid bp bn vdd vss bias
xlevels preset pl0 pl1 pl2 pl3 vmid vdd vss levels
xtimer tp_run tp_trip vdd vss bp timer

* frequency loop
xdiv2_i vip vin dip din vdd vss div2
xdiv2_q vqp vqn dqp dqn vdd vss div2
xc2c dip din dclk vdd vss c2c
xcounter dclk m0 m1 m2 m3 rstn div vdd vss counter
xpfd ref div up dn vdd vss pfd
xcp up dn fll_en dz_sel boost_en kick pulse s0 s1 s2 s3 vctrl c1 upq dnq vdd vss bn cp

* outputs
xoutbuf_i vip vin clk_i clk_ib vdd vss outbuf
xoutbuf_q vqp vqn clk_q clk_qb vdd vss outbuf

* wire load
cw_ref ref vss {cwire}
cw_vip vip vss {cwire}
cw_vin vin vss {cwire}
cw_vqp vqp vss {cwire}
cw_vqn vqn vss {cwire}
cw_hp hp vss {cwire}
cw_hn hn vss {cwire}
cw_hqp hqp vss {cwire}
cw_hqn hqn vss {cwire}
cw_pulse pulse vss {cwire}
cw_pulse_gated pulse_gated vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_c1 c1 vss {cwire}
cw_vmid vmid vss {cwire}
cw_bp bp vss {cwire}
cw_bn bn vss {cwire}
cw_dip dip vss {cwire}
cw_din din vss {cwire}
cw_dqp dqp vss {cwire}
cw_dqn dqn vss {cwire}
cw_dclk dclk vss {cwire}
cw_div div vss {cwire}
cw_up up vss {cwire}
cw_dn dn vss {cwire}
.ends obeliq
