.subckt counter clk m0 m1 m2 m3 rstn out vdd vss

* shift register, stage 0 loads the feedback
Xstage0 vss vdd clk feed q0 DFFHQNx1_ASAP7_75t_R
Xstage1 vss vdd clk q0 out DFFHQNx1_ASAP7_75t_R
Xstage2 vss vdd clk out q2 DFFHQNx1_ASAP7_75t_R
Xflip2 vss vdd q2 d3 INVx1_ASAP7_75t_R
Xstage3 vss vdd clk d3 q3 DFFHQNx1_ASAP7_75t_R
Xflip3 vss vdd q3 d4 INVx1_ASAP7_75t_R
Xstage4 vss vdd clk d4 q4 DFFHQNx1_ASAP7_75t_R

* taps in use for m
Xnotm0 vss vdd m0 m0b INVx1_ASAP7_75t_R
Xuse3 vss vdd m1 m0b use3 NAND2xp5_ASAP7_75t_R
Xlow vss vdd m0 m1 low NOR2xp33_ASAP7_75t_R
Xuse4 vss vdd m2 low use4 NOR2xp33_ASAP7_75t_R
Xreset vss vdd rstn rst INVx1_ASAP7_75t_R

* feedback
Xtap2 vss vdd q2 m2 tap2 NAND2xp5_ASAP7_75t_R
Xtap3 vss vdd q3 use3 tap3 NAND2xp5_ASAP7_75t_R
Xtap4 vss vdd q4 use4 tap4 NAND2xp5_ASAP7_75t_R
Xfeed vss vdd tap4 tap3 tap2 rst feed AOI31xp33_ASAP7_75t_R

* wire load
Cw_feed feed vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_m0b m0b vss {cwire}
Cw_use3 use3 vss {cwire}
Cw_low low vss {cwire}
Cw_use4 use4 vss {cwire}
Cw_rst rst vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
.ends
