.subckt bias vmid bp bn vdd vss
Nmirp1 bp bp vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins for the 10 uA unit near threshold
Nmirp2 bn bp vdd vdd pmos_lvt nfin=4 l=40n $ 1:1 copy into the nmos diode
Nref1 bn bn vss vss nmos_lvt nfin=4 l=40n $ unit nmos diode, 10 uA
Nref2 bp bn src vss nmos_lvt nfin=16 l=40n $ 4x density ratio sets gm = ln4 over r
Rset src vss {6.3k*rfactor} $ sets 10 uA at tt
Cw_src src vss {cwire}

* start-up
Rstart vdd kick {1meg*rfactor} $ weak pull-up, 0.7 uA at most
Nsense kick bn vss vss nmos_lvt nfin=2 l=40n $ holds kick low once bn is up
Nkick bp kick vss vss nmos_rvt nfin=1 l=40n $ rvt so it leaks nothing into bp when idle
Cw_kick kick vss {cwire}

* vmid outside preset, where levels.sp switches its divider off
Rtop vdd vmid {56k*rfactor} $ 6 uA, holds vmid against the leakage of the off string switches at 125 c
Rbottom vmid vss {65k*rfactor} $ the ratio of the preset string, 15/28
.ends
