.subckt levels preset pl0 pl1 level vdd vss
* the divider draws current only in preset; bias.sp holds level at vmid outside it
Xpresetb vss vdd preset presetb INVx1_ASAP7_75t_R
Xpl0b vss vdd pl0 pl0b INVx1_ASAP7_75t_R
Xpl1b vss vdd pl1 pl1b INVx1_ASAP7_75t_R
Xupb vss vdd preset pl0 pl1b upb NAND3xp33_ASAP7_75t_R
Xdown vss vdd preset pl1 pl0b down AND3x1_ASAP7_75t_R

* vmid divider
Nhead top presetb vdd vdd pmos_slvt nfin=48 $ near 150 ohm, taken off rtop
Rtop top level {406*rfactor} $ 300 ohm thevenin with the switches and rbottom
Rbottom level bottom {538*rfactor} $ vmid at 0.54 vdd, as the hold divider in bias.sp
Nfoot bottom preset vss vss nmos_slvt nfin=48 $ near 110 ohm, taken off rbottom

* step shunts: pl = 1 raises the level, pl = 2 lowers it, both by 0.1 v at 0.7 v
Nuphead uptop upb vdd vdd pmos_slvt nfin=48 $ as nhead
Rup uptop level {527*rfactor} $ with rtop in parallel, vmid + 0.1 v at 0.7 v
Rdown level downfoot {727*rfactor} $ with rbottom in parallel, vmid - 0.1 v at 0.7 v
Ndownfoot downfoot down vss vss nmos_slvt nfin=48 $ as nfoot

* wire load
Cw_presetb presetb vss {cwire}
Cw_pl0b pl0b vss {cwire}
Cw_pl1b pl1b vss {cwire}
Cw_upb upb vss {cwire}
Cw_down down vss {cwire}
Cw_top top vss {cwire}
Cw_bottom bottom vss {cwire}
Cw_uptop uptop vss {cwire}
Cw_downfoot downfoot vss {cwire}
.ends
