.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss bp
* local clocks
Nckp inb in vdd vdd pmos_slvt nfin=2 $ drives the eight master and slave gates
Nckn inb in vss vss nmos_slvt nfin=2 $ drives the eight master and slave gates
Ncdp ckd inb vdd vdd pmos_slvt nfin=2 $ in again, skewed one stage from inb
Ncdn ckd inb vss vss nmos_slvt nfin=2 $ in again, skewed one stage from inb
Cw_inb inb vss {cwire}
Cw_ckd ckd vss {cwire}

* code register, taken on the falling edge of in
Xbit0 d0 g0 h0 ckd inb vdd vss dtcbit1
Xbit1 d1 g1 h1 ckd inb vdd vss dtcbit1
Xbit2 d2 g2 h2 ckd inb vdd vss dtcbit1
Xbit3 d3 g3 h3 ckd inb vdd vss dtcbit1
Xbit4 d4 g4 h4 ckd inb vdd vss dtcbit1
Xbit5 d5 g5 h5 ckd inb vdd vss dtcbit2
Xbit6 d6 g6 h6 ckd inb vdd vss dtcbit4
Xbit7 d7 g7 h7 ckd inb vdd vss dtcbit8
Cw_g0 g0 vss {cwire}
Cw_h0 h0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_h4 h4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_h5 h5 vss {cwire}
Cw_g6 g6 vss {cwire}
Cw_h6 h6 vss {cwire}
Cw_g7 g7 vss {cwire}
Cw_h7 h7 vss {cwire}

* ramp current, 78 bias units
Nunit nb bp vdd vdd pmos_lvt nfin=4 l=40n $ one 10 uA bias unit
Ndiode nb nb vss vss nmos_lvt nfin=1 l=40n $ one fin for about 0.15 v of overdrive, with headroom at ss
Rfilter nb nbf {100k*rfactor} $ with cfilter, a pole near 1.6 mhz on the diode's noise
Cfilter nbf vss {1p*cfactor} $ with rfilter
Nsink tail nbf vss vss nmos_lvt nfin=78 l=40n $ 78 times the diode, 0.78 ma
Nstart ramp in tail vss nmos_slvt nfin=64 $ 60 mv drop at 0.78 ma
Nreset ramp in vdd vdd pmos_slvt nfin=128 $ 0.13 ns on 1.5 pf at ss; 48 fins left 5 mv after a 1.6 ns low phase
Cw_nb nb vss {cwire}
Cw_tail tail vss {cwire}
Cw_ramp ramp vss {cwire}

* capacitor bank, 4 ff a unit, each unit behind 4 fins; 2.05 ps a unit at tt
* A clear bit's capacitor is shorted to the ramp rather than left floating, because a floating
* bottom plate kept a memory of earlier codes of about 1 ps.
* The fixed 64 units sit behind an always-on switch so that they lag the ramp as the
* switched units do; a fixed load without that lag bends the delay by about 0.3 of a lag.
Cfixed ramp bf {256f*cfactor} $ 64 units, sets the fixed lag share
Nfixed bf vss vdd vdd pmos_slvt nfin=256 $ 4 fins a unit, always on
Cbit0 ramp b0 {4f*cfactor} $ 1 unit
Cbit1 ramp b1 {8f*cfactor} $ 2 units
Cbit2 ramp b2 {16f*cfactor} $ 4 units
Cbit3 ramp b3 {32f*cfactor} $ 8 units
Cbit4 ramp b4 {64f*cfactor} $ 16 units
Cbit5 ramp b5 {128f*cfactor} $ 32 units
Cbit6 ramp b6 {256f*cfactor} $ 64 units
Cbit7 ramp b7 {512f*cfactor} $ 128 units
Nsw0 b0 g0 vdd vdd pmos_slvt nfin=4 $ 4 fins a unit, a lag near 7 ps
Nsw1 b1 g1 vdd vdd pmos_slvt nfin=8 $ 4 fins a unit
Nsw2 b2 g2 vdd vdd pmos_slvt nfin=16 $ 4 fins a unit
Nsw3 b3 g3 vdd vdd pmos_slvt nfin=32 $ 4 fins a unit
Nsw4 b4 g4 vdd vdd pmos_slvt nfin=64 $ 4 fins a unit
Nsw5 b5 g5 vdd vdd pmos_slvt nfin=128 $ 4 fins a unit
Nsw6 b6 g6 vdd vdd pmos_slvt nfin=256 $ 4 fins a unit
Nsw7 b7 g7 vdd vdd pmos_slvt nfin=512 $ 4 fins a unit
Nsh0 b0 h0 ramp vdd pmos_slvt nfin=1 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh1 b1 h1 ramp vdd pmos_slvt nfin=1 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh2 b2 h2 ramp vdd pmos_slvt nfin=2 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh3 b3 h3 ramp vdd pmos_slvt nfin=4 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh4 b4 h4 ramp vdd pmos_slvt nfin=8 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh5 b5 h5 ramp vdd pmos_slvt nfin=16 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh6 b6 h6 ramp vdd pmos_slvt nfin=32 $ shorts a clear bit's capacitor, only parasitics to carry
Nsh7 b7 h7 ramp vdd pmos_slvt nfin=64 $ shorts a clear bit's capacitor, only parasitics to carry
Cw_bf bf vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}

* comparator
Ncp1 sense ramp vdd vdd pmos_slvt nfin=2 $ trips near 0.33 v; no load of its own, for a short slope-bound delay
Ncn1 sense ramp vss vss nmos_slvt nfin=2 $ matches ncp1
Ncp2 sharp sense vdd vdd pmos_slvt nfin=2 $ second gain stage
Ncn2 sharp sense vss vss nmos_slvt nfin=2 $ second gain stage
Ncp3 trip sharp vdd vdd pmos_slvt nfin=4 $ drives the output nand
Ncn3 trip sharp vss vss nmos_slvt nfin=4 $ drives the output nand
Cw_sense sense vss {cwire}
Cw_sharp sharp vss {cwire}
Cw_trip trip vss {cwire}

* out = in and trip, so the falling edge of in passes at once
Ngp1 gate in vdd vdd pmos_slvt nfin=6 $ nand2 for the output stage
Ngp2 gate trip vdd vdd pmos_slvt nfin=6 $ nand2 for the output stage
Ngn1 gate trip inner vss nmos_slvt nfin=6 $ trip on top, nearest the output
Ngn2 inner in vss vss nmos_slvt nfin=6 $ in at the foot, already on when trip rises
Nop out gate vdd vdd pmos_slvt nfin=24 $ 10 ff within 15 ps at ss
Non out gate vss vss nmos_slvt nfin=20 $ 10 ff within 15 ps at ss
Cw_gate gate vss {cwire}
Cw_inner inner vss {cwire}
.ends

* one code bit: a flip-flop on the falling edge of in and the switch driver
.subckt dtcbit1 d g sb ckd inb vdd vss
Nmtn d ckd m vss nmos_slvt nfin=2 $ master, open while in is high
Nmtp d inb m vdd pmos_slvt nfin=2 $ master, open while in is high
Nmip mb m vdd vdd pmos_slvt nfin=1 $ master inverter
Nmin mb m vss vss nmos_slvt nfin=1 $ master inverter
Nmfp m mb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nmfn m mb vss vss nmos_rvt nfin=1 $ weak keeper
Nstn mb inb s vss nmos_slvt nfin=2 $ slave, open while in is low
Nstp mb ckd s vdd pmos_slvt nfin=2 $ slave, open while in is low
Nsip sb s vdd vdd pmos_slvt nfin=1 $ slave inverter
Nsin sb s vss vss nmos_slvt nfin=1 $ slave inverter
Nsfp s sb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nsfn s sb vss vss nmos_rvt nfin=1 $ weak keeper
Ndp g sb vdd vdd pmos_slvt nfin=1 $ switch driver, low for a set bit
Ndn g sb vss vss nmos_slvt nfin=1 $ switch driver, low for a set bit
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
.ends

.subckt dtcbit2 d g sb ckd inb vdd vss
Nmtn d ckd m vss nmos_slvt nfin=2 $ master, open while in is high
Nmtp d inb m vdd pmos_slvt nfin=2 $ master, open while in is high
Nmip mb m vdd vdd pmos_slvt nfin=1 $ master inverter
Nmin mb m vss vss nmos_slvt nfin=1 $ master inverter
Nmfp m mb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nmfn m mb vss vss nmos_rvt nfin=1 $ weak keeper
Nstn mb inb s vss nmos_slvt nfin=2 $ slave, open while in is low
Nstp mb ckd s vdd pmos_slvt nfin=2 $ slave, open while in is low
Nsip sb s vdd vdd pmos_slvt nfin=1 $ slave inverter
Nsin sb s vss vss nmos_slvt nfin=1 $ slave inverter
Nsfp s sb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nsfn s sb vss vss nmos_rvt nfin=1 $ weak keeper
Ndp g sb vdd vdd pmos_slvt nfin=2 $ drives a 128-fin switch
Ndn g sb vss vss nmos_slvt nfin=2 $ drives a 128-fin switch
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
.ends

.subckt dtcbit4 d g sb ckd inb vdd vss
Nmtn d ckd m vss nmos_slvt nfin=2 $ master, open while in is high
Nmtp d inb m vdd pmos_slvt nfin=2 $ master, open while in is high
Nmip mb m vdd vdd pmos_slvt nfin=1 $ master inverter
Nmin mb m vss vss nmos_slvt nfin=1 $ master inverter
Nmfp m mb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nmfn m mb vss vss nmos_rvt nfin=1 $ weak keeper
Nstn mb inb s vss nmos_slvt nfin=2 $ slave, open while in is low
Nstp mb ckd s vdd pmos_slvt nfin=2 $ slave, open while in is low
Nsip sb s vdd vdd pmos_slvt nfin=2 $ slave inverter, drives a 4-fin driver
Nsin sb s vss vss nmos_slvt nfin=2 $ slave inverter, drives a 4-fin driver
Nsfp s sb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nsfn s sb vss vss nmos_rvt nfin=1 $ weak keeper
Ndp g sb vdd vdd pmos_slvt nfin=4 $ drives a 256-fin switch
Ndn g sb vss vss nmos_slvt nfin=4 $ drives a 256-fin switch
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
.ends

.subckt dtcbit8 d g sb ckd inb vdd vss
Nmtn d ckd m vss nmos_slvt nfin=2 $ master, open while in is high
Nmtp d inb m vdd pmos_slvt nfin=2 $ master, open while in is high
Nmip mb m vdd vdd pmos_slvt nfin=1 $ master inverter
Nmin mb m vss vss nmos_slvt nfin=1 $ master inverter
Nmfp m mb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nmfn m mb vss vss nmos_rvt nfin=1 $ weak keeper
Nstn mb inb s vss nmos_slvt nfin=2 $ slave, open while in is low
Nstp mb ckd s vdd pmos_slvt nfin=2 $ slave, open while in is low
Nsip sb s vdd vdd pmos_slvt nfin=2 $ slave inverter, drives an 8-fin driver
Nsin sb s vss vss nmos_slvt nfin=2 $ slave inverter, drives an 8-fin driver
Nsfp s sb vdd vdd pmos_rvt nfin=1 $ weak keeper
Nsfn s sb vss vss nmos_rvt nfin=1 $ weak keeper
Ndp g sb vdd vdd pmos_slvt nfin=8 $ drives the 512-fin switch
Ndn g sb vss vss nmos_slvt nfin=8 $ drives the 512-fin switch
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
.ends
