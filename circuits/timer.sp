.subckt timer tp_run tp_trip vdd vss bp
* one capacitor of 1280 times the pulser's ramp, not a shorter ramp run many times, because a
* restarted ramp adds its reset time to every period and that time does not track the pulser
* 18.9 pf is near 1900 um2 of mos capacitor, under a third of c1
Xrunb vss vdd tp_run runb INVx1_ASAP7_75t_R

* ramp, as in the pulser
Nsource feed bp vdd vdd pmos_lvt nfin=4 l=40n $ 10 uA, one bias unit as in the pulser
Ncharge ramp runb feed vdd pmos_slvt nfin=2 $ the pulser's charge switch
Nreset ramp runb vss vss nmos_slvt nfin=8 $ empties the ramp within 30 ns once tp_run falls
Cramp ramp vss {18.85p*cfactor} $ 1280 times the pulser's 13.5 ff with its switch, inverter and wire load, 14.7 ff in all

* threshold, as in the pulser
Nsp1 s1 ramp vdd vdd pmos_slvt nfin=1 $ the pulser's first stage sets the same threshold
Nsn1 s1 ramp vss vss nmos_slvt nfin=1 $ the pulser's first stage sets the same threshold
Nsp2 s2 s1 vdd vdd pmos_slvt nfin=1 $ as in the pulser
Nsn2 s2 s1 vss vss nmos_slvt nfin=1 $ as in the pulser
Nsp3 stop s2 vdd vdd pmos_slvt nfin=2 $ as in the pulser
Nsn3 stop s2 vss vss nmos_slvt nfin=2 $ as in the pulser
Ntripp tp_trip stop vdd vdd pmos_slvt nfin=2 $ drives the synchroniser in the logic
Ntripn tp_trip stop vss vss nmos_slvt nfin=2 $ drives the synchroniser in the logic

* wire load
Cw_runb runb vss {cwire}
Cw_feed feed vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_stop stop vss {cwire}
.ends
