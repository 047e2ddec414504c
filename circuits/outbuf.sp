.subckt outbuf ip in op on vdd vss

* ac coupling and self bias
Cip ip xp {20f*cfactor} $ about five times the first stage's gate, keeps most of the swing
Cin in xn {20f*cfactor} $ matched to cip
Rfp xp yp {40k*rfactor} $ bias corner at 200 MHz with cip, far below 3 GHz
Rfn xn yn {40k*rfactor} $ matched to rfp

* first gain stage
Nn1p yp xp vss vss nmos_slvt nfin=4 $ 4 fins halve the delay skew from threshold mismatch, and add under 2 fF to the ring
Np1p yp xp vdd vdd pmos_slvt nfin=4 $ matched to nn1p so the trip point sits near vdd/2
Nn1n yn xn vss vss nmos_slvt nfin=4 $ matched to nn1p
Np1n yn xn vdd vdd pmos_slvt nfin=4 $ matched to np1p

* second gain stage, ac coupled as well
* the first stage's output sits at that stage's trip point, and a dc-coupled second stage
* turns the difference of their thresholds into duty-cycle error. A self bias of its own removes it.
Cwp yp wp {20f*cfactor} $ same as cip, against about 1.5 fF of gate
Cwn yn wn {20f*cfactor} $ matched to cwp
Rwp wp zp {80k*rfactor} $ twice rfp, the stage's gain lowers the input resistance
Rwn wn zn {80k*rfactor} $ matched to rwp
Nn2p zp wp vss vss nmos_slvt nfin=3 $ drives the cross coupling and the 6-fin drivers
Np2p zp wp vdd vdd pmos_slvt nfin=3 $ matched to nn2p
Nn2n zn wn vss vss nmos_slvt nfin=3 $ matched to nn2p
Np2n zn wn vdd vdd pmos_slvt nfin=3 $ matched to np2p

* weak cross coupling
Nkn1 zn zp vss vss nmos_slvt nfin=1 $ one fin, a third of the stage, keeps zp and zn complementary
Nkp1 zn zp vdd vdd pmos_slvt nfin=1 $ matched to nkn1
Nkn2 zp zn vss vss nmos_slvt nfin=1 $ matched to nkn1
Nkp2 zp zn vdd vdd pmos_slvt nfin=1 $ matched to nkp1

* output drivers
Nn3p on zp vss vss nmos_slvt nfin=6 $ 6 fins give 25 ps edges into bufx4 and 5 fF at ss
Np3p on zp vdd vdd pmos_slvt nfin=6 $ matched to nn3p
Nn3n op zn vss vss nmos_slvt nfin=6 $ matched to nn3p
Np3n op zn vdd vdd pmos_slvt nfin=6 $ matched to np3p

Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_wp wp vss {cwire}
Cw_wn wn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
.ends
