.subckt sampler vp vn clk hp hn vdd vss
* window pulse: clk and not(clk delayed by three stages)
Ndelp1 c1 clk vdd vdd pmos_slvt nfin=1 $ delay stage, slow on purpose
Ndeln1 c1 clk vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Ndelp2 c2 c1 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Ndeln2 c2 c1 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Ndelp3 c3 c2 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Ndeln3 c3 c2 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Cdelay1 c1 vss {0.75f*cfactor} $ sets the window near 40 ps
Cdelay2 c2 vss {0.75f*cfactor} $ same as the first stage
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}

Nnandp1 wb clk vdd vdd pmos_slvt nfin=6 $ nand drives the pmos switches directly
Nnandp2 wb c3 vdd vdd pmos_slvt nfin=6 $ matches the other nand pmos
Nnandn1 wb clk mid vss nmos_slvt nfin=8 $ stacked, so wider
Nnandn2 mid c3 vss vss nmos_slvt nfin=8 $ stacked, so wider
Cw_mid mid vss {cwire}
Cw_wb wb vss {cwire}
Ndrvp w wb vdd vdd pmos_slvt nfin=8 $ drives the nmos switches
Ndrvn w wb vss vss nmos_slvt nfin=6 $ fall edge closes the window
Cw_w w vss {cwire}

* track switches
Nswnp vp w hp vss nmos_slvt nfin=6 $ ron*chold near 5 ps at 0.35 v common mode
Nswpp vp wb hp vdd pmos_slvt nfin=6 $ same as the other switches
Nswnn vn w hn vss nmos_slvt nfin=6 $ same as the other switches
Nswpn vn wb hn vdd pmos_slvt nfin=6 $ same as the other switches

* half-size dummies, both sides of each switch
Ndinp1 vp wb vp vss nmos_slvt nfin=3 $ half of the switch, opposite phase
Ndipp1 vp w vp vdd pmos_slvt nfin=3 $ half of the switch, opposite phase
Ndinp2 hp wb hp vss nmos_slvt nfin=3 $ half of the switch, opposite phase
Ndipp2 hp w hp vdd pmos_slvt nfin=3 $ half of the switch, opposite phase
Ndinn1 vn wb vn vss nmos_slvt nfin=3 $ half of the switch, opposite phase
Ndipn1 vn w vn vdd pmos_slvt nfin=3 $ half of the switch, opposite phase
Ndinn2 hn wb hn vss nmos_slvt nfin=3 $ half of the switch, opposite phase
Ndipn2 hn w hn vdd pmos_slvt nfin=3 $ half of the switch, opposite phase

* hold capacitors
Choldp hp vss {3.5f*cfactor} $ kt/c near 1 mv with the gm input added
Choldn hn vss {3.5f*cfactor} $ same as choldp
.ends
