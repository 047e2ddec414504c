.subckt lpf vctrl c1 preset pull vmid vdd vss
R1 vctrl c1 {10k*rfactor} $ sets the loop zero with c1
C1 c1 vss {60p*cfactor} $ a mos capacitor of about 6000 um2 on silicon
C2 vctrl vss {0.5p*cfactor} $ ripple pole near 30 mhz

* preset switches
Npinvp presetb preset vdd vdd pmos_slvt nfin=8 $ drives 86 pmos switch fins
Npinvn presetb preset vss vss nmos_slvt nfin=6 $ drives 86 pmos switch fins
Cw_presetb presetb vss {cwire}

* vctrl's switch opens while pull is high, so the pump can move the ring's phase
* through vctrl while c1 stays held at the level
Npullp pullb pull vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Npulln pullb pull vss vss nmos_lvt nfin=2 $ unit logic inverter
Npva pvb preset pvs vss nmos_lvt nfin=2 $ nand stack of two
Npvb pvs pullb vss vss nmos_lvt nfin=2 $ nand stack of two
Npvc pvb preset vdd vdd pmos_lvt nfin=2 $ nand pull-up
Npvd pvb pullb vdd vdd pmos_lvt nfin=2 $ nand pull-up
Npvn pv pvb vss vss nmos_lvt nfin=2 $ drives 8 switch fins
Npvp pv pvb vdd vdd pmos_lvt nfin=2 $ drives 8 switch fins
Cw_pullb pullb vss {cwire}
Cw_pvb pvb vss {cwire}
Cw_pvs pvs vss {cwire}
Cw_pv pv vss {cwire}
Nvctrln vctrl pv vmid vss nmos_lvt nfin=8 $ c2 alone, a few ns through 3 kohm
Nvctrlp vctrl pvb vmid vdd pmos_sram nfin=6 $ sram for the leakage at high vctrl
Nc1n c1 preset vmid vss nmos_lvt nfin=96 $ 100 to 250 ohm up to vmid, lvt leaks 5 pa a fin at 0.2 v
Nc1p c1 presetb vmid vdd pmos_sram nfin=80 $ near 280 ohm at the top level at ss, sram leaks 10 pa a fin at 0.55 v
.ends
