.subckt cp up dn en dz_sel out boost upq dnq vdd vss bn

* exclusive parts
Nubn ub up vss vss nmos_lvt nfin=2 $ unit logic inverter
Nubp ub up vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Ndbn db dn vss vss nmos_lvt nfin=2 $ unit logic inverter
Ndbp db dn vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nxua xun up xus vss nmos_lvt nfin=2 $ nand stack of two
Nxub xus db vss vss nmos_lvt nfin=2 $ nand stack of two
Nxuc xun up vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxud xun db vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxue xu xun vss vss nmos_lvt nfin=2 $ unit logic inverter
Nxuf xu xun vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nxda xdn dn xds vss nmos_lvt nfin=2 $ nand stack of two
Nxdb xds ub vss vss nmos_lvt nfin=2 $ nand stack of two
Nxdc xdn dn vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxdd xdn ub vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nxde xd xdn vss vss nmos_lvt nfin=2 $ unit logic inverter
Nxdf xd xdn vdd vdd pmos_lvt nfin=2 $ unit logic inverter

* zone select
Nacqn acq dz_sel vss vss nmos_lvt nfin=2 $ drives four ramp gates
Nacqp acq dz_sel vdd vdd pmos_lvt nfin=2 $ drives four ramp gates

* up pulse-width filter
* the ramp node is precharged while the exclusive pulse is low and discharged
* by bias-unit currents while it is high, so only pulses longer than the ramp
* reach the output and a glitch leaves no memory once precharged again
Nrup ru xu vdd vdd pmos_lvt nfin=2 $ fast precharge between pulses
Nrus ru xu rus vss nmos_lvt nfin=2 $ series switch, well above the limiter current
Nrul rus nb vss vss nmos_rvt nfin=1 l=40n $ locked zone, one bias unit of 1.25 ua
Nrua rus acq rua vss nmos_lvt nfin=2 $ adds the acquire limiter
Nrub rua nb vss vss nmos_rvt nfin=5 l=40n $ acquire zone, six units in all
Cru ru vss {2.2f*cfactor} $ sets the locked zone with one unit
Nkun ku ru vss vss nmos_lvt nfin=2 $ ramp threshold
Nkup ku ru vdd vdd pmos_lvt nfin=2 $ ramp threshold
Nqua uqn xu uqs vss nmos_lvt nfin=2 $ nand stack of two
Nqub uqs ku vss vss nmos_lvt nfin=2 $ nand stack of two
Nquc uqn xu vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqud uqn ku vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqun upq uqn vss vss nmos_lvt nfin=4 $ drives the switch logic and the flag
Nqup upq uqn vdd vdd pmos_lvt nfin=4 $ drives the switch logic and the flag

* down pulse-width filter
Nrdp rd xd vdd vdd pmos_lvt nfin=2 $ fast precharge between pulses
Nrds rd xd rds vss nmos_lvt nfin=2 $ series switch, well above the limiter current
Nrdl rds nb vss vss nmos_rvt nfin=1 l=40n $ locked zone, one bias unit of 1.25 ua
Nrda rds acq rda vss nmos_lvt nfin=2 $ adds the acquire limiter
Nrdb rda nb vss vss nmos_rvt nfin=5 l=40n $ acquire zone, six units in all
Crd rd vss {2.2f*cfactor} $ sets the locked zone with one unit
Nkdn kd rd vss vss nmos_lvt nfin=2 $ ramp threshold
Nkdp kd rd vdd vdd pmos_lvt nfin=2 $ ramp threshold
Nqda dqn xd dqs vss nmos_lvt nfin=2 $ nand stack of two
Nqdb dqs kd vss vss nmos_lvt nfin=2 $ nand stack of two
Nqdc dqn xd vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nqdd dqn kd vdd vdd pmos_lvt nfin=2 $ nand pull-up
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
Nbuc bus2 acq vss vss nmos_lvt nfin=3 $ nand stack of three
Nbud bun upq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbue bun en vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbuf bun acq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbug bup bun vss vss nmos_lvt nfin=2 $ unit logic inverter
Nbuh bup bun vdd vdd pmos_lvt nfin=2 $ unit logic inverter
Nbda bdn dnq bds1 vss nmos_lvt nfin=3 $ nand stack of three
Nbdb bds1 en bds2 vss nmos_lvt nfin=3 $ nand stack of three
Nbdc bds2 acq vss vss nmos_lvt nfin=3 $ nand stack of three
Nbdd bdn dnq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbde bdn en vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbdf bdn acq vdd vdd pmos_lvt nfin=2 $ nand pull-up
Nbdg bdp bdn vss vss nmos_lvt nfin=2 $ unit logic inverter
Nbdh bdp bdn vdd vdd pmos_lvt nfin=2 $ unit logic inverter

* mirror references
Nref pb bn vss vss nmos_lvt nfin=4 $ copies the 10 ua bias unit
Npd pb pb vdd vdd pmos_rvt nfin=8 l=40n $ 1.25 ua a fin keeps the outputs in weak inversion
Npm nb pb vdd vdd pmos_rvt nfin=8 l=40n $ 10 ua into the nmos reference
Nnd nb nb vss vss nmos_rvt nfin=8 l=40n $ 1.25 ua a fin like the pmos side
Cpb pb vss {500f*cfactor} $ absorbs the gate charge of the switched outputs
Cnb nb vss {500f*cfactor} $ absorbs the gate charge of the switched outputs

* up outputs
* the output gates are switched between the mirror node and the rail, so a
* single device sits between each rail and the output
Nutn pb usp gu vss nmos_lvt nfin=4 $ gate switch, settles gu within 20 ps
Nutp pb usn gu vdd pmos_lvt nfin=4 $ gate switch, settles gu within 20 ps
Nuof gu usp vdd vdd pmos_lvt nfin=4 $ pulls the output gate off
Nup out gu vdd vdd pmos_rvt nfin=40 l=40n $ 5 times npd for 50 ua
Nbtn pb bup gbu vss nmos_lvt nfin=8 $ gate switch for the larger boost gate
Nbtp pb bun gbu vdd pmos_lvt nfin=8 $ gate switch for the larger boost gate
Nbof gbu bup vdd vdd pmos_lvt nfin=8 $ pulls the boost gate off
Nbup boost gbu vdd vdd pmos_rvt nfin=160 l=40n $ 20 times npd for 200 ua

* down outputs
Ndtn nb dsp gd vss nmos_lvt nfin=4 $ gate switch, settles gd within 20 ps
Ndtp nb dsn gd vdd pmos_lvt nfin=4 $ gate switch, settles gd within 20 ps
Ndof gd dsn vss vss nmos_lvt nfin=4 $ pulls the output gate off
Ndn out gd vss vss nmos_rvt nfin=40 l=40n $ 5 times nnd for 50 ua
Nbtq nb bdp gbd vss nmos_lvt nfin=8 $ gate switch for the larger boost gate
Nbtr nb bdn gbd vdd pmos_lvt nfin=8 $ gate switch for the larger boost gate
Nbof2 gbd bdn vss vss nmos_lvt nfin=8 $ pulls the boost gate off
Nbdn boost gbd vss vss nmos_rvt nfin=160 l=40n $ 20 times nnd for 200 ua

Cw_ub ub vss {cwire}
Cw_db db vss {cwire}
Cw_xun xun vss {cwire}
Cw_xus xus vss {cwire}
Cw_xu xu vss {cwire}
Cw_xdn xdn vss {cwire}
Cw_xds xds vss {cwire}
Cw_xd xd vss {cwire}
Cw_acq acq vss {cwire}
Cw_ru ru vss {cwire}
Cw_rus rus vss {cwire}
Cw_rua rua vss {cwire}
Cw_ku ku vss {cwire}
Cw_uqn uqn vss {cwire}
Cw_uqs uqs vss {cwire}
Cw_rd rd vss {cwire}
Cw_rds rds vss {cwire}
Cw_rda rda vss {cwire}
Cw_kd kd vss {cwire}
Cw_dqn dqn vss {cwire}
Cw_dqs dqs vss {cwire}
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
Cw_pb pb vss {cwire}
Cw_nb nb vss {cwire}
Cw_gu gu vss {cwire}
Cw_gbu gbu vss {cwire}
Cw_gd gd vss {cwire}
Cw_gbd gbd vss {cwire}
.ends
