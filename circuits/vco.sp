.subckt vco ip in qp qn vctrl b0 b1 b2 b3 en vdd vss

* stage 1, driven crossed from stage 2
Nn1p in qp tail vss nmos_slvt nfin=640 l=40n $ fewer fins than the pmos loads keep the common-mode loop gain under one, so the stages never latch against each other; long for flicker noise
Nn1n ip qn tail vss nmos_slvt nfin=640 l=40n $ matched to nn1p
Nx1p in ip vdd vdd pmos_slvt nfin=768 $ negative conductance well above the diode and the ac-coupled loads
Nx1n ip in vdd vdd pmos_slvt nfin=768 $ matched to nx1p
Nd1p ip ip vdd vdd pmos_slvt nfin=128 $ a sixth of the cross pair, limits the swing to about 0.2 V
Nd1n in in vdd vdd pmos_slvt nfin=128 $ matched to nd1p
Cl_ip ip vss {230f*cfactor} $ sets the band span with the device caps, sized for the loads outside the core, which do not scale with it
Cl_in in vss {230f*cfactor} $ matched to cl_ip

* stage 2
Nn2p qp ip tail vss nmos_slvt nfin=640 l=40n $ same as stage 1 for quadrature
Nn2n qn in tail vss nmos_slvt nfin=640 l=40n $ matched to nn2p
Nx2p qp qn vdd vdd pmos_slvt nfin=768 $ same as nx1p
Nx2n qn qp vdd vdd pmos_slvt nfin=768 $ matched to nx2p
Nd2p qp qp vdd vdd pmos_slvt nfin=128 $ same as nd1p
Nd2n qn qn vdd vdd pmos_slvt nfin=128 $ matched to nd2p
Cl_qp qp vss {230f*cfactor} $ same as cl_ip
Cl_qn qn vss {230f*cfactor} $ matched to cl_qp

* fixed leg
R0 tail f0 {800*rfactor} $ lowest band near 1.4 GHz at tt, so 3 GHz stays in reach at ff 125 C; above a sixteenth of the former leg because the long pair narrows the span
Ne0 f0 en vss vss nmos_lvt nfin=50 $ en switch, under 5 percent of the leg

* band legs, switches scale with the leg so the steps stay binary
R1 tail s1 {520*rfactor} $ lsb step about 1.9 mS
Nb1 s1 b0 m1 vss nmos_lvt nfin=64 $ 2 percent of the leg
Ne1 m1 en vss vss nmos_lvt nfin=64 $ en switch in series
R2 tail s2 {260*rfactor} $ twice the lsb
Nb2 s2 b1 m2 vss nmos_lvt nfin=128 $ twice nb1
Ne2 m2 en vss vss nmos_lvt nfin=128 $ twice ne1
R3 tail s3 {130*rfactor} $ four times the lsb
Nb3 s3 b2 m3 vss nmos_lvt nfin=256 $ four times nb1
Ne3 m3 en vss vss nmos_lvt nfin=256 $ four times ne1
R4 tail s4 {65*rfactor} $ eight times the lsb
Nb4 s4 b3 m4 vss nmos_lvt nfin=512 $ eight times nb1
Ne4 m4 en vss vss nmos_lvt nfin=512 $ eight times ne1

* fine tune
Nft tail vctrl ft vss nmos_slvt nfin=144 l=40n $ 0.9 mA swing over vctrl covers 1.7 band steps at 4 GHz at tt, long for flicker noise
Rft ft fe {87.5*rfactor} $ degeneration flattens the slope at the top of vctrl
Nef fe en vss vss nmos_lvt nfin=64 $ en switch in series

Cw_tail tail vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_ft ft vss {cwire}
Cw_fe fe vss {cwire}
.ends
