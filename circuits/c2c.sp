.subckt c2c ip in out vdd vss

* self-biased first stage
Ccp ip xp {10f*cfactor} $ ten times the stage input, so little of the cml swing is lost
Ccn in xn {10f*cfactor} $ same load on both div2 outputs
Rfp yp xp {500k*rfactor} $ biases the input at the trip point for a 50% duty
Rfn yn xn {500k*rfactor} $ biases the input at the trip point for a 50% duty
Nfpp yp xp vdd vdd pmos_slvt nfin=2 $ trip point near vdd/2
Nfpn yp xp vss vss nmos_slvt nfin=2 $ trip point near vdd/2
Nfnp yn xn vdd vdd pmos_slvt nfin=2 $ dummy for equal div2 load
Nfnn yn xn vss vss nmos_slvt nfin=2 $ dummy for equal div2 load

* full swing and drive
Nbp zp yp vdd vdd pmos_slvt nfin=2 $ same ratio as the first stage keeps the duty
Nbn zp yp vss vss nmos_slvt nfin=2 $ same ratio as the first stage keeps the duty
Nop out zp vdd vdd pmos_slvt nfin=6 $ drives five flip-flop clocks
Non out zp vss vss nmos_slvt nfin=6 $ drives five flip-flop clocks

* wire load
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_zp zp vss {cwire}
.ends
