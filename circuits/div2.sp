.subckt div2 cp cn qp qn vdd vss

* clock squarers
Ccp cp cip {10f*cfactor} $ ten times the squarer gate and miller load, so little of the ring swing is lost
Ccn cn cin {10f*cfactor} $ ten times the squarer gate and miller load, so little of the ring swing is lost
Rfp ckn cip {500k*rfactor} $ with the miller gain puts the coupling corner near 200 mhz
Rfn ckp cin {500k*rfactor} $ with the miller gain puts the coupling corner near 200 mhz
Nsqpp ckn cip vdd vdd pmos_slvt nfin=2 $ small gate on the ring, trip point near vdd/2
Nsqpn ckn cip vss vss nmos_slvt nfin=2 $ small gate on the ring, trip point near vdd/2
Nsqnp ckp cin vdd vdd pmos_slvt nfin=2 $ small gate on the ring, trip point near vdd/2
Nsqnn ckp cin vss vss nmos_slvt nfin=2 $ small gate on the ring, trip point near vdd/2

* master latch, transparent while ckp is high
Rap vdd ap {3.5k*rfactor} $ 3.5k for a loop gain over 1 at ss with r at -20%, about 0.35 v swing at tt
Ran vdd an {3.5k*rfactor} $ 3.5k for a loop gain over 1 at ss with r at -20%, about 0.35 v swing at tt
Nma1 an qn sma vss nmos_slvt nfin=16 $ near 3 ua a fin for gm/id above 15
Nma2 ap qp sma vss nmos_slvt nfin=16 $ near 3 ua a fin for gm/id above 15
Nmx1 an ap smx vss nmos_slvt nfin=16 $ regeneration gain about 2.5 at balance
Nmx2 ap an smx vss nmos_slvt nfin=16 $ regeneration gain about 2.5 at balance
Nmc1 sma ckp tm vss nmos_slvt nfin=4 $ switch driven rail to rail
Nmc2 smx ckn tm vss nmos_slvt nfin=4 $ switch driven rail to rail
Rtm tm vss {1.5k*rfactor} $ about 85 ua a latch at tt

* slave latch, transparent while ckn is high
Rsp vdd qp {3.5k*rfactor} $ 3.5k for a loop gain over 1 at ss with r at -20%, about 0.35 v swing at tt
Rsn vdd qn {3.5k*rfactor} $ 3.5k for a loop gain over 1 at ss with r at -20%, about 0.35 v swing at tt
Nsa1 qn ap ssa vss nmos_slvt nfin=16 $ near 3 ua a fin for gm/id above 15
Nsa2 qp an ssa vss nmos_slvt nfin=16 $ near 3 ua a fin for gm/id above 15
Nsx1 qn qp ssx vss nmos_slvt nfin=16 $ regeneration gain about 2.5 at balance
Nsx2 qp qn ssx vss nmos_slvt nfin=16 $ regeneration gain about 2.5 at balance
Nsc1 ssa ckn ts vss nmos_slvt nfin=4 $ switch driven rail to rail
Nsc2 ssx ckp ts vss nmos_slvt nfin=4 $ switch driven rail to rail
Rts ts vss {1.5k*rfactor} $ about 85 ua a latch at tt

* wire load
Cw_cip cip vss {cwire}
Cw_cin cin vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_sma sma vss {cwire}
Cw_smx smx vss {cwire}
Cw_tm tm vss {cwire}
Cw_ssa ssa vss {cwire}
Cw_ssx ssx vss {cwire}
Cw_ts ts vss {cwire}
.ends
