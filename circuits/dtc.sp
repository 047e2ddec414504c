.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 vdd vss bp
* input buffers
* The register's clocks have their own branch from in, three stages deep, so that a code moving
* while in rises couples back into neither in nor go.
Nip inb1 in vdd vdd pmos_slvt nfin=4 $ with the output nand and the clock branch, the only load on in
Nin inb1 in vss vss nmos_slvt nfin=4 $ with the output nand and the clock branch, the only load on in
Ngop go inb1 vdd vdd pmos_slvt nfin=24 $ drives the reset switch, the step buffer and the start delay
Ngon go inb1 vss vss nmos_slvt nfin=24 $ drives the reset switch, the step buffer and the start delay
Nckbp ckb in vdd vdd pmos_slvt nfin=1 $ clock branch, small on in
Nckbn ckb in vss vss nmos_slvt nfin=1 $ clock branch, small on in
Nckxp ckx ckb vdd vdd pmos_slvt nfin=2 $ clock branch
Nckxn ckx ckb vss vss nmos_slvt nfin=2 $ clock branch
Nckp inb ckx vdd vdd pmos_slvt nfin=6 $ drives the eight master and slave gates, stiff against their kicks
Nckn inb ckx vss vss nmos_slvt nfin=6 $ drives the eight master and slave gates, stiff against their kicks
Ncdp ckd inb vdd vdd pmos_slvt nfin=6 $ in again, skewed one stage from inb
Ncdn ckd inb vss vss nmos_slvt nfin=6 $ in again, skewed one stage from inb
Cw_ckb ckb vss {cwire}
Nsp1 stepb go vdd vdd pmos_slvt nfin=4 $ first of two stages to the step drivers
Nsn1 stepb go vss vss nmos_slvt nfin=4 $ first of two stages to the step drivers
Nsp2 step stepb vdd vdd pmos_slvt nfin=16 $ drives about 160 fins of nand gates
Nsn2 step stepb vss vss nmos_slvt nfin=16 $ drives about 160 fins of nand gates
Cw_inb1 inb1 vss {cwire}
Cw_go go vss {cwire}
Cw_ckx ckx vss {cwire}
Cw_inb inb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_stepb stepb vss {cwire}
Cw_step step vss {cwire}

* sink start, delayed after the step
* The step has settled to well under a millivolt before the sink starts, because a step still
* moving when the ramp trips would bend the delay of the low codes.
Nd1p dl1 go vdd vdd pmos_slvt nfin=1 $ delay stage
Nd1n dl1 go vss vss nmos_slvt nfin=1 $ delay stage
Nd2p dl2 dl1 vdd vdd pmos_slvt nfin=1 $ delay stage
Nd2n dl2 dl1 vss vss nmos_slvt nfin=1 $ delay stage
Nd3p dl3 dl2 vdd vdd pmos_slvt nfin=1 $ delay stage
Nd3n dl3 dl2 vss vss nmos_slvt nfin=1 $ delay stage
Nd4p dl4 dl3 vdd vdd pmos_slvt nfin=1 $ delay stage
Nd4n dl4 dl3 vss vss nmos_slvt nfin=1 $ delay stage
Cdl1 dl1 vss {2f*cfactor} $ load of a delay stage
Cdl2 dl2 vss {2f*cfactor} $ load of a delay stage
Cdl3 dl3 vss {2f*cfactor} $ load of a delay stage
Cdl4 dl4 vss {2f*cfactor} $ load of a delay stage
Nap1 startb go vdd vdd pmos_slvt nfin=6 $ nand of go and its delayed copy, so the sink stops as in falls
Nap2 startb dl4 vdd vdd pmos_slvt nfin=6 $ nand of go and its delayed copy
Nan1 startb dl4 ands vss nmos_slvt nfin=8 $ nand of go and its delayed copy
Nan2 ands go vss vss nmos_slvt nfin=8 $ nand of go and its delayed copy
Nstp start startb vdd vdd pmos_slvt nfin=24 $ drives the 256-fin start switch
Nstn start startb vss vss nmos_slvt nfin=24 $ drives the 256-fin start switch
Cw_ands ands vss {cwire}
Cw_startb startb vss {cwire}
Cw_start start vss {cwire}

* code register, taken on the falling edge of in
Xbit0 d0 g0 ckd inb vdd vss dtcbit
Xbit1 d1 g1 ckd inb vdd vss dtcbit
Xbit2 d2 g2 ckd inb vdd vss dtcbit
Xbit3 d3 g3 ckd inb vdd vss dtcbit
Xbit4 d4 g4 ckd inb vdd vss dtcbit
Xbit5 d5 g5 ckd inb vdd vss dtcbit
Xbit6 d6 g6 ckd inb vdd vss dtcbit
Xbit7 d7 g7 ckd inb vdd vss dtcbit
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_g6 g6 vss {cwire}
Cw_g7 g7 vss {cwire}

* bias of the sink and its cascode
Nunit nb bp vdd vdd pmos_lvt nfin=4 l=40n $ one 10 uA bias unit
Cbp bp vdd {100f*cfactor} $ decoupling on the shared bias line
Ndiode nb nb vss vss nmos_lvt nfin=2 l=80n $ two fins at 10 ua, near a sink finger's current
Rfilter nb nbf {400k*rfactor} $ with cfilter, a pole near 100 khz on the bias noise
Cfilter nbf vss {4p*cfactor} $ with rfilter
Ncunit nc bp vdd vdd pmos_lvt nfin=4 l=40n $ a second 10 uA unit for the cascode bias
Rcas nc ncd {5k*rfactor} $ lifts nc by 50 mv above the diode for the sink's saturation margin
Ncdiode ncd ncd vss vss nmos_lvt nfin=1 l=320n $ long, so its gate sits a saturation voltage above the sink's
Cc nc vss {1p*cfactor} $ holds the cascode gate through the start and reset edges
Cw_nb nb vss {cwire}
Cw_nc nc vss {cwire}

* ramp sink, 144 fingers and 0, 32, 64 or 96 more by trim
* The start switch sits above the cascode. Until the start the sink holds cd and tail at vss,
* so every start begins from the same state whatever the duty or the code before.
Nstart ramp start cd vss nmos_slvt nfin=256 $ wide, so its drop leaves the cascode saturated above the lowest step
Ncas cd nc tail vss nmos_lvt nfin=128 $ holds the sink's drain still while the ramp falls
Nsink tail nbf vss vss nmos_lvt nfin=144 l=80n $ twice the length for output resistance; 0.6 ma at tt, trim 0
Ntrim1 tail nbf ts1 vss nmos_lvt nfin=32 l=80n $ t0 adds 32 fingers
Ntrim2 tail nbf ts2 vss nmos_lvt nfin=64 l=80n $ t1 adds 64 fingers
Nts1 ts1 t0 vss vss nmos_slvt nfin=12 $ trim switch in the source, where its noise is degenerated
Nts2 ts2 t1 vss vss nmos_slvt nfin=24 $ trim switch in the source, where its noise is degenerated
Cw_cd cd vss {cwire}
Cw_tail tail vss {cwire}
Cw_ts1 ts1 vss {cwire}
Cw_ts2 ts2 vss {cwire}

* ramp capacitor and reset
Nreset ramp go vdd vdd pmos_rvt nfin=320 $ rvt for low leakage on the ramp; back at vdd within the shortest low phase
Cfixed ramp vss {760f*cfactor} $ with the bank, the step takes 0.4 of the ramp at most
Cw_ramp ramp vss {cwire}

* step bank, 2 ff a unit; on the rising edge a clear bit's plate falls and the ramp steps down
Cbit0 ramp p0 {2f*cfactor} $ 1 unit
Cbit1 ramp p1 {4f*cfactor} $ 2 units
Cbit2 ramp p2 {8f*cfactor} $ 4 units
Cbit3 ramp p3 {16f*cfactor} $ 8 units
Cbit4 ramp p4 {32f*cfactor} $ 16 units
Cbit5 ramp p5 {64f*cfactor} $ 32 units
Cbit6 ramp p6 {128f*cfactor} $ 64 units
Cbit7 ramp p7 {256f*cfactor} $ 128 units
Np0a p0 step vdd vdd pmos_slvt nfin=1 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np0b p0 g0 vdd vdd pmos_slvt nfin=1 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn0a p0 step q0 vss nmos_slvt nfin=1 $ nand pull-down, 1 fin for 2 units
Nn0b q0 g0 vss vss nmos_slvt nfin=1 $ nand pull-down, 1 fin for 2 units
Np1a p1 step vdd vdd pmos_slvt nfin=1 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np1b p1 g1 vdd vdd pmos_slvt nfin=1 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn1a p1 step q1 vss nmos_slvt nfin=1 $ nand pull-down, 1 fin for 2 units
Nn1b q1 g1 vss vss nmos_slvt nfin=1 $ nand pull-down, 1 fin for 2 units
Np2a p2 step vdd vdd pmos_slvt nfin=1 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np2b p2 g2 vdd vdd pmos_slvt nfin=2 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn2a p2 step q2 vss nmos_slvt nfin=2 $ nand pull-down, 1 fin for 2 units
Nn2b q2 g2 vss vss nmos_slvt nfin=2 $ nand pull-down, 1 fin for 2 units
Np3a p3 step vdd vdd pmos_slvt nfin=2 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np3b p3 g3 vdd vdd pmos_slvt nfin=4 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn3a p3 step q3 vss nmos_slvt nfin=4 $ nand pull-down, 1 fin for 2 units
Nn3b q3 g3 vss vss nmos_slvt nfin=4 $ nand pull-down, 1 fin for 2 units
Np4a p4 step vdd vdd pmos_slvt nfin=4 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np4b p4 g4 vdd vdd pmos_slvt nfin=8 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn4a p4 step q4 vss nmos_slvt nfin=8 $ nand pull-down, 1 fin for 2 units
Nn4b q4 g4 vss vss nmos_slvt nfin=8 $ nand pull-down, 1 fin for 2 units
Np5a p5 step vdd vdd pmos_slvt nfin=8 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np5b p5 g5 vdd vdd pmos_slvt nfin=16 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn5a p5 step q5 vss nmos_slvt nfin=16 $ nand pull-down, 1 fin for 2 units
Nn5b q5 g5 vss vss nmos_slvt nfin=16 $ nand pull-down, 1 fin for 2 units
Np6a p6 step vdd vdd pmos_slvt nfin=16 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np6b p6 g6 vdd vdd pmos_slvt nfin=32 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn6a p6 step q6 vss nmos_slvt nfin=32 $ nand pull-down, 1 fin for 2 units
Nn6b q6 g6 vss vss nmos_slvt nfin=32 $ nand pull-down, 1 fin for 2 units
Np7a p7 step vdd vdd pmos_slvt nfin=32 $ raises a clear bit's plate in reset, 1 fin for 4 units
Np7b p7 g7 vdd vdd pmos_slvt nfin=64 $ holds a set bit's plate at vdd against the ramp's pull, 1 fin for 2 units
Nn7a p7 step q7 vss nmos_slvt nfin=64 $ nand pull-down, 1 fin for 2 units
Nn7b q7 g7 vss vss nmos_slvt nfin=64 $ nand pull-down, 1 fin for 2 units
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}

* comparator
* The first stage is wide because its channel noise at the trip point sets most of the jitter.
Ncp1 sense ramp vdd vdd pmos_slvt nfin=64 $ trips near 0.33 v; no load of its own, for a steep sense edge
Ncn1 sense ramp vss vss nmos_slvt nfin=64 $ matches ncp1
Ncp2 sharp sense vdd vdd pmos_slvt nfin=16 $ second gain stage, a quarter of the first
Ncn2 sharp sense vss vss nmos_slvt nfin=16 $ second gain stage, a quarter of the first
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

* one code bit: a flip-flop on the falling edge of in, and g high for a clear bit
.subckt dtcbit d g ckd inb vdd vss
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
Ndp g sb vdd vdd pmos_slvt nfin=2 $ drives up to 128 fins of nand gate, settled in the low phase
Ndn g sb vss vss nmos_slvt nfin=2 $ drives up to 128 fins of nand gate, settled in the low phase
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
.ends
