.subckt window hp hn hqp hqn ref m0 m1 m2 m3 near vdd vss
* the comparators evaluate while ref is low, after the gm pulse, so their kickback on the hold nodes never reaches vctrl
Xclock vss vdd ref clk INVx2_ASAP7_75t_R

* threshold ladder, 13 mv a step at 0.7 v, so the window is m steps wide and follows vdd
* rp and rn move apart about a fixed centre near the ring's common mode, because a reference pair
* off the held pair's common mode has its own gain and bends the window away from m
Rtop vdd t10 {11.5k*rfactor} $ 10 ua through 70 kohm
Rt9 t10 t9 {650*rfactor} $ half a step
Rt8 t9 t8 {650*rfactor} $ half a step
Rt7 t8 t7 {650*rfactor} $ half a step
Rt6 t7 t6 {650*rfactor} $ half a step
Rcentre t6 b6 {7.8k*rfactor} $ six steps, the smallest modulus
Rb7 b6 b7 {650*rfactor} $ half a step
Rb8 b7 b8 {650*rfactor} $ half a step
Rb9 b8 b9 {650*rfactor} $ half a step
Rb10 b9 b10 {650*rfactor} $ half a step
Rbottom b10 vss {45.5k*rfactor} $ centre at 0.52 v
Crn rn vss {20f*cfactor} $ holds rn against kickback
Crp rp vss {20f*cfactor} $ holds rp against kickback

* modulus decode, active low
Xm0b vss vdd m0 m0b INVx1_ASAP7_75t_R
Xm1b vss vdd m1 m1b INVx1_ASAP7_75t_R
Xm3b vss vdd m3 m3b INVx1_ASAP7_75t_R
Xs6 vss vdd m3b m0b s6b NAND2xp5_ASAP7_75t_R
Xs7 vss vdd m3b m0 s7b NAND2xp5_ASAP7_75t_R
Xs8 vss vdd m3 m1b m0b s8b NAND3xp33_ASAP7_75t_R
Xs9 vss vdd m3 m0 s9b NAND2xp5_ASAP7_75t_R
Xs10 vss vdd m3 m1 s10b NAND2xp5_ASAP7_75t_R

* tap select, pmos because every tap sits above 0.45 v
Nselp6 t6 s6b rp vdd pmos_lvt nfin=1 $ carries no dc current
Nselp7 t7 s7b rp vdd pmos_lvt nfin=1 $ carries no dc current
Nselp8 t8 s8b rp vdd pmos_lvt nfin=1 $ carries no dc current
Nselp9 t9 s9b rp vdd pmos_lvt nfin=1 $ carries no dc current
Nselp10 t10 s10b rp vdd pmos_lvt nfin=1 $ carries no dc current
Nseln6 b6 s6b rn vdd pmos_lvt nfin=1 $ carries no dc current
Nseln7 b7 s7b rn vdd pmos_lvt nfin=1 $ carries no dc current
Nseln8 b8 s8b rn vdd pmos_lvt nfin=1 $ carries no dc current
Nseln9 b9 s9b rn vdd pmos_lvt nfin=1 $ carries no dc current
Nseln10 b10 s10b rn vdd pmos_lvt nfin=1 $ carries no dc current

* upper edge: qu high while hp - hn < rp - rn
Ntailu tailu clk vss vss nmos_slvt nfin=4 $ fast decision within the half cycle
Nhnu dau hn tailu vss nmos_slvt nfin=2 $ two fins load each hold node lightly
Nrpu dau rp tailu vss nmos_slvt nfin=2 $ matches the hold input, so the pairs subtract
Nhpu dbu hp tailu vss nmos_slvt nfin=2 $ matches its partner
Nrnu dbu rn tailu vss nmos_slvt nfin=2 $ matches its partner
Nlatnau oau obu dau vss nmos_slvt nfin=2 $ regenerative pair
Nlatnbu obu oau dbu vss nmos_slvt nfin=2 $ regenerative pair
Nlatpau oau obu vdd vdd pmos_slvt nfin=2 $ regenerative pair
Nlatpbu obu oau vdd vdd pmos_slvt nfin=2 $ regenerative pair
Nresetau oau clk vdd vdd pmos_slvt nfin=1 $ precharge
Nresetbu obu clk vdd vdd pmos_slvt nfin=1 $ precharge
Nresetdau dau clk vdd vdd pmos_slvt nfin=1 $ precharge, clears the memory of the last decision
Nresetdbu dbu clk vdd vdd pmos_slvt nfin=1 $ precharge, clears the memory of the last decision
Xsetu vss vdd oau qbu qu NAND2xp5_ASAP7_75t_R
Xresetu vss vdd obu qu qbu NAND2xp5_ASAP7_75t_R

* lower edge: ql high while hp - hn > rn - rp
Ntaill taill clk vss vss nmos_slvt nfin=4 $ same as the upper edge
Nhpl dal hp taill vss nmos_slvt nfin=2 $ same as the upper edge
Nrpl dal rp taill vss nmos_slvt nfin=2 $ same as the upper edge
Nhnl dbl hn taill vss nmos_slvt nfin=2 $ same as the upper edge
Nrnl dbl rn taill vss nmos_slvt nfin=2 $ same as the upper edge
Nlatnal oal obl dal vss nmos_slvt nfin=2 $ same as the upper edge
Nlatnbl obl oal dbl vss nmos_slvt nfin=2 $ same as the upper edge
Nlatpal oal obl vdd vdd pmos_slvt nfin=2 $ same as the upper edge
Nlatpbl obl oal vdd vdd pmos_slvt nfin=2 $ same as the upper edge
Nresetal oal clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetbl obl clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetdal dal clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetdbl dbl clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Xsetl vss vdd oal qbl ql NAND2xp5_ASAP7_75t_R
Xresetl vss vdd obl ql qbl NAND2xp5_ASAP7_75t_R

* quadrature sign: qq high while hqn > hqp
* the ring leads i by q, so at the stable (falling) crossing of hp - hn the q difference is negative
* and at the unstable crossing half a ring period away it is positive
* rn sits on both sides, so the q hold nodes see the same load as the i hold nodes
Ntailq tailq clk vss vss nmos_slvt nfin=4 $ same as the upper edge
Nhqnq daq hqn tailq vss nmos_slvt nfin=2 $ same as the upper edge
Nrnaq daq rn tailq vss nmos_slvt nfin=2 $ same as the upper edge
Nhqpq dbq hqp tailq vss nmos_slvt nfin=2 $ same as the upper edge
Nrnbq dbq rn tailq vss nmos_slvt nfin=2 $ same as the upper edge
Nlatnaq oaq obq daq vss nmos_slvt nfin=2 $ same as the upper edge
Nlatnbq obq oaq dbq vss nmos_slvt nfin=2 $ same as the upper edge
Nlatpaq oaq obq vdd vdd pmos_slvt nfin=2 $ same as the upper edge
Nlatpbq obq oaq vdd vdd pmos_slvt nfin=2 $ same as the upper edge
Nresetaq oaq clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetbq obq clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetdaq daq clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Nresetdbq dbq clk vdd vdd pmos_slvt nfin=1 $ same as the upper edge
Xsetq vss vdd oaq qbq qq NAND2xp5_ASAP7_75t_R
Xresetq vss vdd obq qq qbq NAND2xp5_ASAP7_75t_R

Xnear vss vdd qu ql qq near AND3x1_ASAP7_75t_R

* wire load
Cw_clk clk vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_b10 b10 vss {cwire}
Cw_rn rn vss {cwire}
Cw_rp rp vss {cwire}
Cw_m0b m0b vss {cwire}
Cw_m1b m1b vss {cwire}
Cw_m3b m3b vss {cwire}
Cw_s6b s6b vss {cwire}
Cw_s7b s7b vss {cwire}
Cw_s8b s8b vss {cwire}
Cw_s9b s9b vss {cwire}
Cw_s10b s10b vss {cwire}
Cw_tailu tailu vss {cwire}
Cw_dau dau vss {cwire}
Cw_dbu dbu vss {cwire}
Cw_oau oau vss {cwire}
Cw_obu obu vss {cwire}
Cw_qu qu vss {cwire}
Cw_qbu qbu vss {cwire}
Cw_taill taill vss {cwire}
Cw_dal dal vss {cwire}
Cw_dbl dbl vss {cwire}
Cw_oal oal vss {cwire}
Cw_obl obl vss {cwire}
Cw_ql ql vss {cwire}
Cw_qbl qbl vss {cwire}
Cw_tailq tailq vss {cwire}
Cw_daq daq vss {cwire}
Cw_dbq dbq vss {cwire}
Cw_oaq oaq vss {cwire}
Cw_obq obq vss {cwire}
Cw_qq qq vss {cwire}
Cw_qbq qbq vss {cwire}
.ends
