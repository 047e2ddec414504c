.subckt levels preset l0 l1 l2 l3 level vdd vss
* code k on l3..l0 puts level at vdd*(7 + k)/28, tap 7 + k of a 28-unit string. the string
* draws current only in preset, and bias.sp holds level at vmid outside it

* select decoding
Xpresetb vss vdd preset presetb INVx4_ASAP7_75t_R $ x4 for the 3600 fins of the head gate
Xpresetd vss vdd presetb presetd INVx4_ASAP7_75t_R $ x4 for the 3000 fins of the foot gate
Xl0b vss vdd l0 l0b INVx1_ASAP7_75t_R $ two gate inputs
Xl1b vss vdd l1 l1b INVx1_ASAP7_75t_R $ two gate inputs
Xl2b vss vdd l2 l2b INVx1_ASAP7_75t_R $ two gate inputs
Xl3b vss vdd l3 l3b INVx1_ASAP7_75t_R $ two gate inputs
Xlow0 vss vdd l0 l1 low0 NOR2xp33_ASAP7_75t_R $ four gate inputs
Xlow1 vss vdd l0b l1 low1 NOR2xp33_ASAP7_75t_R $ four gate inputs
Xlow2 vss vdd l0 l1b low2 NOR2xp33_ASAP7_75t_R $ four gate inputs
Xlow3 vss vdd l0b l1b low3 NOR2xp33_ASAP7_75t_R $ four gate inputs
Xhigh0 vss vdd preset l2b l3b high0 AND3x1_ASAP7_75t_R $ four gate inputs, low outside preset
Xhigh1 vss vdd preset l2 l3b high1 AND3x1_ASAP7_75t_R $ four gate inputs, low outside preset
Xhigh2 vss vdd preset l2b l3 high2 AND3x1_ASAP7_75t_R $ four gate inputs, low outside preset
Xhigh3 vss vdd preset l2 l3 high3 AND3x1_ASAP7_75t_R $ four gate inputs, low outside preset
Xselb0 vss vdd low0 high0 selb0 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel0 vss vdd selb0 sel0 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb1 vss vdd low1 high0 selb1 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel1 vss vdd selb1 sel1 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb2 vss vdd low2 high0 selb2 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel2 vss vdd selb2 sel2 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb3 vss vdd low3 high0 selb3 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel3 vss vdd selb3 sel3 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb4 vss vdd low0 high1 selb4 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel4 vss vdd selb4 sel4 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb5 vss vdd low1 high1 selb5 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel5 vss vdd selb5 sel5 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb6 vss vdd low2 high1 selb6 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel6 vss vdd selb6 sel6 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb7 vss vdd low3 high1 selb7 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel7 vss vdd selb7 sel7 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb8 vss vdd low0 high2 selb8 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel8 vss vdd selb8 sel8 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb9 vss vdd low1 high2 selb9 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel9 vss vdd selb9 sel9 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb10 vss vdd low2 high2 selb10 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel10 vss vdd selb10 sel10 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb11 vss vdd low3 high2 selb11 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel11 vss vdd selb11 sel11 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb12 vss vdd low0 high3 selb12 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel12 vss vdd selb12 sel12 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb13 vss vdd low1 high3 selb13 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel13 vss vdd selb13 sel13 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb14 vss vdd low2 high3 selb14 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel14 vss vdd selb14 sel14 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps
Xselb15 vss vdd low3 high3 selb15 NAND2xp5_ASAP7_75t_R $ tap pmos gate and its inverter
Xsel15 vss vdd selb15 sel15 INVx2_ASAP7_75t_R $ tap nmos gate, under 100 ps

* string
* the end resistors are short by the head's and the foot's resistance at tt, so that the
* taps hold the ratio, and both switches are wide enough that their spread over the corners
* moves no level by more than about 1.5 mv
Nhead top presetb vdd vdd pmos_sram nfin=3600 $ 4 ohm at tt; sram leaks least when off
Rtop top t22 {124.95*rfactor} $ 6 units less the head
Rs22 t22 t21 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs21 t21 t20 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs20 t20 t19 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs19 t19 t18 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs18 t18 t17 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs17 t17 t16 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs16 t16 t15 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs15 t15 t14 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs14 t14 t13 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs13 t13 t12 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs12 t12 t11 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs11 t11 t10 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs10 t10 t9 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs9 t9 t8 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rs8 t8 t7 {21.5*rfactor} $ unit, 25 mv; 602 ohm of string keeps the source near 120 ohm
Rbottom t7 bottom {146.7*rfactor} $ 7 units less the foot
Nfoot bottom presetd vss vss nmos_rvt nfin=3000 $ 4 ohm at tt; rvt leaks as much as the head when hot, which keeps level at vmid when idle

* taps
* each tap is near 90 ohm at ss, nmos-heavy where the level is low and pmos-heavy where it is high
Ntapn0 t7 sel0 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp0 t7 selb0 level vdd pmos_slvt nfin=32 $ helps little this low
Ntapn1 t8 sel1 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp1 t8 selb1 level vdd pmos_slvt nfin=32 $ helps little this low
Ntapn2 t9 sel2 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp2 t9 selb2 level vdd pmos_slvt nfin=32 $ helps little this low
Ntapn3 t10 sel3 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp3 t10 selb3 level vdd pmos_slvt nfin=32 $ helps little this low
Ntapn4 t11 sel4 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp4 t11 selb4 level vdd pmos_slvt nfin=64 $ shares the middle levels
Ntapn5 t12 sel5 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp5 t12 selb5 level vdd pmos_slvt nfin=64 $ shares the middle levels
Ntapn6 t13 sel6 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp6 t13 selb6 level vdd pmos_slvt nfin=64 $ shares the middle levels
Ntapn7 t14 sel7 level vss nmos_slvt nfin=96 $ carries the low levels
Ntapp7 t14 selb7 level vdd pmos_slvt nfin=64 $ shares the middle levels
Ntapn8 t15 sel8 level vss nmos_slvt nfin=64 $ shares the middle levels
Ntapp8 t15 selb8 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn9 t16 sel9 level vss nmos_slvt nfin=64 $ shares the middle levels
Ntapp9 t16 selb9 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn10 t17 sel10 level vss nmos_slvt nfin=64 $ shares the middle levels
Ntapp10 t17 selb10 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn11 t18 sel11 level vss nmos_slvt nfin=64 $ shares the middle levels
Ntapp11 t18 selb11 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn12 t19 sel12 level vss nmos_slvt nfin=32 $ helps little this high
Ntapp12 t19 selb12 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn13 t20 sel13 level vss nmos_slvt nfin=32 $ helps little this high
Ntapp13 t20 selb13 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn14 t21 sel14 level vss nmos_slvt nfin=32 $ helps little this high
Ntapp14 t21 selb14 level vdd pmos_slvt nfin=128 $ carries the high levels
Ntapn15 t22 sel15 level vss nmos_slvt nfin=32 $ helps little this high
Ntapp15 t22 selb15 level vdd pmos_slvt nfin=128 $ carries the high levels

* wire load
Cw_presetb presetb vss {cwire}
Cw_presetd presetd vss {cwire}
Cw_l0b l0b vss {cwire}
Cw_l1b l1b vss {cwire}
Cw_l2b l2b vss {cwire}
Cw_l3b l3b vss {cwire}
Cw_low0 low0 vss {cwire}
Cw_low1 low1 vss {cwire}
Cw_low2 low2 vss {cwire}
Cw_low3 low3 vss {cwire}
Cw_high0 high0 vss {cwire}
Cw_high1 high1 vss {cwire}
Cw_high2 high2 vss {cwire}
Cw_high3 high3 vss {cwire}
Cw_selb0 selb0 vss {cwire}
Cw_selb1 selb1 vss {cwire}
Cw_selb2 selb2 vss {cwire}
Cw_selb3 selb3 vss {cwire}
Cw_selb4 selb4 vss {cwire}
Cw_selb5 selb5 vss {cwire}
Cw_selb6 selb6 vss {cwire}
Cw_selb7 selb7 vss {cwire}
Cw_selb8 selb8 vss {cwire}
Cw_selb9 selb9 vss {cwire}
Cw_selb10 selb10 vss {cwire}
Cw_selb11 selb11 vss {cwire}
Cw_selb12 selb12 vss {cwire}
Cw_selb13 selb13 vss {cwire}
Cw_selb14 selb14 vss {cwire}
Cw_selb15 selb15 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Cw_sel5 sel5 vss {cwire}
Cw_sel6 sel6 vss {cwire}
Cw_sel7 sel7 vss {cwire}
Cw_sel8 sel8 vss {cwire}
Cw_sel9 sel9 vss {cwire}
Cw_sel10 sel10 vss {cwire}
Cw_sel11 sel11 vss {cwire}
Cw_sel12 sel12 vss {cwire}
Cw_sel13 sel13 vss {cwire}
Cw_sel14 sel14 vss {cwire}
Cw_sel15 sel15 vss {cwire}
Cw_top top vss {cwire}
Cw_bottom bottom vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
.ends
