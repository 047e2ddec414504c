.subckt pfd ref div up dn vdd vss
Xref vss vdd ref vdd rstn vdd qnup DFFASRHQNx1_ASAP7_75t_R $ kit flip-flop with async reset, d tied high
Xdiv vss vdd div vdd rstn vdd qndn DFFASRHQNx1_ASAP7_75t_R $ kit flip-flop with async reset, d tied high
Xup vss vdd qnup up INVx2_ASAP7_75t_R $ x2 for the cp input gates
Xdn vss vdd qndn dn INVx2_ASAP7_75t_R $ x2 for the cp input gates

* reset with delay
* the flip-flop that resets first releases the nor, so the inverter after it
* stretches the reset long enough for the slower one to clear as well
Xboth vss vdd qnup qndn rst NOR2xp33_ASAP7_75t_R $ smallest nor, part of the reset delay
Xd1 vss vdd rst rstn INVx1_ASAP7_75t_R $ drives both reset pins

Cw_qnup qnup vss {cwire}
Cw_qndn qndn vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstn rstn vss {cwire}
.ends
