.subckt gm hp hn pulse g0 g1 g2 out vdd vss bn
* degenerated nmos pair
* nmos because the ring's common mode sits 0.16 to 0.2 v under vdd, where a pmos pair has no tail headroom
Ntail1 s1 bn vss vss nmos_lvt nfin=2 l=40n $ 5 uA, half a bias unit
Ntail2 s2 bn vss vss nmos_lvt nfin=2 l=40n $ matches its pair
Rdegen s1 s2 {66k*rfactor} $ sets 25 uS and keeps +-0.3 v linear
Nin1 d1 hp s1 vss nmos_lvt nfin=4 $ lvt puts the sources low enough to leave the pair saturated at 0.58 v common mode
Nin2 d2 hn s2 vss nmos_lvt nfin=4 $ matches its pair
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}

* mirrors
Nload1 d1 d1 vdd vdd pmos_rvt nfin=8 l=40n $ rvt, so the output devices leak little when off
Nload2 d2 d2 vdd vdd pmos_rvt nfin=8 l=40n $ matches its pair
Nturn ndiode d2 vdd vdd pmos_rvt nfin=8 l=40n $ copies the d2 current to the nmos side
Nndiode ndiode ndiode vss vss nmos_rvt nfin=8 l=40n $ nmos mirror input, same as the slices
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_ndiode ndiode vss {cwire}

* output slices, one fin a unit against eight diode fins
* slices are gated at their gates because the output must stay a single device to each rail

* fixed slice
Nlogp_fixed nb_fixed pulse vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nlogn_fixed nb_fixed pulse vss vss nmos_slvt nfin=1 $ gating logic, light load
Nenp_fixed en_fixed nb_fixed vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nenn_fixed en_fixed nb_fixed vss vss nmos_slvt nfin=1 $ gating logic, light load
Npassn_fixed ndiode en_fixed gn_fixed vss nmos_slvt nfin=1 $ links the slice gate to its mirror
Npulln_fixed gn_fixed nb_fixed vss vss nmos_slvt nfin=1 $ holds the slice off at the rail
Npassp_fixed d1 nb_fixed gp_fixed vdd pmos_slvt nfin=1 $ links the slice gate to its mirror
Npullp_fixed gp_fixed en_fixed vdd vdd pmos_slvt nfin=1 $ holds the slice off at the rail
Noutn_fixed out gn_fixed vss vss nmos_rvt nfin=1 l=40n $ one unit, so code 0 gives an eighth of full scale for the fastest ring
Noutp_fixed out gp_fixed vdd vdd pmos_rvt nfin=1 l=40n $ matched to noutn_fixed
Cw_nb_fixed nb_fixed vss {cwire}
Cw_en_fixed en_fixed vss {cwire}
Cw_gn_fixed gn_fixed vss {cwire}
Cw_gp_fixed gp_fixed vss {cwire}

* bit0 slice
Nlogp_bit0 nb_bit0 pulse vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Ntrimp_bit0 nb_bit0 g0 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nlogn_bit0 nb_bit0 pulse m_bit0 vss nmos_slvt nfin=2 $ gating logic, light load
Ntrimn_bit0 m_bit0 g0 vss vss nmos_slvt nfin=2 $ gating logic, light load
Cw_m_bit0 m_bit0 vss {cwire}
Nenp_bit0 en_bit0 nb_bit0 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nenn_bit0 en_bit0 nb_bit0 vss vss nmos_slvt nfin=1 $ gating logic, light load
Npassn_bit0 ndiode en_bit0 gn_bit0 vss nmos_slvt nfin=1 $ links the slice gate to its mirror
Npulln_bit0 gn_bit0 nb_bit0 vss vss nmos_slvt nfin=1 $ holds the slice off at the rail
Npassp_bit0 d1 nb_bit0 gp_bit0 vdd pmos_slvt nfin=1 $ links the slice gate to its mirror
Npullp_bit0 gp_bit0 en_bit0 vdd vdd pmos_slvt nfin=1 $ holds the slice off at the rail
Noutn_bit0 out gn_bit0 vss vss nmos_rvt nfin=1 l=40n $ one fin a trim unit, rvt for low leakage
Noutp_bit0 out gp_bit0 vdd vdd pmos_rvt nfin=1 l=40n $ one fin a trim unit, rvt for low leakage
Cw_nb_bit0 nb_bit0 vss {cwire}
Cw_en_bit0 en_bit0 vss {cwire}
Cw_gn_bit0 gn_bit0 vss {cwire}
Cw_gp_bit0 gp_bit0 vss {cwire}

* bit1 slice
Nlogp_bit1 nb_bit1 pulse vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Ntrimp_bit1 nb_bit1 g1 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nlogn_bit1 nb_bit1 pulse m_bit1 vss nmos_slvt nfin=2 $ gating logic, light load
Ntrimn_bit1 m_bit1 g1 vss vss nmos_slvt nfin=2 $ gating logic, light load
Cw_m_bit1 m_bit1 vss {cwire}
Nenp_bit1 en_bit1 nb_bit1 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nenn_bit1 en_bit1 nb_bit1 vss vss nmos_slvt nfin=1 $ gating logic, light load
Npassn_bit1 ndiode en_bit1 gn_bit1 vss nmos_slvt nfin=1 $ links the slice gate to its mirror
Npulln_bit1 gn_bit1 nb_bit1 vss vss nmos_slvt nfin=1 $ holds the slice off at the rail
Npassp_bit1 d1 nb_bit1 gp_bit1 vdd pmos_slvt nfin=1 $ links the slice gate to its mirror
Npullp_bit1 gp_bit1 en_bit1 vdd vdd pmos_slvt nfin=1 $ holds the slice off at the rail
Noutn_bit1 out gn_bit1 vss vss nmos_rvt nfin=2 l=40n $ one fin a trim unit, rvt for low leakage
Noutp_bit1 out gp_bit1 vdd vdd pmos_rvt nfin=2 l=40n $ one fin a trim unit, rvt for low leakage
Cw_nb_bit1 nb_bit1 vss {cwire}
Cw_en_bit1 en_bit1 vss {cwire}
Cw_gn_bit1 gn_bit1 vss {cwire}
Cw_gp_bit1 gp_bit1 vss {cwire}

* bit2 slice
Nlogp_bit2 nb_bit2 pulse vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Ntrimp_bit2 nb_bit2 g2 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nlogn_bit2 nb_bit2 pulse m_bit2 vss nmos_slvt nfin=2 $ gating logic, light load
Ntrimn_bit2 m_bit2 g2 vss vss nmos_slvt nfin=2 $ gating logic, light load
Cw_m_bit2 m_bit2 vss {cwire}
Nenp_bit2 en_bit2 nb_bit2 vdd vdd pmos_slvt nfin=1 $ gating logic, light load
Nenn_bit2 en_bit2 nb_bit2 vss vss nmos_slvt nfin=1 $ gating logic, light load
Npassn_bit2 ndiode en_bit2 gn_bit2 vss nmos_slvt nfin=1 $ links the slice gate to its mirror
Npulln_bit2 gn_bit2 nb_bit2 vss vss nmos_slvt nfin=1 $ holds the slice off at the rail
Npassp_bit2 d1 nb_bit2 gp_bit2 vdd pmos_slvt nfin=1 $ links the slice gate to its mirror
Npullp_bit2 gp_bit2 en_bit2 vdd vdd pmos_slvt nfin=1 $ holds the slice off at the rail
Noutn_bit2 out gn_bit2 vss vss nmos_rvt nfin=4 l=40n $ one fin a trim unit, rvt for low leakage
Noutp_bit2 out gp_bit2 vdd vdd pmos_rvt nfin=4 l=40n $ one fin a trim unit, rvt for low leakage
Cw_nb_bit2 nb_bit2 vss {cwire}
Cw_en_bit2 en_bit2 vss {cwire}
Cw_gn_bit2 gn_bit2 vss {cwire}
Cw_gp_bit2 gp_bit2 vss {cwire}
.ends
