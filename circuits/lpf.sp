.subckt lpf vctrl c1 preset vmid vdd vss
R1 vctrl c1 {10k*rfactor} $ sets the loop zero with c1
C1 c1 vss {60p*cfactor} $ a mos capacitor of about 6000 um2 on silicon
C2 vctrl vss {0.5p*cfactor} $ ripple pole near 30 mhz

* preset switches
Npinvp presetb preset vdd vdd pmos_slvt nfin=8 $ drives 86 pmos switch fins
Npinvn presetb preset vss vss nmos_slvt nfin=6 $ drives 86 pmos switch fins
Cw_presetb presetb vss {cwire}
Nvctrln vctrl preset vmid vss nmos_lvt nfin=8 $ c2 alone, a few ns through 3 kohm
Nvctrlp vctrl presetb vmid vdd pmos_sram nfin=6 $ sram for the leakage at high vctrl
Nc1n c1 preset vmid vss nmos_lvt nfin=96 $ 100 to 250 ohm up to vmid, lvt leaks 5 pa a fin at 0.2 v
Nc1p c1 presetb vmid vdd pmos_sram nfin=80 $ near 280 ohm at the top level at ss, sram leaks 10 pa a fin at 0.55 v
.ends
