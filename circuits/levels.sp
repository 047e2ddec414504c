.subckt levels preset l0 l1 l2 l3 level vdd vss
* code k on l3..l0 puts level at vdd*(7 + k)/28, tap 7 + k of a 28-unit string. the string
* draws current only in preset, and bias.sp holds level at vmid outside it

* select decoding
* the active-low rows carry preset, l3 and l2 down a tree of pass gates, so every row is high
* and every tap off outside preset. the columns decode l1 and l0 and pick one tap of the row
Npresetbn presetb preset vss vss nmos_rvt nfin=12 $ the kit's INVx4 drive for the 3600 fins of the head gate
Npresetbp presetb preset vdd vdd pmos_rvt nfin=12 $ the kit's INVx4 drive for the 3600 fins of the head gate
Npresetdn presetd presetb vss vss nmos_rvt nfin=12 $ the kit's INVx4 drive for the 3000 fins of the foot gate
Npresetdp presetd presetb vdd vdd pmos_rvt nfin=12 $ the kit's INVx4 drive for the 3000 fins of the foot gate
Npresetnn presetn preset vss vss nmos_lvt nfin=2 $ roots the row tree, so the taps need not wait on the head gate
Npresetnp presetn preset vdd vdd pmos_lvt nfin=2 $ roots the row tree, so the taps need not wait on the head gate
Nl0bn l0b l0 vss vss nmos_lvt nfin=1 $ bit inverter, a few gates
Nl0bp l0b l0 vdd vdd pmos_lvt nfin=1 $ bit inverter, a few gates
Nl1bn l1b l1 vss vss nmos_lvt nfin=1 $ bit inverter, a few gates
Nl1bp l1b l1 vdd vdd pmos_lvt nfin=1 $ bit inverter, a few gates
Nl2bn l2b l2 vss vss nmos_lvt nfin=1 $ bit inverter, a few gates
Nl2bp l2b l2 vdd vdd pmos_lvt nfin=1 $ bit inverter, a few gates
Nl3bn l3b l3 vss vss nmos_lvt nfin=1 $ bit inverter, a few gates
Nl3bp l3b l3 vdd vdd pmos_lvt nfin=1 $ bit inverter, a few gates

* rows, active low
Nhalfb0n presetn l3b halfb0 vss nmos_lvt nfin=1 $ passes presetn while l3 is low
Nhalfb0p presetn l3 halfb0 vdd pmos_lvt nfin=1 $ passes the high level
Nhalfb0z halfb0 l3b vdd vdd pmos_lvt nfin=1 $ holds halfb0 high otherwise
Nhalfb1n presetn l3 halfb1 vss nmos_lvt nfin=1 $ passes presetn while l3 is high
Nhalfb1p presetn l3b halfb1 vdd pmos_lvt nfin=1 $ passes the high level
Nhalfb1z halfb1 l3 vdd vdd pmos_lvt nfin=1 $ holds halfb1 high otherwise
Nrowb0n halfb0 l2b rowb0 vss nmos_lvt nfin=1 $ passes halfb0 while l2 is low
Nrowb0p halfb0 l2 rowb0 vdd pmos_lvt nfin=1 $ passes the high level
Nrowb0z rowb0 l2b vdd vdd pmos_lvt nfin=1 $ holds rowb0 high otherwise
Nrowb1n halfb0 l2 rowb1 vss nmos_lvt nfin=1 $ passes halfb0 while l2 is high
Nrowb1p halfb0 l2b rowb1 vdd pmos_lvt nfin=1 $ passes the high level
Nrowb1z rowb1 l2 vdd vdd pmos_lvt nfin=1 $ holds rowb1 high otherwise
Nrowb2n halfb1 l2b rowb2 vss nmos_lvt nfin=1 $ passes halfb1 while l2 is low
Nrowb2p halfb1 l2 rowb2 vdd pmos_lvt nfin=1 $ passes the high level
Nrowb2z rowb2 l2b vdd vdd pmos_lvt nfin=1 $ holds rowb2 high otherwise
Nrowb3n halfb1 l2 rowb3 vss nmos_lvt nfin=1 $ passes halfb1 while l2 is high
Nrowb3p halfb1 l2b rowb3 vdd pmos_lvt nfin=1 $ passes the high level
Nrowb3z rowb3 l2 vdd vdd pmos_lvt nfin=1 $ holds rowb3 high otherwise

* columns
Ncol0n l1b l0b col0 vss nmos_lvt nfin=1 $ passes l1b while l0 is low
Ncol0p l1b l0 col0 vdd pmos_lvt nfin=1 $ passes the high level
Ncol0z col0 l0 vss vss nmos_lvt nfin=1 $ holds col0 low otherwise
Ncol1n l1b l0 col1 vss nmos_lvt nfin=1 $ passes l1b while l0 is high
Ncol1p l1b l0b col1 vdd pmos_lvt nfin=1 $ passes the high level
Ncol1z col1 l0b vss vss nmos_lvt nfin=1 $ holds col1 low otherwise
Ncol2n l0b l1 col2 vss nmos_lvt nfin=1 $ passes l0b while l1 is high
Ncol2p l0b l1b col2 vdd pmos_lvt nfin=1 $ passes the high level
Ncol2z col2 l1b vss vss nmos_lvt nfin=1 $ holds col2 low otherwise
Ncol3na col3 l0b vss vss nmos_lvt nfin=1 $ nor of l0b and l1b, so no port is passed
Ncol3nb col3 l1b vss vss nmos_lvt nfin=1 $ nor of l0b and l1b
Ncol3pa col3s l0b vdd vdd pmos_lvt nfin=1 $ nor pull-up stack
Ncol3pb col3 l1b col3s vdd pmos_lvt nfin=1 $ nor pull-up stack
Ncolb0n colb0 col0 vss vss nmos_lvt nfin=1 $ gates four tap selects
Ncolb0p colb0 col0 vdd vdd pmos_lvt nfin=1 $ gates four tap selects
Ncolb1n colb1 col1 vss vss nmos_lvt nfin=1 $ gates four tap selects
Ncolb1p colb1 col1 vdd vdd pmos_lvt nfin=1 $ gates four tap selects
Ncolb2n colb2 col2 vss vss nmos_lvt nfin=1 $ gates four tap selects
Ncolb2p colb2 col2 vdd vdd pmos_lvt nfin=1 $ gates four tap selects
Ncolb3n colb3 col3 vss vss nmos_lvt nfin=1 $ gates four tap selects
Ncolb3p colb3 col3 vdd vdd pmos_lvt nfin=1 $ gates four tap selects

* tap selects
Nselb0n rowb0 col0 selb0 vss nmos_lvt nfin=1 $ passes rowb0 in column 0
Nselb0p rowb0 colb0 selb0 vdd pmos_lvt nfin=1 $ passes the high level
Nselb0z selb0 col0 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel0n sel0 selb0 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel0p sel0 selb0 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb1n rowb0 col1 selb1 vss nmos_lvt nfin=1 $ passes rowb0 in column 1
Nselb1p rowb0 colb1 selb1 vdd pmos_lvt nfin=1 $ passes the high level
Nselb1z selb1 col1 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel1n sel1 selb1 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel1p sel1 selb1 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb2n rowb0 col2 selb2 vss nmos_lvt nfin=1 $ passes rowb0 in column 2
Nselb2p rowb0 colb2 selb2 vdd pmos_lvt nfin=1 $ passes the high level
Nselb2z selb2 col2 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel2n sel2 selb2 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel2p sel2 selb2 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb3n rowb0 col3 selb3 vss nmos_lvt nfin=1 $ passes rowb0 in column 3
Nselb3p rowb0 colb3 selb3 vdd pmos_lvt nfin=1 $ passes the high level
Nselb3z selb3 col3 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel3n sel3 selb3 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel3p sel3 selb3 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb4n rowb1 col0 selb4 vss nmos_lvt nfin=1 $ passes rowb1 in column 0
Nselb4p rowb1 colb0 selb4 vdd pmos_lvt nfin=1 $ passes the high level
Nselb4z selb4 col0 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel4n sel4 selb4 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel4p sel4 selb4 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb5n rowb1 col1 selb5 vss nmos_lvt nfin=1 $ passes rowb1 in column 1
Nselb5p rowb1 colb1 selb5 vdd pmos_lvt nfin=1 $ passes the high level
Nselb5z selb5 col1 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel5n sel5 selb5 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel5p sel5 selb5 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb6n rowb1 col2 selb6 vss nmos_lvt nfin=1 $ passes rowb1 in column 2
Nselb6p rowb1 colb2 selb6 vdd pmos_lvt nfin=1 $ passes the high level
Nselb6z selb6 col2 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel6n sel6 selb6 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel6p sel6 selb6 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb7n rowb1 col3 selb7 vss nmos_lvt nfin=1 $ passes rowb1 in column 3
Nselb7p rowb1 colb3 selb7 vdd pmos_lvt nfin=1 $ passes the high level
Nselb7z selb7 col3 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel7n sel7 selb7 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel7p sel7 selb7 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb8n rowb2 col0 selb8 vss nmos_lvt nfin=1 $ passes rowb2 in column 0
Nselb8p rowb2 colb0 selb8 vdd pmos_lvt nfin=1 $ passes the high level
Nselb8z selb8 col0 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel8n sel8 selb8 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel8p sel8 selb8 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb9n rowb2 col1 selb9 vss nmos_lvt nfin=1 $ passes rowb2 in column 1
Nselb9p rowb2 colb1 selb9 vdd pmos_lvt nfin=1 $ passes the high level
Nselb9z selb9 col1 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel9n sel9 selb9 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel9p sel9 selb9 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb10n rowb2 col2 selb10 vss nmos_lvt nfin=1 $ passes rowb2 in column 2
Nselb10p rowb2 colb2 selb10 vdd pmos_lvt nfin=1 $ passes the high level
Nselb10z selb10 col2 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel10n sel10 selb10 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel10p sel10 selb10 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb11n rowb2 col3 selb11 vss nmos_lvt nfin=1 $ passes rowb2 in column 3
Nselb11p rowb2 colb3 selb11 vdd pmos_lvt nfin=1 $ passes the high level
Nselb11z selb11 col3 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel11n sel11 selb11 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel11p sel11 selb11 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb12n rowb3 col0 selb12 vss nmos_lvt nfin=1 $ passes rowb3 in column 0
Nselb12p rowb3 colb0 selb12 vdd pmos_lvt nfin=1 $ passes the high level
Nselb12z selb12 col0 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel12n sel12 selb12 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel12p sel12 selb12 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb13n rowb3 col1 selb13 vss nmos_lvt nfin=1 $ passes rowb3 in column 1
Nselb13p rowb3 colb1 selb13 vdd pmos_lvt nfin=1 $ passes the high level
Nselb13z selb13 col1 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel13n sel13 selb13 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel13p sel13 selb13 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb14n rowb3 col2 selb14 vss nmos_lvt nfin=1 $ passes rowb3 in column 2
Nselb14p rowb3 colb2 selb14 vdd pmos_lvt nfin=1 $ passes the high level
Nselb14z selb14 col2 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel14n sel14 selb14 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel14p sel14 selb14 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nselb15n rowb3 col3 selb15 vss nmos_lvt nfin=1 $ passes rowb3 in column 3
Nselb15p rowb3 colb3 selb15 vdd pmos_lvt nfin=1 $ passes the high level
Nselb15z selb15 col3 vdd vdd pmos_lvt nfin=1 $ holds the tap off in the other columns
Nsel15n sel15 selb15 vss vss nmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset
Nsel15p sel15 selb15 vdd vdd pmos_lvt nfin=1 $ nmos tap gate, slow edges are fine in preset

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
Cw_presetn presetn vss {cwire}
Cw_halfb0 halfb0 vss {cwire}
Cw_halfb1 halfb1 vss {cwire}
Cw_rowb0 rowb0 vss {cwire}
Cw_rowb1 rowb1 vss {cwire}
Cw_rowb2 rowb2 vss {cwire}
Cw_rowb3 rowb3 vss {cwire}
Cw_col0 col0 vss {cwire}
Cw_col1 col1 vss {cwire}
Cw_col2 col2 vss {cwire}
Cw_col3 col3 vss {cwire}
Cw_col3s col3s vss {cwire}
Cw_colb0 colb0 vss {cwire}
Cw_colb1 colb1 vss {cwire}
Cw_colb2 colb2 vss {cwire}
Cw_colb3 colb3 vss {cwire}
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
