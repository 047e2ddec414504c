.subckt lpf vctrl c1 preset vmid vdd vss
R1 vctrl c1 {10k*rfactor} $ sets the loop zero with c1
C1 c1 vss {60p*cfactor} $ a mos capacitor of about 6000 um2 on silicon
C2 vctrl vss {0.5p*cfactor} $ ripple pole near 30 mhz

* preset switches
Npinvp presetb preset vdd vdd pmos_slvt nfin=4 $ drives 40 switch fins
Npinvn presetb preset vss vss nmos_slvt nfin=3 $ drives 40 switch fins
Cw_presetb presetb vss {cwire}
Nvctrln vctrl preset vmid vss nmos_lvt nfin=20 $ lvt for low leakage, near 500 ohm with the pmos
Nvctrlp vctrl presetb vmid vdd pmos_lvt nfin=20 $ near 500 ohm with its partner
Nc1n c1 preset vmid vss nmos_lvt nfin=20 $ near 500 ohm with its partner
Nc1p c1 presetb vmid vdd pmos_lvt nfin=20 $ near 500 ohm with its partner
.ends
