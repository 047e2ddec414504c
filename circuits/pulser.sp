.subckt pulser ref pulse vdd vss bp
* start delay, matched to the sampler window chain plus margin
Nap1 a1 ref vdd vdd pmos_slvt nfin=1 $ same stage as the sampler delay chain
Nan1 a1 ref vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap2 a2 a1 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan2 a2 a1 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap3 a3 a2 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan3 a3 a2 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap4 a4 a3 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan4 a4 a3 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap5 a5 a4 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan5 a5 a4 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap6 a6 a5 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan6 a6 a5 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap7 a7 a6 vdd vdd pmos_slvt nfin=1 $ minimum stage, slow on purpose
Nan7 a7 a6 vss vss nmos_slvt nfin=1 $ minimum stage, slow on purpose
Nap8 start a7 vdd vdd pmos_slvt nfin=2 $ drives the ramp switches
Nan8 start a7 vss vss nmos_slvt nfin=2 $ drives the ramp switches
Cstage1 a1 vss {0.75f*cfactor} $ same load as the window chain
Cstage2 a2 vss {0.75f*cfactor} $ same as the window chain
Cstage3 a3 vss {0.75f*cfactor} $ same as the window chain
Cstage4 a4 vss {0.75f*cfactor} $ same as the window chain
Cstage5 a5 vss {0.75f*cfactor} $ same as the window chain
Cstage6 a6 vss {0.75f*cfactor} $ same as the window chain
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_start start vss {cwire}

* width: ramp charged from the bias current
Nsource feed bp vdd vdd pmos_lvt nfin=4 l=40n $ 10 uA, one bias unit
Ncharge ramp a7 feed vdd pmos_slvt nfin=2 $ on while start is high
Nreset ramp a7 vss vss nmos_slvt nfin=2 $ fast discharge when ref falls
Cramp ramp vss {13.5f*cfactor} $ tp near 0.5 ns at 10 uA
Cw_feed feed vss {cwire}
Cw_ramp ramp vss {cwire}

Nsp1 s1 ramp vdd vdd pmos_slvt nfin=1 $ small first stage for the slow ramp
Nsn1 s1 ramp vss vss nmos_slvt nfin=1 $ small, sees the slow ramp
Nsp2 s2 s1 vdd vdd pmos_slvt nfin=1 $ small, sees the slow ramp
Nsn2 s2 s1 vss vss nmos_slvt nfin=1 $ small, sees the slow ramp
Nsp3 stop s2 vdd vdd pmos_slvt nfin=2 $ drives the output nand
Nsn3 stop s2 vss vss nmos_slvt nfin=2 $ drives the output nand
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_stop stop vss {cwire}

* pulse = start and not(ramp past threshold)
Ngp1 gate start vdd vdd pmos_slvt nfin=2 $ plain nand2 strength
Ngp2 gate stop vdd vdd pmos_slvt nfin=2 $ plain nand2 strength
Ngn1 gate start inner vss nmos_slvt nfin=3 $ plain nand2 strength
Ngn2 inner stop vss vss nmos_slvt nfin=3 $ plain nand2 strength
Nop pulse gate vdd vdd pmos_slvt nfin=4 $ drives the four gating nands in gm
Non pulse gate vss vss nmos_slvt nfin=3 $ drives the four gating nands in gm
Cw_gate gate vss {cwire}
Cw_inner inner vss {cwire}
.ends
