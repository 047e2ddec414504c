.subckt cp up dn en dz_sel ben kick pulse s0 s1 s2 s3 out boost upq dnq vdd vss bn

* exclusive parts
Nubn ub up vss vss nmos_lvt nfin=2 $ unit logic inverter
Nubp ub up vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Ndbn db dn vss vss nmos_lvt nfin=2 $ unit logic inverter
Ndbp db dn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nxua xun up xus vss nmos_lvt nfin=2 $ nand stack of two
Nxub xus db vss vss nmos_lvt nfin=2 $ nand stack of two
Nxuc xun up vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxud xun db vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxue xu xun vss vss nmos_lvt nfin=2 $ drives the ramp and the zone replica
Nxuf xu xun vdd vdd pmos_lvt nfin=2 $ drives the ramp and the zone replica
Nxda xdn dn xds vss nmos_lvt nfin=2 $ nand stack of two
Nxdb xds ub vss vss nmos_lvt nfin=2 $ nand stack of two
Nxdc xdn dn vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxdd xdn ub vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxde xd xdn vss vss nmos_lvt nfin=2 $ drives the ramp and the zone replica
Nxdf xd xdn vdd vdd pmos_lvt nfin=2 $ drives the ramp and the zone replica

* zone select
Nacqn acq dz_sel vss vss nmos_lvt nfin=2 $ drives sixteen gates
Nacqp acq dz_sel vdd vdd pmos_lvt nfin=2 $ drives sixteen gates

* boost select
* the boost runs only in the acquire zone with ben high, so the logic can pull
* the phase in after the counter's release without moving C1
Nbenn benb ben vss vss nmos_lvt nfin=2 $ unit logic inverter
Nbenp benb ben vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nbaqa bacq dz_sel vss vss nmos_lvt nfin=2 $ nor of dz_sel and benb
Nbaqb bacq benb vss vss nmos_lvt nfin=2 $ nor of dz_sel and benb
Nbaqc bacq benb bacqs vdd pmos_lvt nfin=4 $ nor pull-up stack, drives eight gates
Nbaqd bacqs dz_sel vdd vdd pmos_lvt nfin=4 $ nor pull-up stack, drives eight gates

* up pulse-width filter
* in the locked zone the ramp node is precharged while the exclusive pulse is
* low and discharged by a quarter of the bias unit while it is high, so only
* pulses longer than the ramp reach the output; in the acquire zone it empties
* at once and the copy of the pfd's reset path below sets the zone
Nrup ru xu vdd vdd pmos_lvt nfin=2 $ fast precharge between pulses
Nrus ru xu rus vss nmos_lvt nfin=2 $ series switch, well above the limiter current
Nrul rus bn vss vss nmos_lvt nfin=1 l=40n $ locked zone, a quarter of the bias unit, 40 nm as in the bias block's diode
Nrua rus acq vss vss nmos_lvt nfin=2 $ empties the ramp within 30 ps in the acquire zone
Cru ru vss {3.5f*cfactor} $ sets the locked zone with the limiter
Ncu vss ru vss vss nmos_lvt nfin=14 l=40n $ gate capacitance, smaller at ss and larger at ff against cfactor
Nkun ku ru vss vss nmos_lvt nfin=2 $ ramp threshold
Nkup ku ru vdd vdd pmos_lvt nfin=2 $ ramp threshold

* the acquire zone copies the pfd's reset nor, reset inverter, flip-flop
* reset and output inverter, so it follows the reset overlap over process,
* supply and temperature and does not move with cfactor; the flip-flop is
* set while the exclusive pulse is low and reset by its rising edge
Xzua vss vdd xu zua INVx1_ASAP7_75t_R $ delay, the zone was 1.22 times the overlap at ss without it
Xzub vss vdd zua zuc INVx1_ASAP7_75t_R $ delay, the zone was 1.22 times the overlap at ss without it
Xzu1 vss vdd zuc zu1 INVx1_ASAP7_75t_R $ gives the nor a falling input as in the pfd
Xzu2 vss vdd zu1 vss zus NOR2xp33_ASAP7_75t_R $ the pfd's reset nor
Xzu3 vss vdd zus zur INVx1_ASAP7_75t_R $ the pfd's reset inverter
Xzu4 vss vdd vdd vdd zur zus zuq DFFASRHQNx1_ASAP7_75t_R $ clock and d high as in the pfd during its reset
Xzu5 vss vdd zuq zub INVx2_ASAP7_75t_R $ the pfd's output inverter
Nzua zuk zub zut vss nmos_lvt nfin=2 $ nand stack of two, high when locked or the replica has passed
Nzub zut acq vss vss nmos_lvt nfin=2 $ nand stack of two
Nzuc zuk zub vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nzud zuk acq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqua uqn xu uqs vss nmos_lvt nfin=3 $ nand stack of three
Nqub uqs ku uqt vss nmos_lvt nfin=3 $ nand stack of three
Nquc uqt zuk vss vss nmos_lvt nfin=3 $ nand stack of three
Nqud uqn xu vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nque uqn ku vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nquf uqn zuk vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqun upq uqn uqk vss nmos_lvt nfin=8 $ nand stack of two at twice the fins, falls as the inverter it replaces
Nquk uqk kickn vss vss nmos_lvt nfin=8 $ nand stack of two
Nqup upq uqn vdd vdd pmos_lvt nfin=4 $ drives the switch logic and the flag
Nqul upq kickn vdd vdd pmos_lvt nfin=4 $ a kick raises upq through the locked zone

* kick
* the logic holds kick for one reference cycle, and the gm pulse inside it sets the
* width, so the kick moves one pulse width of up current into vctrl at the pump's scale
Nkia kickn kick kis vss nmos_lvt nfin=2 $ nand stack of two, kick and the gm pulse
Nkib kis pulse vss vss nmos_lvt nfin=2 $ nand stack of two
Nkic kickn kick vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nkid kickn pulse vdd vdd pmos_lvt nfin=2 $ nand pull-up

* down pulse-width filter
Nrdp rd xd vdd vdd pmos_lvt nfin=2 $ fast precharge between pulses
Nrds rd xd rds vss nmos_lvt nfin=2 $ series switch, well above the limiter current
Nrdl rds bn vss vss nmos_lvt nfin=1 l=40n $ locked zone, a quarter of the bias unit, 40 nm as in the bias block's diode
Nrda rds acq vss vss nmos_lvt nfin=2 $ empties the ramp within 30 ps in the acquire zone
Crd rd vss {3.5f*cfactor} $ sets the locked zone with the limiter
Ncd vss rd vss vss nmos_lvt nfin=14 l=40n $ gate capacitance, smaller at ss and larger at ff against cfactor
Nkdn kd rd vss vss nmos_lvt nfin=2 $ ramp threshold
Nkdp kd rd vdd vdd pmos_lvt nfin=2 $ ramp threshold

Xzda vss vdd xd zda INVx1_ASAP7_75t_R $ delay, the zone was 1.22 times the overlap at ss without it
Xzdb vss vdd zda zdc INVx1_ASAP7_75t_R $ delay, the zone was 1.22 times the overlap at ss without it
Xzd1 vss vdd zdc zd1 INVx1_ASAP7_75t_R $ gives the nor a falling input as in the pfd
Xzd2 vss vdd zd1 vss zds NOR2xp33_ASAP7_75t_R $ the pfd's reset nor
Xzd3 vss vdd zds zdr INVx1_ASAP7_75t_R $ the pfd's reset inverter
Xzd4 vss vdd vdd vdd zdr zds zdq DFFASRHQNx1_ASAP7_75t_R $ clock and d high as in the pfd during its reset
Xzd5 vss vdd zdq zdb INVx2_ASAP7_75t_R $ the pfd's output inverter
Nzda zdk zdb zdt vss nmos_lvt nfin=2 $ nand stack of two, high when locked or the replica has passed
Nzdb zdt acq vss vss nmos_lvt nfin=2 $ nand stack of two
Nzdc zdk zdb vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nzdd zdk acq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqda dqn xd dqs vss nmos_lvt nfin=3 $ nand stack of three
Nqdb dqs kd dqt vss nmos_lvt nfin=3 $ nand stack of three
Nqdc dqt zdk vss vss nmos_lvt nfin=3 $ nand stack of three
Nqdd dqn xd vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqde dqn kd vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqdf dqn zdk vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqdn dnq dqn vss vss nmos_lvt nfin=4 $ drives the switch logic and the flag
Nqdp dnq dqn vdd vdd pmos_lvt nfin=4 $ drives the switch logic and the flag

* switch enables
Nusa usn upq uss vss nmos_lvt nfin=2 $ nand stack of two
Nusb uss en vss vss nmos_lvt nfin=2 $ nand stack of two
Nusc usn upq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nusd usn en vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nuse usp usn vss vss nmos_lvt nfin=2 $ unit logic inverter
Nusf usp usn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Ndsa dsn dnq dss vss nmos_lvt nfin=2 $ nand stack of two
Ndsb dss en vss vss nmos_lvt nfin=2 $ nand stack of two
Ndsc dsn dnq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Ndsd dsn en vdd vdd pmos_lvt nfin=2 $ nand pull-up
Ndse dsp dsn vss vss nmos_lvt nfin=2 $ unit logic inverter
Ndsf dsp dsn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nbua bun upq bus1 vss nmos_lvt nfin=3 $ nand stack of three
Nbub bus1 en bus2 vss nmos_lvt nfin=3 $ nand stack of three
Nbuc bus2 bacq vss vss nmos_lvt nfin=3 $ nand stack of three
Nbud bun upq vdd vdd pmos_lvt nfin=3 $ drives the base boost switch
Nbue bun en vdd vdd pmos_lvt nfin=3 $ drives the base boost switch
Nbuf bun bacq vdd vdd pmos_lvt nfin=3 $ drives the base boost switch
Nbug bup bun vss vss nmos_lvt nfin=3 $ drives the scale gates and a boost gate switch
Nbuh bup bun vdd vdd pmos_lvt nfin=3 $ drives the scale gates and a boost gate switch
Nbda bdn dnq bds1 vss nmos_lvt nfin=3 $ nand stack of three
Nbdb bds1 en bds2 vss nmos_lvt nfin=3 $ nand stack of three
Nbdc bds2 bacq vss vss nmos_lvt nfin=3 $ nand stack of three
Nbdd bdn dnq vdd vdd pmos_lvt nfin=3 $ drives a boost gate switch
Nbde bdn en vdd vdd pmos_lvt nfin=3 $ drives a boost gate switch
Nbdf bdn bacq vdd vdd pmos_lvt nfin=3 $ drives a boost gate switch
Nbdg bdp bdn vss vss nmos_lvt nfin=3 $ drives the base boost switch and the scale gates
Nbdh bdp bdn vdd vdd pmos_lvt nfin=3 $ drives the base boost switch and the scale gates

* gate enables
* in the acquire zone the mirror gates of the enabled legs rest on the
* references and only the rail switches follow the pulses, because switching
* the gates every cycle put their charge into pb and nb and took 20 to 40% off
* the pump; in the locked zone the gates go to the rail between pulses
Ngua ugn acq ugs vss nmos_lvt nfin=2 $ or-and-invert, en and (acq or upq)
Ngub ugn upq ugs vss nmos_lvt nfin=2 $ or-and-invert
Nguc ugs en vss vss nmos_lvt nfin=2 $ or-and-invert
Ngud ugn acq ugt vdd pmos_lvt nfin=2 $ or-and-invert
Ngue ugt upq vdd vdd pmos_lvt nfin=2 $ or-and-invert
Nguf ugn en vdd vdd pmos_lvt nfin=2 $ or-and-invert
Nugn ugp ugn vss vss nmos_lvt nfin=2 $ unit logic inverter
Nugp ugp ugn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Ngda dgn acq dgs vss nmos_lvt nfin=2 $ or-and-invert, en and (acq or dnq)
Ngdb dgn dnq dgs vss nmos_lvt nfin=2 $ or-and-invert
Ngdc dgs en vss vss nmos_lvt nfin=2 $ or-and-invert
Ngdd dgn acq dgt vdd pmos_lvt nfin=2 $ or-and-invert
Ngde dgt dnq vdd vdd pmos_lvt nfin=2 $ or-and-invert
Ngdf dgn en vdd vdd pmos_lvt nfin=2 $ or-and-invert
Ndgn dgp dgn vss vss nmos_lvt nfin=2 $ unit logic inverter
Ndgp dgp dgn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Ngba gbn bacq gbs vss nmos_lvt nfin=2 $ nand stack of two, en and acq
Ngbb gbs en vss vss nmos_lvt nfin=2 $ nand stack of two
Ngbc gbn bacq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Ngbd gbn en vdd vdd pmos_lvt nfin=2 $ nand pull-up
Ngbn gbp gbn vss vss nmos_lvt nfin=2 $ unit logic inverter
Ngbp gbp gbn vdd vdd pmos_lvt nfin=2 $ unit logic inverter

* scale
Nui0a uin0 usp uis0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui0b uis0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui0c uin0 usp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui0d uin0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui0e uip0 uin0 vss vss nmos_lvt nfin=2 $ scale enable
Nui0f uip0 uin0 vdd vdd pmos_lvt nfin=2 $ scale enable
Nui1a uin1 usp uis1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui1b uis1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui1c uin1 usp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui1d uin1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui1e uip1 uin1 vss vss nmos_lvt nfin=2 $ scale enable
Nui1f uip1 uin1 vdd vdd pmos_lvt nfin=2 $ scale enable
Nui2a uin2 usp uis2 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui2b uis2 s2 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui2c uin2 usp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui2d uin2 s2 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui2e uip2 uin2 vss vss nmos_lvt nfin=2 $ scale enable
Nui2f uip2 uin2 vdd vdd pmos_lvt nfin=2 $ scale enable
Nui3a uin3 usp uis3 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui3b uis3 s3 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nui3c uin3 usp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui3d uin3 s3 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nui3e uip3 uin3 vss vss nmos_lvt nfin=2 $ scale enable
Nui3f uip3 uin3 vdd vdd pmos_lvt nfin=2 $ scale enable
Nub0a ubn0 bup ubs0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nub0b ubs0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nub0c ubn0 bup vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nub0d ubn0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nub0e ubp0 ubn0 vss vss nmos_lvt nfin=2 $ scale enable
Nub0f ubp0 ubn0 vdd vdd pmos_lvt nfin=2 $ scale enable
Nub1a ubn1 bup ubs1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nub1b ubs1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Nub1c ubn1 bup vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nub1d ubn1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Nub1e ubp1 ubn1 vss vss nmos_lvt nfin=2 $ scale enable
Nub1f ubp1 ubn1 vdd vdd pmos_lvt nfin=2 $ scale enable
Nub2a ubn2 bup ubs2 vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Nub2b ubs2 s2 vss vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Nub2c ubn2 bup vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Nub2d ubn2 s2 vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Nub2e ubp2 ubn2 vss vss nmos_lvt nfin=4 $ drives 4 boost legs
Nub2f ubp2 ubn2 vdd vdd pmos_lvt nfin=4 $ drives 4 boost legs
Nub3a ubn3 bup ubs3 vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Nub3b ubs3 s3 vss vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Nub3c ubn3 bup vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Nub3d ubn3 s3 vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Nub3e ubp3 ubn3 vss vss nmos_lvt nfin=8 $ drives 8 boost legs
Nub3f ubp3 ubn3 vdd vdd pmos_lvt nfin=8 $ drives 8 boost legs
Ndi0a din0 dsp dis0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi0b dis0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi0c din0 dsp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi0d din0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi0e dip0 din0 vss vss nmos_lvt nfin=2 $ scale enable
Ndi0f dip0 din0 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndi1a din1 dsp dis1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi1b dis1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi1c din1 dsp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi1d din1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi1e dip1 din1 vss vss nmos_lvt nfin=2 $ scale enable
Ndi1f dip1 din1 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndi2a din2 dsp dis2 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi2b dis2 s2 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi2c din2 dsp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi2d din2 s2 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi2e dip2 din2 vss vss nmos_lvt nfin=2 $ scale enable
Ndi2f dip2 din2 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndi3a din3 dsp dis3 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi3b dis3 s3 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndi3c din3 dsp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi3d din3 s3 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndi3e dip3 din3 vss vss nmos_lvt nfin=2 $ scale enable
Ndi3f dip3 din3 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndb0a dbn0 bdp dbs0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndb0b dbs0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndb0c dbn0 bdp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndb0d dbn0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndb0e dbp0 dbn0 vss vss nmos_lvt nfin=2 $ scale enable
Ndb0f dbp0 dbn0 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndb1a dbn1 bdp dbs1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndb1b dbs1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ndb1c dbn1 bdp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndb1d dbn1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ndb1e dbp1 dbn1 vss vss nmos_lvt nfin=2 $ scale enable
Ndb1f dbp1 dbn1 vdd vdd pmos_lvt nfin=2 $ scale enable
Ndb2a dbn2 bdp dbs2 vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Ndb2b dbs2 s2 vss vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Ndb2c dbn2 bdp vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Ndb2d dbn2 s2 vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Ndb2e dbp2 dbn2 vss vss nmos_lvt nfin=4 $ drives 4 boost legs
Ndb2f dbp2 dbn2 vdd vdd pmos_lvt nfin=4 $ drives 4 boost legs
Ndb3a dbn3 bdp dbs3 vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Ndb3b dbs3 s3 vss vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Ndb3c dbn3 bdp vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Ndb3d dbn3 s3 vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Ndb3e dbp3 dbn3 vss vss nmos_lvt nfin=8 $ drives 8 boost legs
Ndb3f dbp3 dbn3 vdd vdd pmos_lvt nfin=8 $ drives 8 boost legs
Ngu0a gun0 ugp gus0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu0b gus0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu0c gun0 ugp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu0d gun0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu0e gup0 gun0 vss vss nmos_lvt nfin=2 $ scale enable
Ngu0f gup0 gun0 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngu1a gun1 ugp gus1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu1b gus1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu1c gun1 ugp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu1d gun1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu1e gup1 gun1 vss vss nmos_lvt nfin=2 $ scale enable
Ngu1f gup1 gun1 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngu2a gun2 ugp gus2 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu2b gus2 s2 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu2c gun2 ugp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu2d gun2 s2 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu2e gup2 gun2 vss vss nmos_lvt nfin=2 $ scale enable
Ngu2f gup2 gun2 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngu3a gun3 ugp gus3 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu3b gus3 s3 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngu3c gun3 ugp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu3d gun3 s3 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngu3e gup3 gun3 vss vss nmos_lvt nfin=2 $ scale enable
Ngu3f gup3 gun3 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngd0a gdn0 dgp gds0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd0b gds0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd0c gdn0 dgp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd0d gdn0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd0e gdp0 gdn0 vss vss nmos_lvt nfin=2 $ scale enable
Ngd0f gdp0 gdn0 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngd1a gdn1 dgp gds1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd1b gds1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd1c gdn1 dgp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd1d gdn1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd1e gdp1 gdn1 vss vss nmos_lvt nfin=2 $ scale enable
Ngd1f gdp1 gdn1 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngd2a gdn2 dgp gds2 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd2b gds2 s2 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd2c gdn2 dgp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd2d gdn2 s2 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd2e gdp2 gdn2 vss vss nmos_lvt nfin=2 $ scale enable
Ngd2f gdp2 gdn2 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngd3a gdn3 dgp gds3 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd3b gds3 s3 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngd3c gdn3 dgp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd3d gdn3 s3 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngd3e gdp3 gdn3 vss vss nmos_lvt nfin=2 $ scale enable
Ngd3f gdp3 gdn3 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngb0a gbn0 gbp gbs0 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngb0b gbs0 s0 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngb0c gbn0 gbp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngb0d gbn0 s0 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngb0e gbp0 gbn0 vss vss nmos_lvt nfin=2 $ scale enable
Ngb0f gbp0 gbn0 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngb1a gbn1 gbp gbs1 vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngb1b gbs1 s1 vss vss nmos_lvt nfin=2 $ nand stack of two, scale enable
Ngb1c gbn1 gbp vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngb1d gbn1 s1 vdd vdd pmos_lvt nfin=2 $ nand pull-up, scale enable
Ngb1e gbp1 gbn1 vss vss nmos_lvt nfin=2 $ scale enable
Ngb1f gbp1 gbn1 vdd vdd pmos_lvt nfin=2 $ scale enable
Ngb2a gbn2 gbp gbs2 vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Ngb2b gbs2 s2 vss vss nmos_lvt nfin=4 $ nand stack of two, drives 4 boost legs
Ngb2c gbn2 gbp vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Ngb2d gbn2 s2 vdd vdd pmos_lvt nfin=4 $ nand pull-up, drives 4 boost legs
Ngb2e gbp2 gbn2 vss vss nmos_lvt nfin=4 $ drives 4 boost legs
Ngb2f gbp2 gbn2 vdd vdd pmos_lvt nfin=4 $ drives 4 boost legs
Ngb3a gbn3 gbp gbs3 vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Ngb3b gbs3 s3 vss vss nmos_lvt nfin=8 $ nand stack of two, drives 8 boost legs
Ngb3c gbn3 gbp vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Ngb3d gbn3 s3 vdd vdd pmos_lvt nfin=8 $ nand pull-up, drives 8 boost legs
Ngb3e gbp3 gbn3 vss vss nmos_lvt nfin=8 $ drives 8 boost legs
Ngb3f gbp3 gbn3 vdd vdd pmos_lvt nfin=8 $ drives 8 boost legs

* mirror references
* both references copy the output legs, an on switch over a mirror device,
* so the legs see the reference's gate-source voltage
Nref pb bn vss vss nmos_lvt nfin=4 l=40n $ copies the 10 ua bias unit, 40 nm as in the bias block's diode
Npds pr0 vss vdd vdd pmos_rvt nfin=10 l=40n $ replica of the leg switch
Npd pb pb pr0 vdd pmos_rvt nfin=5 l=40n $ 2 ua a fin, near weak inversion for headroom at 0.55 v
Npms pm0 vss vdd vdd pmos_rvt nfin=10 l=40n $ replica of the leg switch
Npm nb pb pm0 vdd pmos_rvt nfin=5 l=40n $ 10 ua into the nmos reference, at about the middle of the output range
Nnds nn0 vdd vss vss nmos_rvt nfin=10 l=40n $ replica of the leg switch
Nnd nb nb nn0 vss nmos_rvt nfin=5 l=40n $ 2 ua a fin like the pmos side
Cpb pb vss {1p*cfactor} $ absorbs the gate charge of the legs at a zone change
Cnb nb vss {1p*cfactor} $ absorbs the gate charge of the legs at a zone change

* leg gates
* a group's mirror gates are switched between the reference and the rail, so
* an idle leg in the locked zone has its mirror device and its switch both off
Nuitn pb ugp gui vss nmos_lvt nfin=2 $ gate switch for 3 fins
Nuitp pb ugn gui vdd pmos_lvt nfin=2 $ gate switch for 3 fins
Nuio gui ugp vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nuit0n pb gup0 gui0 vss nmos_lvt nfin=2 $ gate switch for 3 fins
Nuit0p pb gun0 gui0 vdd pmos_lvt nfin=2 $ gate switch for 3 fins
Nuio0 gui0 gup0 vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nuit1n pb gup1 gui1 vss nmos_lvt nfin=2 $ gate switch for 6 fins
Nuit1p pb gun1 gui1 vdd pmos_lvt nfin=2 $ gate switch for 6 fins
Nuio1 gui1 gup1 vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nuit2n pb gup2 gui2 vss nmos_lvt nfin=2 $ gate switch for 12 fins
Nuit2p pb gun2 gui2 vdd pmos_lvt nfin=2 $ gate switch for 12 fins
Nuio2 gui2 gup2 vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nuit3n pb gup3 gui3 vss nmos_lvt nfin=3 $ gate switch for 24 fins
Nuit3p pb gun3 gui3 vdd pmos_lvt nfin=3 $ gate switch for 24 fins
Nuio3 gui3 gup3 vdd vdd pmos_lvt nfin=3 $ pulls the mirror gates off
Nubtn pb gbp gub vss nmos_lvt nfin=2 $ gate switch for 15 fins
Nubtp pb gbn gub vdd pmos_lvt nfin=2 $ gate switch for 15 fins
Nubo gub gbp vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nubt0n pb gbp0 gub0 vss nmos_lvt nfin=2 $ gate switch for 15 fins
Nubt0p pb gbn0 gub0 vdd pmos_lvt nfin=2 $ gate switch for 15 fins
Nubo0 gub0 gbp0 vdd vdd pmos_lvt nfin=2 $ pulls the mirror gates off
Nubt1n pb gbp1 gub1 vss nmos_lvt nfin=3 $ gate switch for 30 fins
Nubt1p pb gbn1 gub1 vdd pmos_lvt nfin=3 $ gate switch for 30 fins
Nubo1 gub1 gbp1 vdd vdd pmos_lvt nfin=3 $ pulls the mirror gates off
Nubt2n pb gbp2 gub2 vss nmos_lvt nfin=7 $ gate switch for 60 fins
Nubt2p pb gbn2 gub2 vdd pmos_lvt nfin=7 $ gate switch for 60 fins
Nubo2 gub2 gbp2 vdd vdd pmos_lvt nfin=7 $ pulls the mirror gates off
Nubt3n pb gbp3 gub3 vss nmos_lvt nfin=13 $ gate switch for 120 fins
Nubt3p pb gbn3 gub3 vdd pmos_lvt nfin=13 $ gate switch for 120 fins
Nubo3 gub3 gbp3 vdd vdd pmos_lvt nfin=13 $ pulls the mirror gates off
Nditn nb dgp gdi vss nmos_lvt nfin=2 $ gate switch for 3 fins
Nditp nb dgn gdi vdd pmos_lvt nfin=2 $ gate switch for 3 fins
Ndio gdi dgn vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndit0n nb gdp0 gdi0 vss nmos_lvt nfin=2 $ gate switch for 3 fins
Ndit0p nb gdn0 gdi0 vdd pmos_lvt nfin=2 $ gate switch for 3 fins
Ndio0 gdi0 gdn0 vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndit1n nb gdp1 gdi1 vss nmos_lvt nfin=2 $ gate switch for 6 fins
Ndit1p nb gdn1 gdi1 vdd pmos_lvt nfin=2 $ gate switch for 6 fins
Ndio1 gdi1 gdn1 vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndit2n nb gdp2 gdi2 vss nmos_lvt nfin=2 $ gate switch for 12 fins
Ndit2p nb gdn2 gdi2 vdd pmos_lvt nfin=2 $ gate switch for 12 fins
Ndio2 gdi2 gdn2 vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndit3n nb gdp3 gdi3 vss nmos_lvt nfin=3 $ gate switch for 24 fins
Ndit3p nb gdn3 gdi3 vdd pmos_lvt nfin=3 $ gate switch for 24 fins
Ndio3 gdi3 gdn3 vss vss nmos_lvt nfin=3 $ pulls the mirror gates off
Ndbtn nb gbp gdb vss nmos_lvt nfin=2 $ gate switch for 15 fins
Ndbtp nb gbn gdb vdd pmos_lvt nfin=2 $ gate switch for 15 fins
Ndbo gdb gbn vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndbt0n nb gbp0 gdb0 vss nmos_lvt nfin=2 $ gate switch for 15 fins
Ndbt0p nb gbn0 gdb0 vdd pmos_lvt nfin=2 $ gate switch for 15 fins
Ndbo0 gdb0 gbn0 vss vss nmos_lvt nfin=2 $ pulls the mirror gates off
Ndbt1n nb gbp1 gdb1 vss nmos_lvt nfin=3 $ gate switch for 30 fins
Ndbt1p nb gbn1 gdb1 vdd pmos_lvt nfin=3 $ gate switch for 30 fins
Ndbo1 gdb1 gbn1 vss vss nmos_lvt nfin=3 $ pulls the mirror gates off
Ndbt2n nb gbp2 gdb2 vss nmos_lvt nfin=7 $ gate switch for 60 fins
Ndbt2p nb gbn2 gdb2 vdd pmos_lvt nfin=7 $ gate switch for 60 fins
Ndbo2 gdb2 gbn2 vss vss nmos_lvt nfin=7 $ pulls the mirror gates off
Ndbt3n nb gbp3 gdb3 vss nmos_lvt nfin=13 $ gate switch for 120 fins
Ndbt3p nb gbn3 gdb3 vdd pmos_lvt nfin=13 $ gate switch for 120 fins
Ndbo3 gdb3 gbn3 vss vss nmos_lvt nfin=13 $ pulls the mirror gates off

* up legs
* a leg is a switch at the rail and the mirror device at the output; while
* its gate is off the holder takes the middle node to the opposite rail, so
* the output device sees a gate-source voltage of vout less vdd (up) or of
* -vout (down)
Nuis0 uim0 usn vdd vdd pmos_rvt nfin=6 l=40n $ rail switch, twice the mirror so it drops little
Nuim0 out gui uim0 vdd pmos_rvt nfin=3 l=40n $ one unit at 2 ua a fin
Nuih0 uim0 ugn vss vss nmos_lvt nfin=1 $ holder, sinks the switch leakage
Nuis1 uim1 uin0 vdd vdd pmos_rvt nfin=6 l=40n $ rail switch, twice the mirror so it drops little
Nuim1 out gui0 uim1 vdd pmos_rvt nfin=3 l=40n $ one unit at 2 ua a fin
Nuih1 uim1 gun0 vss vss nmos_lvt nfin=1 $ holder, sinks the switch leakage
Nuis2 uim2 uin1 vdd vdd pmos_rvt nfin=12 l=40n $ rail switch of 2 legs, twice the mirror so it drops little
Nuim2 out gui1 uim2 vdd pmos_rvt nfin=6 l=40n $ 2 legs of one bit, as 2 unit legs in parallel
Nuih2 uim2 gun1 vss vss nmos_lvt nfin=2 $ holder of 2 legs
Nuis4 uim4 uin2 vdd vdd pmos_rvt nfin=24 l=40n $ rail switch of 4 legs, twice the mirror so it drops little
Nuim4 out gui2 uim4 vdd pmos_rvt nfin=12 l=40n $ 4 legs of one bit, as 4 unit legs in parallel
Nuih4 uim4 gun2 vss vss nmos_lvt nfin=4 $ holder of 4 legs
Nuis8 uim8 uin3 vdd vdd pmos_rvt nfin=48 l=40n $ rail switch of 8 legs, twice the mirror so it drops little
Nuim8 out gui3 uim8 vdd pmos_rvt nfin=24 l=40n $ 8 legs of one bit, as 8 unit legs in parallel
Nuih8 uim8 gun3 vss vss nmos_lvt nfin=8 $ holder of 8 legs

* up boost legs
* b = 5: the idle boost legs carry most of the leakage at 0.55 v and
* 0.665 v at ff 125 c, where b = 6 took 9 nA of the 10 nA budget, and the
* fll's tail after the boost goes as 1 / (1 + b)
Nubs0 ubm0 bun vdd vdd pmos_rvt nfin=30 l=40n $ rail switch, twice the mirror so it drops little
Nubm0 boost gub ubm0 vdd pmos_rvt nfin=15 l=40n $ 5 units at 2 ua a fin
Nubh0 ubm0 gbn vss vss nmos_lvt nfin=1 $ holder, sinks the switch leakage
Nubs1 ubm1 ubn0 vdd vdd pmos_rvt nfin=30 l=40n $ rail switch, twice the mirror so it drops little
Nubm1 boost gub0 ubm1 vdd pmos_rvt nfin=15 l=40n $ 5 units at 2 ua a fin
Nubh1 ubm1 gbn0 vss vss nmos_lvt nfin=1 $ holder, sinks the switch leakage
Nubs2 ubm2 ubn1 vdd vdd pmos_rvt nfin=60 l=40n $ rail switch of 2 legs, twice the mirror so it drops little
Nubm2 boost gub1 ubm2 vdd pmos_rvt nfin=30 l=40n $ 2 legs of one bit, as 2 unit legs in parallel
Nubh2 ubm2 gbn1 vss vss nmos_lvt nfin=2 $ holder of 2 legs
Nubs4 ubm4 ubn2 vdd vdd pmos_rvt nfin=120 l=40n $ rail switch of 4 legs, twice the mirror so it drops little
Nubm4 boost gub2 ubm4 vdd pmos_rvt nfin=60 l=40n $ 4 legs of one bit, as 4 unit legs in parallel
Nubh4 ubm4 gbn2 vss vss nmos_lvt nfin=4 $ holder of 4 legs
Nubs8 ubm8 ubn3 vdd vdd pmos_rvt nfin=240 l=40n $ rail switch of 8 legs, twice the mirror so it drops little
Nubm8 boost gub3 ubm8 vdd pmos_rvt nfin=120 l=40n $ 8 legs of one bit, as 8 unit legs in parallel
Nubh8 ubm8 gbn3 vss vss nmos_lvt nfin=8 $ holder of 8 legs

* down legs
Ndis0 dim0 dsp vss vss nmos_rvt nfin=6 l=40n $ rail switch, twice the mirror so it drops little
Ndim0 out gdi dim0 vss nmos_rvt nfin=3 l=40n $ one unit at 2 ua a fin
Ndih0 dim0 dgp vdd vdd pmos_lvt nfin=1 $ holder, sources the switch leakage
Ndis1 dim1 dip0 vss vss nmos_rvt nfin=6 l=40n $ rail switch, twice the mirror so it drops little
Ndim1 out gdi0 dim1 vss nmos_rvt nfin=3 l=40n $ one unit at 2 ua a fin
Ndih1 dim1 gdp0 vdd vdd pmos_lvt nfin=1 $ holder, sources the switch leakage
Ndis2 dim2 dip1 vss vss nmos_rvt nfin=12 l=40n $ rail switch of 2 legs, twice the mirror so it drops little
Ndim2 out gdi1 dim2 vss nmos_rvt nfin=6 l=40n $ 2 legs of one bit, as 2 unit legs in parallel
Ndih2 dim2 gdp1 vdd vdd pmos_lvt nfin=2 $ holder of 2 legs
Ndis4 dim4 dip2 vss vss nmos_rvt nfin=24 l=40n $ rail switch of 4 legs, twice the mirror so it drops little
Ndim4 out gdi2 dim4 vss nmos_rvt nfin=12 l=40n $ 4 legs of one bit, as 4 unit legs in parallel
Ndih4 dim4 gdp2 vdd vdd pmos_lvt nfin=4 $ holder of 4 legs
Ndis8 dim8 dip3 vss vss nmos_rvt nfin=48 l=40n $ rail switch of 8 legs, twice the mirror so it drops little
Ndim8 out gdi3 dim8 vss nmos_rvt nfin=24 l=40n $ 8 legs of one bit, as 8 unit legs in parallel
Ndih8 dim8 gdp3 vdd vdd pmos_lvt nfin=8 $ holder of 8 legs

* down boost legs
Ndbs0 dbm0 bdp vss vss nmos_rvt nfin=30 l=40n $ rail switch, twice the mirror so it drops little
Ndbm0 boost gdb dbm0 vss nmos_rvt nfin=15 l=40n $ 5 units at 2 ua a fin
Ndbh0 dbm0 gbp vdd vdd pmos_lvt nfin=1 $ holder, sources the switch leakage
Ndbs1 dbm1 dbp0 vss vss nmos_rvt nfin=30 l=40n $ rail switch, twice the mirror so it drops little
Ndbm1 boost gdb0 dbm1 vss nmos_rvt nfin=15 l=40n $ 5 units at 2 ua a fin
Ndbh1 dbm1 gbp0 vdd vdd pmos_lvt nfin=1 $ holder, sources the switch leakage
Ndbs2 dbm2 dbp1 vss vss nmos_rvt nfin=60 l=40n $ rail switch of 2 legs, twice the mirror so it drops little
Ndbm2 boost gdb1 dbm2 vss nmos_rvt nfin=30 l=40n $ 2 legs of one bit, as 2 unit legs in parallel
Ndbh2 dbm2 gbp1 vdd vdd pmos_lvt nfin=2 $ holder of 2 legs
Ndbs4 dbm4 dbp2 vss vss nmos_rvt nfin=120 l=40n $ rail switch of 4 legs, twice the mirror so it drops little
Ndbm4 boost gdb2 dbm4 vss nmos_rvt nfin=60 l=40n $ 4 legs of one bit, as 4 unit legs in parallel
Ndbh4 dbm4 gbp2 vdd vdd pmos_lvt nfin=4 $ holder of 4 legs
Ndbs8 dbm8 dbp3 vss vss nmos_rvt nfin=240 l=40n $ rail switch of 8 legs, twice the mirror so it drops little
Ndbm8 boost gdb3 dbm8 vss nmos_rvt nfin=120 l=40n $ 8 legs of one bit, as 8 unit legs in parallel
Ndbh8 dbm8 gbp3 vdd vdd pmos_lvt nfin=8 $ holder of 8 legs

Cw_ub ub vss {cwire}
Cw_db db vss {cwire}
Cw_xun xun vss {cwire}
Cw_xus xus vss {cwire}
Cw_xu xu vss {cwire}
Cw_xdn xdn vss {cwire}
Cw_xds xds vss {cwire}
Cw_xd xd vss {cwire}
Cw_acq acq vss {cwire}
Cw_benb benb vss {cwire}
Cw_bacq bacq vss {cwire}
Cw_bacqs bacqs vss {cwire}
Cw_ru ru vss {cwire}
Cw_rus rus vss {cwire}
Cw_ku ku vss {cwire}
Cw_uqn uqn vss {cwire}
Cw_uqk uqk vss {cwire}
Cw_kickn kickn vss {cwire}
Cw_kis kis vss {cwire}
Cw_uqs uqs vss {cwire}
Cw_uqt uqt vss {cwire}
Cw_zua zua vss {cwire}
Cw_zuc zuc vss {cwire}
Cw_zu1 zu1 vss {cwire}
Cw_zus zus vss {cwire}
Cw_zur zur vss {cwire}
Cw_zuq zuq vss {cwire}
Cw_zub zub vss {cwire}
Cw_zuk zuk vss {cwire}
Cw_zut zut vss {cwire}
Cw_rd rd vss {cwire}
Cw_rds rds vss {cwire}
Cw_kd kd vss {cwire}
Cw_dqn dqn vss {cwire}
Cw_dqs dqs vss {cwire}
Cw_dqt dqt vss {cwire}
Cw_zda zda vss {cwire}
Cw_zdc zdc vss {cwire}
Cw_zd1 zd1 vss {cwire}
Cw_zds zds vss {cwire}
Cw_zdr zdr vss {cwire}
Cw_zdq zdq vss {cwire}
Cw_zdb zdb vss {cwire}
Cw_zdk zdk vss {cwire}
Cw_zdt zdt vss {cwire}
Cw_usn usn vss {cwire}
Cw_uss uss vss {cwire}
Cw_usp usp vss {cwire}
Cw_dsn dsn vss {cwire}
Cw_dss dss vss {cwire}
Cw_dsp dsp vss {cwire}
Cw_bun bun vss {cwire}
Cw_bus1 bus1 vss {cwire}
Cw_bus2 bus2 vss {cwire}
Cw_bup bup vss {cwire}
Cw_bdn bdn vss {cwire}
Cw_bds1 bds1 vss {cwire}
Cw_bds2 bds2 vss {cwire}
Cw_bdp bdp vss {cwire}
Cw_ugn ugn vss {cwire}
Cw_ugs ugs vss {cwire}
Cw_ugt ugt vss {cwire}
Cw_ugp ugp vss {cwire}
Cw_dgn dgn vss {cwire}
Cw_dgs dgs vss {cwire}
Cw_dgt dgt vss {cwire}
Cw_dgp dgp vss {cwire}
Cw_gbn gbn vss {cwire}
Cw_gbs gbs vss {cwire}
Cw_gbp gbp vss {cwire}
Cw_uin0 uin0 vss {cwire}
Cw_uis0 uis0 vss {cwire}
Cw_uip0 uip0 vss {cwire}
Cw_uin1 uin1 vss {cwire}
Cw_uis1 uis1 vss {cwire}
Cw_uip1 uip1 vss {cwire}
Cw_uin2 uin2 vss {cwire}
Cw_uis2 uis2 vss {cwire}
Cw_uip2 uip2 vss {cwire}
Cw_uin3 uin3 vss {cwire}
Cw_uis3 uis3 vss {cwire}
Cw_uip3 uip3 vss {cwire}
Cw_ubn0 ubn0 vss {cwire}
Cw_ubs0 ubs0 vss {cwire}
Cw_ubp0 ubp0 vss {cwire}
Cw_ubn1 ubn1 vss {cwire}
Cw_ubs1 ubs1 vss {cwire}
Cw_ubp1 ubp1 vss {cwire}
Cw_ubn2 ubn2 vss {cwire}
Cw_ubs2 ubs2 vss {cwire}
Cw_ubp2 ubp2 vss {cwire}
Cw_ubn3 ubn3 vss {cwire}
Cw_ubs3 ubs3 vss {cwire}
Cw_ubp3 ubp3 vss {cwire}
Cw_din0 din0 vss {cwire}
Cw_dis0 dis0 vss {cwire}
Cw_dip0 dip0 vss {cwire}
Cw_din1 din1 vss {cwire}
Cw_dis1 dis1 vss {cwire}
Cw_dip1 dip1 vss {cwire}
Cw_din2 din2 vss {cwire}
Cw_dis2 dis2 vss {cwire}
Cw_dip2 dip2 vss {cwire}
Cw_din3 din3 vss {cwire}
Cw_dis3 dis3 vss {cwire}
Cw_dip3 dip3 vss {cwire}
Cw_dbn0 dbn0 vss {cwire}
Cw_dbs0 dbs0 vss {cwire}
Cw_dbp0 dbp0 vss {cwire}
Cw_dbn1 dbn1 vss {cwire}
Cw_dbs1 dbs1 vss {cwire}
Cw_dbp1 dbp1 vss {cwire}
Cw_dbn2 dbn2 vss {cwire}
Cw_dbs2 dbs2 vss {cwire}
Cw_dbp2 dbp2 vss {cwire}
Cw_dbn3 dbn3 vss {cwire}
Cw_dbs3 dbs3 vss {cwire}
Cw_dbp3 dbp3 vss {cwire}
Cw_gun0 gun0 vss {cwire}
Cw_gus0 gus0 vss {cwire}
Cw_gup0 gup0 vss {cwire}
Cw_gun1 gun1 vss {cwire}
Cw_gus1 gus1 vss {cwire}
Cw_gup1 gup1 vss {cwire}
Cw_gun2 gun2 vss {cwire}
Cw_gus2 gus2 vss {cwire}
Cw_gup2 gup2 vss {cwire}
Cw_gun3 gun3 vss {cwire}
Cw_gus3 gus3 vss {cwire}
Cw_gup3 gup3 vss {cwire}
Cw_gdn0 gdn0 vss {cwire}
Cw_gds0 gds0 vss {cwire}
Cw_gdp0 gdp0 vss {cwire}
Cw_gdn1 gdn1 vss {cwire}
Cw_gds1 gds1 vss {cwire}
Cw_gdp1 gdp1 vss {cwire}
Cw_gdn2 gdn2 vss {cwire}
Cw_gds2 gds2 vss {cwire}
Cw_gdp2 gdp2 vss {cwire}
Cw_gdn3 gdn3 vss {cwire}
Cw_gds3 gds3 vss {cwire}
Cw_gdp3 gdp3 vss {cwire}
Cw_gbn0 gbn0 vss {cwire}
Cw_gbs0 gbs0 vss {cwire}
Cw_gbp0 gbp0 vss {cwire}
Cw_gbn1 gbn1 vss {cwire}
Cw_gbs1 gbs1 vss {cwire}
Cw_gbp1 gbp1 vss {cwire}
Cw_gbn2 gbn2 vss {cwire}
Cw_gbs2 gbs2 vss {cwire}
Cw_gbp2 gbp2 vss {cwire}
Cw_gbn3 gbn3 vss {cwire}
Cw_gbs3 gbs3 vss {cwire}
Cw_gbp3 gbp3 vss {cwire}
Cw_pr0 pr0 vss {cwire}
Cw_pb pb vss {cwire}
Cw_pm0 pm0 vss {cwire}
Cw_nn0 nn0 vss {cwire}
Cw_nb nb vss {cwire}
Cw_gui gui vss {cwire}
Cw_gui0 gui0 vss {cwire}
Cw_gui1 gui1 vss {cwire}
Cw_gui2 gui2 vss {cwire}
Cw_gui3 gui3 vss {cwire}
Cw_gub gub vss {cwire}
Cw_gub0 gub0 vss {cwire}
Cw_gub1 gub1 vss {cwire}
Cw_gub2 gub2 vss {cwire}
Cw_gub3 gub3 vss {cwire}
Cw_gdi gdi vss {cwire}
Cw_gdi0 gdi0 vss {cwire}
Cw_gdi1 gdi1 vss {cwire}
Cw_gdi2 gdi2 vss {cwire}
Cw_gdi3 gdi3 vss {cwire}
Cw_gdb gdb vss {cwire}
Cw_gdb0 gdb0 vss {cwire}
Cw_gdb1 gdb1 vss {cwire}
Cw_gdb2 gdb2 vss {cwire}
Cw_gdb3 gdb3 vss {cwire}
Cw_uim0 uim0 vss {cwire}
Cw_uim1 uim1 vss {cwire}
Cw_uim2 uim2 vss {2*cwire}
Cw_uim4 uim4 vss {4*cwire}
Cw_uim8 uim8 vss {8*cwire}
Cw_ubm0 ubm0 vss {cwire}
Cw_ubm1 ubm1 vss {cwire}
Cw_ubm2 ubm2 vss {2*cwire}
Cw_ubm4 ubm4 vss {4*cwire}
Cw_ubm8 ubm8 vss {8*cwire}
Cw_dim0 dim0 vss {cwire}
Cw_dim1 dim1 vss {cwire}
Cw_dim2 dim2 vss {2*cwire}
Cw_dim4 dim4 vss {4*cwire}
Cw_dim8 dim8 vss {8*cwire}
Cw_dbm0 dbm0 vss {cwire}
Cw_dbm1 dbm1 vss {cwire}
Cw_dbm2 dbm2 vss {2*cwire}
Cw_dbm4 dbm4 vss {4*cwire}
Cw_dbm8 dbm8 vss {8*cwire}
.ends
