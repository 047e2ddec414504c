.subckt refbuf in out vdd vss
Nn1 mid in vss vss nmos_slvt nfin=3 $ small input, 3 fins keep the source rc under 2 ps
Np1 mid in vdd vdd pmos_slvt nfin=3 $ matches nn1 for a centred threshold
Nn2 out mid vss vss nmos_slvt nfin=10 $ fanout about 3 from nn1, drives 5 ff
Np2 out mid vdd vdd pmos_slvt nfin=10 $ matches nn2
Cw_mid mid vss {cwire}
.ends
