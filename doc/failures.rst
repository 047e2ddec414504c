Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix that went into the tree.

Operating point of the joined deck
----------------------------------

The whole deck and the block benches that hold the sampler or kit flip-flops did not find a DC operating point. The shorted dummy switches of the sampler leave BSIM-CMG's inner nodes badly conditioned, and the kit flip-flops have no unique DC state at ff -40 C. Every transient now starts from ``uic`` with the filter, the ring and the bias mirrors given initial conditions, and warnings of a singular matrix during gmin stepping no longer void a run, because only the final state of the analysis matters.

Simulation time of the transistor loop
--------------------------------------

With a 1.25 ps step limit the whole deck needed about 19 ms of CPU a step, so 220 ns would have taken about 70 minutes a corner. The counter and the PFD of extracted kit cells took a third of it. The step limit is 2.5 ps, 100 points a cycle at 4 GHz, which brought the run to about 26 minutes.

Bias reference
--------------

A 3.3 kΩ resistor in the constant-gm reference gave 26 µA against the 10 µA unit that gm, the pulser and the charge pump assume. The resistor is 6.3 kΩ.

Sampler window and pulser start
-------------------------------

With 0.3 fF on each stage of the window chain the window was 27 ps at TT. The stage loads are 0.75 fF. A six-stage start chain in the pulser left only 13 ps between the window's close and the gm pulse at ff, so the chain has eight stages and the margin is 30 ps or more.

PFD reset overlap
-----------------

The kit's DFFASRHQNx1 flip-flops give a reset overlap of 76 to 152 ps over the corners, about twice the 50 ps that the plan assumed. A dead zone of 60 to 80 ps would have let every cycle's overlap through. The acquire zone comes from the same bias ramp as the locked zone and sits at 1.2 to 1.7 times the overlap, 117 to 169 ps. Longer reset chains only added overlap.

Charge pump mirrors
-------------------

A long-channel limiter (l = 500 nm) in the pulse-width filter spread the locked zone by three times from ss to ff. The limiters are fed from the bias-unit mirror, and both zones follow the bias current and cfactor. The 500 fF mirror decaps took about 20 ns to settle from a zero start, so they return to vss and the benches give their nodes initial conditions.

Gain of the first ring
----------------------

The first ring runs at 4 GHz in band 3 at TT with K_VCO of 2.3 to 2.7 GHz/V, about twice the plan's 1 to 1.4 GHz/V, with 1.0 GHz/V at ss and 4.5 to 5 GHz/V at ff, and a differential amplitude of 0.25 V. With the trim centred on the nominal gm the loop gain would have been three times nominal at TT, and the bandwidth at N = 12 was 17 MHz even at the lowest code. The trim now runs from an eighth of full scale (code 0) to full scale (code 7), and the code is chosen from the measured K_VCO, amplitude, gm·Tp and rfactor.

gm against the ring's common mode
---------------------------------

The first gm had a PMOS input pair, as the plan asked for a ring common mode of 0.3 to 0.4 V. The slvt cross-coupled loads put the common mode at 0.50 to 0.57 V at 4 GHz, 0.16 to 0.2 V under the supply, so the pair's tails had no headroom. Its bench drove the inputs at 0.35 V and gave 12.6 fC/V of gm·Tp, while at the ring's 0.54 V it gave 8.5 fC/V and at 0.58 V only 2.1 fC/V. In the first closed loop with a low trim code the transistors delivered about half the charge of the model and did not lock within 120 ns. gm has an NMOS lvt input pair with PMOS diode loads, which keeps 9.3 to 13.9 fC/V at full scale from 0.37 to 0.58 V at TT, and every bench drives gm at the common mode that the ring bench measures.

Placement of the lock row's start
---------------------------------

The first loop runs started 76 to 78 degrees, not 90, from the settled phase. The ring was placed against the sampling instant alone, and two things were missed. The hold capacitors started at 0 V, so the first sampling window kicked the ring by 12 ps, and the settled phase carries a static offset from gm's input offset and the slow C1 tail. The hold nodes now start at the ring's common mode, the vctrl start is set so that it is still 10 mV above C1 at the first edge after the R1-C2 relaxation, and short open-loop runs move the reference until the error expected from the sampling instant, the measured gm offset and the model's settling is 90 degrees. The runs then start 92 to 98 degrees from the settled phase. The rest of the offset comes from leakage into the filter (60 nA from the disabled boost output at ss), which the model does not carry, so every corner starts a little beyond the row's 90 degrees and the log gives the start that was run.

Large-signal model
------------------

gm compresses by 12 to 23% at ±0.3 V of held difference and the ring's difference is not a sine. A model that took gm's measured charge curve and the ring's measured shape agreed better at tt (6.6% against 18.7%) but worse at ff (30% against 12%), so the loop bench keeps the sine and the small-signal gm, which meet the agreement row at every corner.

Gain calibration against R·C
----------------------------

The plan measured K_VCO and the R·C product on chip and assumed that A·gm·Tp·R1 goes as R·C. The block figures of the first loop at tt, ss and ff show otherwise. gm follows 1/R (17 to 19 µS at ss, 21 to 23 at tt and 27 to 28 at ff at full scale), so gm·R1 holds, but Tp moves only from 0.41 ns at ff to 0.54 ns at ss against an R·C spread of 0.64 to 1.44, because the pulser's ramp runs to an inverter threshold that moves with the process. Dividing by a measured R·C would have spread the loop gain by 2.5:1 where K_VCO alone leaves 1.8:1. The gain route measures Tp instead, with a copy of the pulser's ramp 1280 times slower, and K_VCO for each divide. On the first loop's figures this leaves ±12% of loop gain to the ring's amplitude, which is taken from the design by divide.

K_VCO between the bands of N = 12 and N = 20 is not linear in N (2.3 to 3.4 GHz/V at tt with the middle divides lowest), so an interpolation from two divides misread it by up to 24%. Every divide is counted.

Hand-off on frequency alone
---------------------------

A per-cycle emulation of the sequencer around ``model/chip.py`` with the first loop's band tables and the measured pump (45 µA and four times that as boost at tt) handed off on frequency (one 16-cycle window within ±1 and no change of flag polarity for 16 cycles) 60 to 100 ns after acquisition began. At that point vctrl was right but C1 was 30 to 40 mV short, held up by the pump's proportional drop across R1. The sampling loop corrects C1 only with the R1·C1 time constant (600 ns at tt), so the error stayed above 10 ps for 1.7 to 10 µs.

Waiting for the flags to stay quiet for 16 cycles fixed C1 to within a millivolt, but a lag that only crosses the 280 ps acquire zone also leaves the flags quiet for 16 cycles when up to 20 MHz of error remains. After such a hand-off the divided edge drifted out of the locked zone, and the pump in its locked zone and the sampling loop held each other at a 60 ps error with a pulse every cycle. The hand-off now also needs the sum of four windows (64 cycles, ±8 MHz at 5 GHz) within ±1 of its target, and 8 quiet cycles. The emulation then gave no such deadlock over 72 relock cases at tt, ss and ff, with relock 0.94 µs at tt, 0.72 µs at ff and 1.7 µs at ss.

Acquisition at ss
-----------------

At ss the bands of 4 to 5 GHz have a K_VCO of 0.6 to 1.0 GHz/V, and with the fixed 45 µA pump the FLL is underdamped (ζ about 0.9) with a slow mode of 110 to 170 ns, so the hand-off comes 0.8 to 1.3 µs after the divide change. In the same emulation, a pump that follows the gain code (300 µA at full scale) with an eight-fold boost kept ζ between 1.1 and 1.7 at every corner and relocked within 0.82 µs in all 54 cases. Its boost devices would leak about 0.8 µA into C1 at ss when off, more than the sampling loop can hold, so that pump needs a series switch or a higher threshold in its boost path before it can be built. It is not in the transistor netlist, and every relock figure comes from the pump that is.

Relock through the logic's closure
----------------------------------

The RTL closed around each corner's own block figures gave the relock row in three recorded attempts. With the hand-off on one window and flag polarity (the plan's rule) the emulation relocked in 1.7 to 10 µs. With 16 quiet cycles it took up to 1.6 µs at ss, with occasional deadlocks of the pump and the sampling loop. With four windows and 8 quiet cycles the closure gave 1088 ns at tt and 1452 ns at ss. Four quiet cycles gave 972 and 1292 ns, and two gave 868 and 1128 ns but let a dead gm at N = 20 reach a lock flag, so the logic keeps four. The fresh count of the search now runs while the counter is held in reset, which leaves 928 ns at tt, 720 ns at ff and 1148 ns at ss. At ss the FLL alone takes about 800 ns after the search, and the row stays open until the pump is rebuilt.

Ring start from the enable
--------------------------

The first start bench solved the operating point with vco_en low, which gave no solution (NaN) at ss -40 C in band 15. The bench now ramps the supply with vco_en low and raises the enable 3 ns later, with no initial condition on the ring. Every band-0 and band-15 case at the corners and the crossings then starts within 1.7 ns. The ring itself was not changed for this.

I/Q skew from the output buffers
--------------------------------

With threshold mismatch of 20 mV over the square root of the fins, the output buffers' DC-coupled second stage turned the first stage's trip-point offset into duty-cycle skew, equal and opposite on the two edges, up to 5.2 degrees at ss. The first stage has 4 fins in place of 2, and the second stage is AC-coupled (20 fF) and self-biased (80 kΩ), so the buffers now add 0.8 to 1.3 degrees at ff.

Latched PFD at the counter's release
------------------------------------

With the charge pump armed in the loop run, the counter's output edge at power-up left the PFD latched in down. The latched pump sank 283 fC, pulled vctrl 332 mV under C1 and left the divided edge 585 ps late, so the pump fired every cycle. The run now releases the counter so that its first divided edge falls on the second reference edge and enables the pump after that pair. The divided edge then sits 129 to 135 ps after the reference at tt, inside the locked dead zone, with no qualified pulse.

Window comparator latches in transient
--------------------------------------

ngspice could not leave the balanced operating point of the comparator's set-reset latches and stopped with a time step too small. The window bench and the whole deck set the latch outputs with an initial condition, and the window bench keeps a 5 ps step limit, because steps of 10 ps and more lost convergence in the latches.

Reference buffer noise at ff
----------------------------

The jitter estimate's edge run of the reference buffer, loaded by a kit flip-flop, did not converge at ff -40 C. The runs now leave the flip-flop out and put 1 fF more on the 4 fF load in its place.

Window bench over the corners
-----------------------------

The first window bench swept the held difference ±20 mV about the nominal edge and solved an operating point first. At ss 125 C the edge lay at the start of the sweep, where the decisions changed three times, and at ff -40 C the operating point failed, then a 5 ps step lost convergence and the edges lay beyond the sweep. The window spreads from 89.5 mV at ss to 120.2 mV at ff at N = 16. The bench now starts at rest, sweeps ±50 mV in 40 decisions with 3 ps steps, and finds one clean edge at every corner.

Model agreement at tt with the rescaled ring
--------------------------------------------

With the ring core sixteen times the first cut, the transistor loop at tt settled faster than the model: the phase error was -14.6 ps at 44 ns against -36.1 ps in the model, and the agreement was 32.4% against the 20% row (CI at 6824bc2), 61.1% at ff and 3.9% at ss. Each detector characteristic that the loop bench offers missed at tt and ff. The transistor run also ended on a slow tail of +2.5 ps at tt and +5.4 ps at ff that the model did not have.

The cause was the lock search, not the loop. The deck's start from rest kicks vctrl by 1 to 3 mV, which relaxes through R1 against C2 in 5 ns, so over the 3 to 8 ns of each search run vctrl sat about 1.1 mV (tt) above the voltage that the search credited with the measured frequency. With K_VCO of 2.9 GHz/V at tt and 5.9 GHz/V at ff, C1 started 3 to 6 MHz short of lock. The loop then carried a frequency step on top of the phase step, the proportional path held the phase about 13 ps off while C1 slowly charged, and that offset was read as faster settling against the run's last cycles. The closed-loop ring gave 4.0000 GHz at 349.0 mV at tt, and the search had put C1 at 347.9 mV.

The search now pairs each frequency with vctrl's mean over the same cycles (``obeliq.measure.tuning_point``) and returns the voltage at which the fit gives 4 GHz, and the model starts from the filter state that the transistor run has at its first edge. At ff (loop bench at 545768c) the tail is gone, lock takes 76 ns against 136, and the transistor loop settles slower than the model with the held characteristic (49.8%) and with the sine (42.9%), but within 2.0% of the model with the gm charge characteristic. That characteristic is the held voltage through gm's measured transfer, so it carries gm's compression of 12 to 23% at ±0.3 V of held difference, which the other two leave out. The loop bench therefore compares the model with the charge characteristic. In the whole CI run at f0b6a6c the agreement is 2.28% at tt, 3.80% at ss and 2.00% at ff, and lock takes 68, 48 and 76 ns.


Time of the lock run in CI
--------------------------

With the rescaled ring the whole deck's lock run of 220 ns took about 38 minutes a corner in CI, and the loop bench about 54, so the whole sign-off ran 79 minutes. The 2.5 ps step limit bound 99% of the steps, and a 5 ps limit stopped with a time step too small at the start. The ring needs about 100 points a cycle to hold its frequency, so the step cannot grow while the ring is transistors. The specification's two runs now take the place of the whole-deck run. The settling run replaces the ring, both div2, the c2c, the counter and the output buffers by B-sources fitted to the whole deck's last lock-search run (the ring's Fourier shape on five harmonics, K_VCO about the lock voltage, the dclk phase and the counter's delay), keeps every other block as transistors and runs the lock row's start for 220 ns. The locked run takes ten reference cycles of the whole transistor deck from the lock voltage with the ring 4 ps late, and gives the count, the sign of the correction, spur, power and the pump's charge.

A behavioural ring holds its frequency at any step, so the settling run was first tried at 5 ps. It stopped on its time step in three ways. From a supply step it failed at 1 to 13 ps into the run, so the behavioural deck's supply rises over 1 ns, 8 ns before the first edge. A qualified pulse of the pump failed while the divided phase was far from lock. At ff -40 C it failed at the reference edges (at 9.1 to 9.2 ns and later near 23 and 27 ns, the simulator naming ref_in), at 5 ps and at 4 ps, with the gear method, with a tighter reltol, with rshunt, with 10 or 50 Ω behind the B-sources and with the divided clock held low until the counter's release. The settling run therefore keeps the whole deck's 2.5 ps limit. Without the ring's and the dividers' devices it still runs 220 ns in about 14 minutes under the load of CI, against 38 for the whole deck. The divided clock is held low until 3 ns after the first reference edge, as the counter is held in reset, and the pump is enabled after the second pair. The supply ramp takes about 1.7 mV off vctrl before the first edge, so the placement sets the start's aim from the excess that it finds and then moves the ring's start phase, which shifts the first error exactly.

Bench bound on the time to fail
-------------------------------

The logic bench checked the cycle at which no_band and dead_gm reach fail against a bound typed from the sequencer's time-outs, and its copy gave the settle time-out as 256 cycles where the RTL has 512. The bound was loose enough that both cases passed, so the copy hid the difference. The bench now reads the parameters of ``rtl/obeliq_ctrl.sv`` (``benches/logic/sequence.py``) and counts the bound from the enable write, with the preset and the search after a missed preset in each of the three attempts.

Relock after the predicted preset
---------------------------------

After a predicted preset the ring is usually within a MHz of its target, but the counter's first divided edge lands 0.1 to 0.7 ns after the reference edge, because the phase of dclk at the release is random. That lag lies outside the acquire zone (140 ps at tt, 160 ps at ss), so every relock began with a phase pull-in by the pump, and with the boost running the same pulses put the boost's charge on C1 as well. With an eightfold boost C1 was left 3 to 6 MHz off once the phase was in. The sampling loop works that off only with R1·C1 (600 ns at tt, 860 ns at ss), so the relock waited on the loop's tail and varied with the lag. The sequencer now raises ``boost_en`` 16 reference cycles after the release of ``rstn``, and the pump's boost runs only while ``boost_en`` is high and ``dz_sel`` low, so the pull-in moves vctrl alone. On the chip model with an eightfold boost the corner runs then relocked in 372 to 624 ns at tt and 416 to 612 ns at ss over first lags of 0.1 to 0.7 ns.

With the transistor pump (boost 5.0 times the pump, 90 µA at full scale at ss) and the measured levels, the model bench at 37c57c0 gives 416 to 720 ns at tt and 484 to 1224 ns at ss over the same lags, and the logic bench's 40 spread start phases give 352 to 820 ns at tt and 388 to 1084 ns at ss. The relock row therefore still misses at ss, at lags of 0.5 and 0.7 ns from 16 to 20. The pulses that pull the divided edge in go into vctrl only, but their charge still ends on C1 through R1, which leaves C1 about L·f/(K·R1·C1) off for a pull of L, so 4 mV (4.7 MHz) at ss for 0.5 ns at 5 GHz with K of 0.72 GHz/V. A trace of the 0.7 ns case shows the hand-off with C1 4.7 MHz off and an error that stays over 10 ps until 1224 ns. The logic bench's own hand-off check gave at most 0.37 MHz over its spread phases, which does not agree with that trace and is still to be reconciled.

A copy of the chip model that holds C1 at its preset level for the first 16 cycles after the release, while vctrl is free, relocked in 544 to 884 ns at ss and 620 to 752 ns at tt over the same lags (the closure at 2f47315, model only, not built). That points to the next step: keep C1's preset switch closed through the pull-in and open only the one on vctrl, so that the pull-in leaves C1 where the prediction put it.

That step was built and run but not kept. The filter's vctrl switch got its own gate (preset and not pull), the top level a pull input, and the sequencer raised pull with rstn at the release and dropped it with the preset when the boost started. With a hold of 24 cycles the closure relocked in 556 to 900 ns at ss and 484 to 744 ns at tt over first lags of 0.1 to 0.7 ns, so the row would be met with about 100 ns to spare. Two cases of the logic bench then failed. A dead gm at N = 16 reached the lock flag, because the FLL now leaves the ring so close to its frequency that a ring without gm stays inside the near window for 256 cycles, and the relocks from 40 spread phases with a prediction 50 MHz high took up to 1224 ns at ss. The hold therefore waits for a positive check that the sampling loop corrects an error before lock is flagged.

The hold is now built (``pull`` in ``circuits/lpf.sp``, the top level and the sequencer) together with that check. After 16 cycles of ``near`` in settle the logic gives one pump pulse of 400 ps at the divide's scale, which moves the phase 43 to 61 ps out of a window of ±11 to ±16 ps, and requires ``near`` to fall within 8 cycles and to return within 64 before the 256-cycle count (``doc/logic.rst``). A kick at every lock cost 70 to 110 ns of relock at ss, with the worst lag at 972 to 1036 ns for kicks after 1 to 16 cycles of ``near``, because the kick lands after the loop has settled and adds its own 10 to 14 cycles of recovery. The check therefore runs once after each start and each failure, and a divide change from locked relies on the lock before it. The corner closure then relocks in 556 to 904 ns at ss and 484 to 744 ns at tt. The kick is not yet in the pump circuit, so the check runs in the RTL and the model only.

The model bench at ss on this tree (``OBELIQ_CORNER=ss python3 benches/loop.py model``, filter blocks with ``pull`` tied low) gives relock_ns 904, cold_start_ns 4104, bandwidth 9.33 to 11.70 MHz over the divides and peaking at most 0.21 dB. The model bench was not run at tt or ff, and ff was not run in the closure either.
The logic bench's relocks from 40 spread phases still reach 1032 to 1224 ns at ss (1224 ns with a prediction 50 MHz high), which was not traced in the chip model and remains open.

Preset levels and the open preset switches
------------------------------------------

The divider of the first preset switched its head and its two step shunts with slvt devices of 48 fins. At ss 125 C their leakage when off held vmid at 525 mV outside preset, against the 352 mV of the hold divider in bias.sp, and the open filter switches (lvt, 20 fins) leaked 3.4 nA into vctrl and C1 at 0.2 V. With vmid at its ratio the lvt PMOS of those switches would have leaked about 5.6 nA at 0.55 V. The preset string's head is an sram PMOS and its foot an rvt NMOS, whose leakages nearly cancel when hot, the hold divider draws 6 µA in place of 1.2 µA, and the filter switches are lvt NMOS and sram PMOS. At 0.55 V about a quarter of what remains is gate leakage of the NMOS switches, which does not fall with temperature.

A 28-unit string of 700 Ω behind head and foot switches of about 9 Ω put the end levels 4.5 mV off at tt. The end resistors are now short by the switches' resistance at tt, and the switches are wide enough (3600 and 3000 fins) that their spread over the corners and rfactor moves a level by at most about 2.4 mV.

The levels run holds 17 copies of the string and took 8.5 minutes with the transient's 50 ps print step as its step limit. With a 1 ns limit it takes 45 s.

At ss -40 C the preset decks lost convergence in the first 5 ps of their start from rest, at the bias core's start-up node, once the string's wide switches were in the deck. Initial conditions on the bias mirrors and a 0.5 ns supply ramp did not help. The gear method started, but then lost convergence at vmid within 100 ps of the preset's release at every corner, when the taps and the filter switches open together and leave vmid on little more than the off devices' charge. With 0.1 fF from every node to ground (cshunt) the trapezoidal method starts at every corner. The release still lost convergence at vmid at tt with code 15 and a 50 ps step limit, and ran with 5 or 20 ps, or with rvt in place of the sram PMOS of the C1 switch, but not with 100 fF on vmid. The preset run to a level has a 20 ps step limit and releases at 250 ns. The levels run, with no filter, instead lost convergence in a kit NAND at tt with the shunts, so it keeps the gear method. With gear it runs at tt, ss, ff and at ff 125 C and ff with rfactor 1.2. At ss -40 C and 0.665 V it stopped after 7 ps with a time step too small at an internal gate node of a kit AND3 in the decoder (``xlevels_idle.xhigh0.n_m0_g``). The decoder is now made of the project's own transistors and the run completes there. The leakage run's operating point did not converge at ff -40 C, so the leakage is the mean over the last 20 ns of a 100 ns transient from rest, which gives the operating point's figure within 1 pA at ss.

The decoder of kit cells brought 200 transistors and about 4300 parasitic resistors and capacitors into every deck that holds the levels block. Its replacement of 133 transistors first passed the rows down from the foot switch's driver, whose edge waits on the 3600 fins of the head gate. The tap gates then turned on about 0.1 ns later than with the kit cells, and the preset to a level took 0.2 to 0.3 ns longer at every corner (86.2 ns at tt against 85.9 ns). The row tree now starts from its own inverter on preset, and the preset is 0.1 to 0.2 ns shorter than with the kit cells.

Charge pump leakage in the locked zone
--------------------------------------

The first pump had a single device between each rail and each output, and it leaked about 30 nA into vctrl and C1 at ss with the pump idle in the locked zone. Every leg now has a rail switch and a mirror device in series, both rvt at l = 40 nm and both off while the leg is idle, and a holder takes the node between them to the opposite rail. What is left is subthreshold current in the pmos output devices at 0.55 V with a 0.665 V supply, where their gate sits only 0.115 V above their source, and gate-induced drain leakage in the nmos output devices. It grows with the fins on the outputs, so the boost ratio sets it. With b = 6 the idle pump took 9.1 nA out of vctrl and C1 at ff 125 °C and 0.665 V, and b = 5 brings it to 7.8 nA.

Gate charge of the pump legs
----------------------------

The first scaled pump switched every leg's mirror gate between its reference and the rail on each qualified pulse. At tt and full scale it gave 74 µA up and 57 µA down in a pulse against 94 and 93 µA static, because the gate charge of a cycle is a current into pb and nb comparable to their 10 µA reference, and the decaps only spread it. In the acquire zone the gates of the enabled legs now rest on the references, and only the rail switches follow the pulses. The gates go to the rail in the locked zone, where a pulse is rare.

Acquire zone and cfactor
------------------------

The acquire zone came from the same ramp capacitor as the locked zone, so at ss with rfactor and cfactor of 0.8 it shrank to 113 to 116 ps against a reset overlap of 152 ps, which does not scale with cfactor. The zone is now a copy of the PFD's reset path of kit cells (the nor, the reset inverter, the flip-flop's reset to QN and the output inverter) behind three inverters, and the ramp empties at once in the acquire zone. With one inverter in front the zone was 1.22 times the overlap at ss with 0.8, so two more were added.

Static runs of the pump bench
-----------------------------

An operating point of eight pumps or more did not converge with gmin or source stepping, and a transient that stepped the scale code every 6 ns stopped with a time step too small at the first step with a 20 ps limit. With a 2 ps limit it ran, but each code step moved pb and nb by their legs' gate charge, and they took about 4 ns on their 1 pF to settle. The bench now solves an operating point of two pumps for each code, altering their sources between points, and takes the idle leakage from a 4 ns transient of two pumps that starts from an operating point at each level.

Pump operating point at -40 C
-----------------------------

At ff every operating point of the static pump runs failed through gmin and source stepping, and the transient operating point then stopped with a time step too small. By then every node was NaN, so the node that ngspice named (``ub``) meant nothing. The same runs failed at tt and ss at -40 C and converged at ff at 25 and 125 °C, so temperature sets the failure, and ff is only the corner that runs at -40 C. The cause is the DFFASRHQNx1 of each zone replica, which the static runs hold in set or reset with clock and D high. In that state five of its stack nodes sit between off transistors, and at -40 C the subthreshold current that would hold them is far below the gate tunnelling current. The flip-flop alone did not converge at -40 C at tt, ss or ff, and it converged with the tunnelling current off (``igcmod = 0``) or with 10 GΩ to a rail on those five nodes. The pump without its two flip-flops converged in 7 s, and nodesets taken from a settled transient did not help. Every static deck now carries ``rshunt`` of 10 GΩ, which moves the pump currents at codes 0 and 15 by at most 0.011% at tt and ss. The codes go straight to source stepping, because gmin stepping failed at -40 C and took most of the run. At the idle outputs the shunt takes about 1.1 nS times the level through the outputs and the inner nodes of their devices, which is more than the leakage at 0.2 V. Each idle level therefore runs at 10 and 5 GΩ, and the leakage is extrapolated to no shunt. It agrees with the runs without a shunt within 5 pA at tt and ss.

CI time after the pump and the levels
-------------------------------------

The CI run of the rebuilt pump and the preset levels ran past its 120 minutes, and its model bench at ff stopped in the pump's static runs (the section above). Profiles of 5 ns of the settling deck at ss put 48% of its time in the pump and 26% in the levels block, whose decoder of 46 kit cells brought 200 devices and about 4300 parasitic resistors and capacitors while it sat idle, and a 14 ns run took 244 s. KLU in place of the default sparse solver cut that run to 162 s with the same waveforms (0.13 mV at most on the ring and 0.06 µV on vctrl over 12 ns). A whole settling run at ss under KLU then stopped on its time step at 123 ns (the simulator naming ss_en), after the search, the placements and the locked run had all run under it. KLU also stopped on its time step in one seed run of the iq bench and gained nothing in the window bench. With the default solver in turn, the first settling placement at ff (-40 °C) crawled at 7.3 ns in steps of 0.1 to 0.3 ps for half an hour in CI, where KLU ran the same deck to its end in 80 s, and a locked run at ff stopped under KLU at 51 ns (the simulator naming boost_en). Every whole-deck run therefore starts under KLU and runs again with the default solver if it stops, keeping the stopped run's log. The iq bench and the window bench keep the default solver. The levels decoder is now 133 devices of the project's own with no extracted parasitics, which took a 5 ns run of the levels bench from 30 s to 4 s.

Relock from spread start phases
-------------------------------

With C1 held through the pull-in, the logic bench's 40 relocks from spread start phases took up to 1032 to 1224 ns at ss with the prediction 12 or 50 MHz off, while the closure's four lags stayed at 904 ns. A trace of the slowest relocks through the logic bench showed that the sampling loop was not the cause. Of a 1032 ns relock, 204 ns went to the register access and the preset, 96 ns to the hold and another 92 ns to the divided edge drifting across the acquire zone (0.41 ns wide at ss) at the prediction's error, during which the pump does not fire. The pump and boost then took C1 from 12 MHz off to the ring's frequency with R1·C1/(1 + b), 144 ns at ss, and the hand-off waited for four quiet cycles, which came only once C1 was within 0.2 MHz, 550 ns later. The sampling loop then locked in 40 to 165 ns. An exact prediction leaves the lag inside the zone with no pulse, so it hands off after the four windows, which is the 150 ns or more that a prediction 12 MHz off costs.

A C1 offset of 1 MHz holds the sampling loop's phase only about 6 ps off, so the hand-off does not need C1 within 0.2 MHz. Two quiet cycles gave 944 ns at ss for ±12 MHz and 980 ns for +50 MHz, and one quiet cycle gave 876 and 952 ns with C1 within 0.86 MHz at every hand-off. The closure's relock then gave 668 ns at ss and 632 ns at tt. A hold of 16 or 12 cycles in place of 24 gained up to 36 ns on the spread phases, but the closure's 0.7 ns lag at ss took 964 and 1076 ns, because the boost started during the pull-in. The hold therefore keeps its 24 cycles and ends earlier only at the first pulse after four quiet cycles, when the pull-in is over and the pulse comes from the ring's own error, which gained 36 ns at +50 MHz at ss. The logic hands off at the first quiet cycle (``HANDOFF_QUIET`` = 1) and ends the hold by that rule (``PULL_WAIT``, ``PULL_QUIET``), and the spread phases relock within 876 ns at ss with ±12 MHz and 916 ns with ±50 MHz (``doc/logic.rst``). The closure gives 656 ns at ss and 632 ns at tt for the relock and 3924 and 3260 ns for the cold start. The dead-gm cases still end in fail, because the gm check does not depend on the hand-off's quiet cycles.

Pulser ramp slip after the gm check
-----------------------------------

The planted pulser slip (a ramp capacitor ten times too small) was caught before by the bandwidth row, at 0.97 to 1.61 MHz. In CI at 3b197a3 it was not: the slipped pulser gives a gm pulse a tenth as wide, the gm check's kick (gated by that pulse) no longer moves the phase out of the near window, and the chip model never locks. The closure then recorded relocks whose states came in failure-path order (a preset at 4.3 µs after an acquire at 332 ns), the corner parser refused the record as garbled, and the model bench stopped without a bandwidth. A relock's step times are now each checked alone, so the closure reports the failed relocks at their run lengths and the model bench goes on to the bandwidth with the logic's codes.

Loop bench time at the corners
------------------------------

The loop bench took 34 to 43 minutes a corner in CI at 3b197a3, against 20 minutes asked. Its settling run is the long pole. 30 ns of the settling deck at ss took 307 s on a quiet core: 12089 time points, each bound by the 2.5 ps step limit, at 3.06 Newton iterations a point, with 82% of the time in loading its 1049 BSIM-CMG instances (6.8 ms a load) and 10% in factoring the matrix of their 7693 parasitic resistors and capacitors. The behavioural ring does not need 100 points a cycle, so larger limits were tried on 30 ns of the decks of each corner. At ss, 3.3, 4 and 5 ps took 230, 188 and 157 s against 280 s at 2.5 ps, with the ring offsets at the reference edges within 0.03, 0.04 and 0.15 ps and vctrl within 1, 1.3 and 29 µV at 30 ns. At ff (-40 °C) each of them stopped on its time step 7 to 110 ps after a reference edge (3.3 ps at 11.13 ns, 4 ps at 11.13 ns, 5 ps at 11.03 ns), and 5 ps stopped at tt at 17.13 ns, every time naming ref_in. At ff with 5 ps the stop came at the same point with a 2 fF load on ref_in, with trtol of 1, with itl4 of 60, with reltol of 1e-4 and with gear integration (earlier, at 9.08 ns), and reference edges of 40 ps stopped at the first edge. The settling run therefore keeps the 2.5 ps limit and about 25 minutes a corner on a quiet core.

The runs ahead of it were cut instead. The lock search ran up to four whole-deck runs one after the other, and three at each corner. Its first round now runs the osc bench's guess and 6 mV either side of it at once, and later rounds take one run where a line through every point meets the target, which took two rounds at tt. The settling placement confirmed the ring's start-phase move with one more run. In an open-loop run nothing that the ring drives reaches vctrl, so the move shifts the ring's phase at the first edge exactly, but it had been taken in the lock period, and with vctrl above C1 the ring runs 0.7% fast there, which left ff 1.3 ps off and needed a third run. The move is now taken in the ring's own period at the edge and no run confirms it. The start's first step assumed that vctrl and C1 follow the aim and the lift one for one, where they followed by 0.70 to 0.90, so ss needed three runs to hold the start; the first step now takes 0.8. The locked run confirmed its reference placement with one more whole-deck run. The ring runs alone in the open-loop run, so a later reference moves the first error by as much, and the counter's release now comes from the first run with its reference edge moved.

The locked run stopped on its time step under KLU at its very end, at ff in a clean-clone sign-off run at 4007a69 (at 51.2264 ns, naming boost_en as in the stop at ff noted above) and at tt in the first run of these changes, and ran again with the default solver, which cost a whole-deck run of about 15 minutes. It ended on a falling edge of the reference, and the rounding of the reference's delay in the deck left that edge's breakpoint 4e-21 s from the end of the run (51.2304583 ns at tt). The run now ends a quarter cycle after its last edge, clear of every breakpoint of the reference, so the KLU stops noted above for the locked run came from its end time and not from the solver. In a clean-clone CI run at b85baa1 with these changes the loop bench still took 40 to 42 minutes a corner beside the other benches, and the whole `.ci/run` 66.6 minutes, so the loop bench stays over the 20 minutes asked and CI over its 60 (``signoff/pending``, ci_time). The settling run's length and step, the deck's 1049 transistors and the fault phase's model bench (1330 s) remain.

A trace of the stop at ff with a 5 ps limit, with every node saved from 10.95 ns, showed that ref_in is only the first free node in ngspice's list and not the cause: with the reference's source resistor at 1 mΩ the run went past the edge and stopped at the next one naming m0, the next node in the list. At the last accepted point the reference buffer's output had just begun to move, the window comparators' clock was rising so their latches were starting to evaluate, and a clock node inside the PFD's reference flip-flop overshot to 0.80 V. With the comparators' clock tied low in a scratch copy the stop moved to 60 ps after the first rising edge, near the close of the samplers' window. Several blocks that switch within about 80 ps of an edge therefore fail Newton on a step of 3.3 ps or more, and no one node does. The settling run now takes a 5 ps limit away from the edges and about 2.5 ps around them. Two bench nodes, each a B-source on a capacitor that reaches nothing in the chip, carry a 55 GHz sine and cosine burst that opens from about 50 ps before each rising and falling reference edge to 250 ps after it, and their truncation error holds the step there. The ss settling deck of a loop bench run at ff0d326 ran 160 ns both ways: 38455 accepted points and 128270 Newton iterations paced, against 64479 and 198847 at 2.5 ps, and 19.9 against 27.9 minutes on a machine that other runs loaded. The phase errors at the 38 reference edges agree within 0.049 ps (0.021 ps rms) and vctrl within 0.014 mV. A paced run that stops runs again at the plain 2.5 ps limit, then with the default solver, then with gear. The placement, search and locked runs keep 2.5 ps.

Two serial steps ahead of the settling run were moved. gm's charge run at the lock voltage gave the gm input offset and the model's settling before any placement run started, although only the placement runs' readings need them, so it now runs in the detector's slot beside the first placement runs of the settling and locked runs, which read its figures after their first run. The band search of the operating point ran one osc run after another, and now runs the next middle of its bisection with both middles that can follow it at once, before the pulser and the preset levels. The runs and their decks are the same, and a band run ahead that fails is dropped and run again only if the bisection reaches it. At ss the bench took 25.9 minutes at 43f6d6f and 25.2 minutes at f314e26, with every printed figure and every line of the log the same (lock_ns 48, spur_dbc -72.71, power_mw 2.642, agreement_pct 0.7794, pump_charge_fc 0.00137, qualified_pulses 0, divide_count 16, correction_ratio 0.9561) and ``compare.json`` identical. The operating point fell from 67 to 45 s and the gm run's 38 s left the path, but the second run was made with three other loop benches on the machine (a load of about 13 on 8 cores against about 5 at the start of the first), and its placement runs took 2.0 and 1.9 minutes against 1.4 each. The settling run started 8.9 minutes into the second run and 8.6 into the first, and took 16.3 and 17.4 minutes on the same 38446 points. The bench therefore stays over the 20 minutes asked. The settling run alone takes 16 to 17 minutes on this machine, and the lock search (4 minutes in two rounds) and the placement runs (2.8 minutes or more) must come before it, so scheduling alone cannot bring the bench under 20 minutes. ff was not run with these changes.

A fifth attempt raised the settling run's step limit away from the edges to 20 ps. With the 55 GHz pace alone the decks stopped on their time step, at ff in the supply's rise (0.49 ns) and at ss 0.34 ns after the first rising edge, and with a 10 ps limit 0.39 ns after a rising edge at ss and 0.50 ns after one at ff, every stop naming ref_in. These stops come as gm's pulse ends, where no burst held the step. A second pair of bursts at 27.5 GHz over each rising edge's gm pulse and a third at 55 GHz over the supply's rise let 30 ns of the ss and ff decks run through, and in whole loop benches at bde4c60, run at the three corners at once, the settling runs took 22105 to 22163 points against 38446 and none stopped. The loop's state agreed with a 5 ps run of the same ss deck within 4 µV on vctrl and 0.042 ps of ring phase at every reference edge, but the printed phase errors differed by up to 0.39 ps, and lock_ns moved from 64 to 68 ns at tt and from 68 to 64 ns at ff. The error is read from the ring's rising crossing nearest each reference edge, which lies 57 to 118 ps ahead of it, and there the steps were 16 to 20 ps, so the crossing was interpolated over a coarse grid. The burst over gm's pulse now has a flat top from 150 ps before each rising edge to 750 ps after it, which puts 2.6 to 5 ps steps on that crossing. Run from the loop bench's own decks at the three corners at once, the settling runs then took 26222 to 26243 points and 13.4 to 13.7 minutes, none stopped, and at ss the phase errors at the 38 edges agree with the 5 ps run within 0.066 ps (0.021 ps rms) and vctrl within 0.9 µV, as the 5 ps pace agreed with 2.5 ps. The 5 ps run of the same deck took 17.4 minutes beside other runs.

The settling run is then no longer the long pole of the loop bench. In the runs at bde4c60 the locked run, ten reference cycles of the whole transistor deck at the 2.5 ps limit that the transistor ring needs, took 15.3 minutes at ss and ended after the settling run, and the bench took 27 to 30 minutes a corner with the three corners, a model bench and a flow run on the machine. The operating point, the lock search and the placement runs (about 9 minutes at ss alone) come before the locked run, so the bench stays over the 20 minutes asked. In the release check at f3c62cd, with the flat-topped burst, the loop bench gave lock in 64, 48 and 68 ns at tt, ss and ff and an agreement of 3.55%, 0.78% and 6.34%, the figures of the 5 ps pace within 0.2 points, and every locked-run figure as before. It still took 40.6 to 40.9 minutes a corner beside the other benches, because the sign-off runs eight bench jobs at once on the 8 cores and each loop bench runs three ngspice runs at once, so the machine stays loaded. That run took 4613 s of wall time and 466 CPU-minutes, against 4587 s and 512 at c8d858d. The sign-off starts the jobs in the order of the specification's rows, so the flow bench, whose rows come last, started 15 minutes into the spec phase once the iq benches had ended, and ended the phase about 5 minutes after the last loop bench. In the clean-clone CI at 869389a, with nothing else on the machine, the loop bench took 34.1 to 35.6 minutes a corner, the flow bench again ended the spec phase (2586 s), and the whole ``.ci/run`` took 70.2 minutes and 454 CPU-minutes.

gm check at the crossing ss_passives_low
----------------------------------------

The model bench at ss_passives_low (R and C at -20%, partial crossings run at cd4d595) gave a cold start of 6932 ns at N = 12 against the 5000 ns row, while the other divides locked at 3056 to 3152 ns. A trace of the logic's closure on the bench's own figures (``tests/cases/logic_ss_passives_low.json``) shows the cause. In the first two settles the kick came while C1 was still settling and the phase sat 11.7 and 12.8 ps late. The kick moved it 26 to 27 ps early, to -15.3 and -13.6 ps, which is still inside the window of ±17.6 ps, so ``near`` never fell and the check failed. The second failure in a row started a recalibration, whose kick started from 8.7 ps late and left the window for two cycles only, and that attempt locked at 6932 ns.

The step goes as Tp·R1, because the pump code holds Icp·K_VCO/N at its target. At this crossing Tp is 0.26 ns, against 0.54 ns at ss, and R1 is at 0.8. The window is fixed in volts and is widest in picoseconds at N = 12, where the ring's amplitude is lowest. The first guess (too small a step at pump code 2) was right about its size, but the step misses only when the phase sits in the late part of the window at the kick. On the ff figures of the model bench that gave the ff cold start of 3448 ns, the step is 34 to 44 ps against ±17 to ±19 ps, so a kick from the late edge can land inside there too.

The check now kicks again when ``near`` has not fallen ``KICK_WATCH`` cycles after a kick, up to ``KICK_TRIES`` = 3 kicks (``rtl/obeliq_sequencer.sv``, ``doc/logic.rst``). The loop has by then brought the phase back from the early side, so the next kick starts further from the late edge. On the crossing's figures the closure's second kick at N = 12 starts from 2.1 ps early and leaves the window at 26.2 ps. The model bench at the crossing, rerun with the mend, gives a cold start of 3152 ns at worst (3092 ns at N = 12) and a relock of 612 ns as before. A ring without gm does not come back between kicks, so its steps add up and it still ends in fail. The logic bench runs this case (``cold_start_short_kick``) and a dead gm whose single kick stays inside (``dead_gm_weak_kick``). With the repeated kick the logic bench passes all 56 cases, the dead gm cases among them, and the model bench (run with the pump bench's 1 GΩ shunt) gives the same cold start and relock as before at tt (3260 and 632 ns) and ss (3984 and 648 ns), because one kick leaves the window there. The closure on the ff figures also gives 3448 and 732 ns, as before.

A kick at a higher pump code was not built. On the logic bench's tt figures the step is already 54 to 68 ps, and at 5 GHz a step of more than 100 ps lets the loop slip a ring cycle, so a larger fixed step would trade the miss at this crossing for slips at the others. A kick held for two reference cycles would need the pump's kick gate to take two gm pulses, which the logic bench's monitor of a single-cycle kick also refuses.

Static pump runs at ss -40 °C and 0.665 V
-----------------------------------------

At the crossing ss_cold_low_vdd the static runs' operating point converged at code 0 and failed from code 1 on with the 10 GΩ shunt, and a copy of the deck with 1 GΩ converged at every code with code 0 within 0.02% of the 10 GΩ figure. With 1 and 0.5 GΩ the pump bench ran at ss_cold_low_vdd, but the model bench at ff_passives_high (ff, -40 °C, R and C at +20%) then lost the operating point at code 0 with a time step too small, and 2 GΩ failed there as well. The static runs then used 0.5 and 0.25 GΩ with the same extrapolation to no shunt (``SHUNTS`` in ``benches/fll.py``, which the pump's noise run also takes), and every code converges at both crossings. The idle leakage is then 0.603 nA at ss_cold_low_vdd and 1.18 nA at ff_passives_high. At tt it is 0.874 nA (0.87 nA with 10 GΩ) and at ss 4.95 nA as before, and the full-scale up current moves by 0.1% (94.18 µA at tt). The pump bench at tt with 1 GΩ gave a kick ratio of 0.91 (0.90 with 10 GΩ), which the 0.1% moves by less than 0.001. The pump's share of the jitter estimate at ss_passives_low is 2 fs with 10 GΩ and with 1 GΩ. In a clean-clone CI run at 118c1b6, which still had 1 and 0.5 GΩ, the model bench at the ff sign-off corner (-40 °C, 0.735 V, R and C at -20%) lost the codes' operating point at code 0 with a time step too small, so every row of the model bench at ff went without a figure. No one shunt converges everywhere, so a static run now takes the first of the pairs 10 and 5 GΩ, 1 and 0.5 GΩ, and 0.5 and 0.25 GΩ whose runs converge (``SHUNTS`` and ``shunted`` in ``benches/fll.py``), and keeps the log of a pair that stopped. The pump bench at ff then ran on the first pair, with 1.179 nA of leakage and a kick ratio of 0.91 as at 3b197a3. The pump's noise run takes the first pair's shunt.

Window bench at ff -40 °C with R and C at +20%
----------------------------------------------

With the pump's static runs mended, the model bench at ff_passives_high went on to the window bench, whose trapezoidal run stopped with a time step too small 0.5 ns into the sweep (at the reference input, 5.04 ns of 45 ns). A step limit of 2 ps in place of 3 ps passed that point but had reached only 31 ns when a run with the gear method ended, which ran to the end in 176 s and gave the same window as the ff corner (±120.2 mV at N = 16, offset 0). The window bench now repeats a run that stops on its time step with gear and keeps the stopped run's log as ``window_trap.log``. At the sign-off corners the trapezoidal run ends, so their figures do not move.

Pulse-width timer at ff with R and C at +20%
--------------------------------------------

In the whole crossings run at 3abd478 the model bench at ff_passives_high stopped at the pulse-width timer, whose trip did not come within the run. Tp is 1.01 ns there (the pulser's ramp capacitor grows with cfactor and its bias current falls with rfactor), so the timer of 1280 Tp trips after about 1.3 µs, while the timer run ended at 1 µs. The logic waits for the trip for up to 1023 reference cycles (4.09 µs), so the run now lasts 1024 cycles after the timer's release. The first trip is the figure, so the other corners' figures do not move.

Divider at ss 125 °C with R and C at -20%
-----------------------------------------

In the whole crossings run at 3abd478 the divider bench at ss_passives_low divided at none of its frequencies. A probe of div2's nodes at 4 GHz with M = 7 showed the clocks ckp and ckn switching from 0.04 to 0.61 V as at ss, while the latch outputs stayed within 35 mV of each other and moved only in common mode, so the two latches never regenerated. Each tail resistor carried 65 µA against 69 µA at ss, and lower tail resistors (1.2, 1.0 and 0.9 kΩ in place of 1.5 kΩ) raised it by no more than 7 µA, because the input pair and the clock switch take the headroom. The latch's loop gain goes as gm/Id times the load's drop, and at 125 °C with the loads at 2 kΩ it fell to about one. With loads of 3 kΩ (2.4 kΩ at the crossing) the latches toggled with 0.16 V of swing, and with 3.5 kΩ with 0.2 V, the swing that ss has with the old loads. The loads are now 3.5 kΩ (3.535 kΩ on the master's one offset side). The divider bench with them divides at every frequency from 2 to 10 GHz with M = 7 and at 6.5 GHz with M = 6 to 10 at ss_passives_low, ff_passives_high, tt and ff (runs on the tree of commit 4ef5292).

osc bench at ff -40 °C with R and C at +20%
-------------------------------------------

With the new div2 loads the osc bench at ff_passives_high stopped on its time step at the fastest vctrl point of bands 4 and 6 (2.43 and 2.27 ns into the run, naming the ring's node in), where the old loads had run through. A band run that stops now runs again with gear and keeps the stopped log as ``bandN_trap.log``. With gear the bench gives 1.08 to 8.11 GHz and an overlap of 93.1%, the figures of the old loads at that crossing, and at tt, ss and the other crossings the trapezoidal runs end. At the ff sign-off corner band 7 stopped the same way in the loop bench's band runs at commit 41b5811 and ran through with gear. A whole-deck run of the loop bench likewise tries gear after the default solver.


Kicked ring at ff with the new divider loads
--------------------------------------------

In a clean-clone CI run at 599c397 the model bench at ff stopped in the noise estimate's kicked ring, whose trapezoidal run ended on its time step at 9.76 ns (naming the bench's idle clock source, vclk), while tt and ss ran through. The ring deck carries two div2 among its loads, and the stop came with their 3.5 kΩ loads. The free and kicked ring runs now repeat a run that stops on its time step with gear and keep the stopped log as ``free_trap.log`` or ``kicks_trap.log``. The ISF fit takes its period and its crossing shifts from the one kicked run, so both come from the same method. The model bench at ff, run with this change on 0e95ea6, stopped at the same point, ran through with gear, and gave a jitter estimate of 2.365 ps (2.36 ps with the old loads and trapezoidal runs), Gamma_rms 1.170 at the ring nodes and 0.788 at the tail, a cold start of 3444 ns and a relock of 732 ns.

iq bench time at ff
-------------------

In a clean-clone CI run at d5a7c83 the iq bench at ff ran past its 20-minute limit, with the model and loop benches of three corners beside it. The bench ran the nominal ring, the reference buffer and the 30 seeds one after the other. These runs are independent, so the bench now runs three of them at once, each ngspice on one thread in its own folder, and keeps the band search serial. Alone on the machine the bench at ff took 231 s of wall time and 497 s of CPU time, and gave error_deg of 2.103 degrees (seed 6), the figure of the serial bench.

Divider fit at ss with 0.30 fF
------------------------------

In the wire-load run at 91109bc (``make wireload``, 0.30 fF on each local net) the loop bench at ss stopped in its divider fit with "the dclk edges wander by more than 0.3 rad of ring phase", so none of its rows had a figure. In the last lock-search run div2 slipped until 3.9 ns, where the fit starts at 3 ns. Its last slip was a dclk period of 0.942 times two ring periods, which the fit's 10% test let through, and that edge sat 0.5 rad from the settled ones. At 0.15 fF the last slip comes before 3.5 ns and every later period is within 0.6% of two ring periods. The fit now takes only the dclk edges after div2's last slip, a period more than 2% away from two ring periods (``benches/behavioural.py``). On the lock-search runs of the ss loop bench at 0.15 fF at 43f6d6f the fit gives the same phase and delay as before to every digit. Rerun at d7dc45b with 0.30 fF, the loop bench at ss gave lock in 48 ns, a spur of -66.8 dBc, an agreement of 1.32% and a count of 16, every row met.

Lock flag at the unstable crossing
----------------------------------

The window comparator raised ``near`` only while the held Q difference was positive, and the model and the behavioural model assumed the same. The transistor ring leads I by Q, so at the falling crossing of the I difference, which the loop holds because gm drives positive charge for a positive held difference and K_VCO is positive, the Q difference is negative: -0.262 V at tt and -0.252 V at ff in the open-loop search runs of the loop bench in a clean-clone CI at 6630b7c. At a true lock ``near`` stayed low, so on a chip the gm check would time out after 512 cycles and the sequencer would go back to search and end in fail with the no-band flag. No run of the whole deck read ``near``, and the model bench took the window's edges but not its Q sense, so no row saw it.

The Q comparator's inputs are swapped, so ``near`` needs ``hqn`` above ``hqp`` (``circuits/window.sp``). The window bench now checks three decisions with Q positive and sweeps with Q negative, and prints ``near_quadrature_sign``. The osc bench prints the crossing that the loop holds, from the signs of gm (a short gm run) and K_VCO, and the Q difference there. The crossing bench (``benches/stable_crossing.py``) runs the window on the loaded ring's own samplers with the sampling edge sliding over the ring's cycle in steps of 7.5°, and counts ``near`` at the edges that sample each crossing. It is a bench of its own because the planted leg slips rerun the osc bench at six corners one after another. The model and the behavioural model take the Q sign at the stable crossing and the window's sense from the benches, and the locked run of the whole deck counts the edges with ``near`` high. At tt, on the tree of 8ddf5cf, the window bench gives -1, the osc bench the falling crossing with -0.264 V of Q, and ``near`` is high at the three edges at the stable crossing and low at the three at the unstable one. The crossing bench at ff -40 °C on the tree of a266d03 gives the same (-0.254 V of Q, 0 of 3 and 0 of 4), after band 7 of its band search stopped with the trapezoidal method and ran through with gear.

Filter switch leakage beside the idle pump
------------------------------------------

The row cp_leakage and the model's ``leak_ctrl_a`` and ``leak_c1_a`` took the idle charge pump's current alone. The filter's preset and pull switches (Nvctrln, Nvctrlp, Nc1n and Nc1p in ``circuits/lpf.sp``), off with preset and pull low, leak from vctrl and C1 toward vmid, and ``benches/lpf_preset.py`` measured them apart from the pump and at one level only. At 0.55 V, the worst level, both currents flow out of the nodes, so the row and the model took too little.

The idle deck of the pump bench now also holds the filter with preset and pull low and its vmid from the bias and levels blocks, as in ``circuits/obeliq.sp``, with vctrl and C1 held by their own sources at each of the pump's output levels (``benches/fll.py``). The filter takes the same shunt pair and the same extrapolation to no shunt as the pumps. Its currents into vctrl and C1 are added to each pump's at the same level before the worst case is picked, so ``leak_out_na``, ``leak_boost_na``, ``cp_leakage_na`` and the model's ``leak_ctrl_a`` and ``leak_c1_a`` hold the sum, and a log line gives the pump's part, the switches' part and the sum of each case. The pump bench was run alone (``python3 benches/fll.py FOLDER``), outside sign-off, on uncommitted trees with the circuits of 8ddf5cf, with its pump bench and then with the change, at tt, at ss and at ff 125 °C 0.665 V (the crossing ff_hot_low_vdd). Every idle run converged at the first shunt pair, and every worst case was at 0.55 V. Before the change cp_leakage_na was 0.871 nA at tt (code 0), 4.951 nA at ss (code 15) and 7.785 nA at the crossing (code 0), the pump alone. With the change it is 1.145 nA at tt (pump -0.873, switches -0.272 nA, code 15), 5.880 nA at ss (pump -4.952, switches -0.928 nA, code 0) and 9.292 nA at the crossing (pump -7.784, switches -1.508 nA, code 15), against the row's 10 nA. Codes 0 and 15 agree within 0.005 nA in every run, so the worst code is a tie, and the pump's part moved by 0.005 nA or less with the filter in the deck. At the crossing the switches' -1.508 nA agrees with the -1507 pA of the filter's leakage run at 0.55 V in ``doc/crossings.rst``. The idle run alone, not the whole bench, converged at the first shunt pair at ff -40 °C 0.735 V, with R and C at -20% and at +20%, and gave a sum of -1.548 nA at 0.55 V in both. The model bench, the loop bench and a sign-off run were not run with the change.

Held noise decks at the default bias
------------------------------------

The held decks of the jitter estimate (``benches/noise.py``) set the four ring nodes' voltages on one ``alterparam`` line and their four inductors on another. ngspice applies only the first assignment of such a line and drops the rest without a warning, which a deck of two sources with ``alterparam a=2 b=3`` shows (v(x) = 2, v(y) = 1). Three ring nodes therefore sat at the default 0.4 V at every snapshot, and the inductors that should have shorted them kept their default, so every noise current was read at a wrong bias point. Every jitter figure since the first ring, and its split by source, was wrong. The decks now set one value a line, and ``tests/test_noise_bench.py`` runs a held deck at two snapshots and reads back every node voltage and every inductor (the old line form gives 0.4 V at ``in``, ``qp`` and ``qn``). The model bench then gives 1.16 ps at tt (``make noise-plot`` at 8ddf5cf), 1.10 ps at ss and 1.30 ps at ff (``make model`` on the tree of a266d03), against 1.71, 1.31 and 2.36 ps before, and the free-running ring at 1 MHz is 3.8 dB quieter at tt.

First cut of the DTC
--------------------

The first DTC (``circuits/dtc.sp``, a current ramp on a switched capacitor bank into an inverter comparator) meets its range at every sign-off corner (525, 627 and 415 ps at tt, ss and ff) and its edge and power, but not its step, its linearity or its jitter (dtc bench outside sign-off, ``doc/dtc.rst``). The range follows the bias current and the capacitors, which move it 1.51 times from ff to ss, while a range of at least 400 ps with a step of at most 2 ps allows only 1.275, so with ff held at 400 ps the step is 2.06 ps at tt and 2.46 ps at ss. The delay bends at the low codes, where the fixed units and the comparator's dependence on the ramp's slope weigh most, which gives 1.83 ps of INL at tt and 4.09 ps at ss on nominal devices and 1.86 ps over five seeds at tt. The jitter estimate (1.5 to 2.9 ps) is set by the comparator's first stage at its trip point. The next attempt sets the delay by a ratio of like elements or gives the logic a range trim, and takes the comparator's slope dependence out of the curve. The block is not joined into the chip and is not signed off.

Parallel osc bands and the planted fixed-leg slip
-------------------------------------------------

To shorten the osc bench, which the two planted leg slips rerun at six corners one after another, its bands ran three at a time, each group timed from the band below the group rather than each band from the band just below it. The bench then took 1.4 minutes at ff 125 °C against 3 to 6 and gave the same range and overlap within 0.1%. In the clean-clone CI at 0674d42 the spec phase passed, but in the fault phase the osc run of the fixed-leg slip at ff -40 °C stopped on its time step in band 1 at 0.89 ns with the trapezoidal method, ran through with gear, and printed the stop. Sign-off voids a run whose output names an ngspice stop, so range_low gave no value at that corner and the fault, which failed range_low at ff 125 °C (4.85 GHz) and tt -40 °C (3.12 GHz), did not count as caught, and the run ended SIGNOFF FAIL. The bands run one after another again, each timed from the band below it as at 869389a, where the same fault was caught. With that order the osc bench on copies with each leg slip, outside sign-off at e5a411f, printed no ngspice stop and gave a lowest band from 4.73 GHz at ff -40 °C and 4.85 GHz at ff 125 °C with the fixed-leg slip, and a highest band to 4.47 GHz at ss -40 °C and 4.36 GHz at ss 125 °C with the band-leg slip, each a failed range row. The bench without a slip at ff -40 °C gave 1.863 to 12.018 GHz, as in that CI.

CI time, sixth attempt
----------------------

The planted pulser slip, which reran the whole model bench at three corners one after another (about 23 minutes), now fails the gain bench's bandwidth at N = 16, a model row from the block benches and the gain rule's code that takes 2 to 5 minutes a corner. A sparser, padded floorplan took the flow bench from 22 to 20 minutes but grew the block by a quarter, and was not taken (``doc/flow.rst``). The clean-clone CI at 0674d42 with an empty HOME took 85.4 minutes for the whole ``.ci/run``, the sign-off 5081 s (spec 3510 s, faults 1570 s) and 553 CPU-minutes, against 70.2 minutes and 454 CPU-minutes at 869389a. The crossing and gain benches add about 20 CPU-minutes, and the three-thread osc bench ran its six corners at once with the loop, model and iq benches, so the loop bench took 49 to 51 minutes a corner and the flow bench, started 15 minutes in, 40 minutes. The fault phase's pole moved from the pulser slip to the flow.

Fractional hand-off through blanked cycles
------------------------------------------

At a fractional divide the logic blanks both pump legs in the cycles whose divided edge lags by a ring period, and at 16 + 2^-8 (or any even N with a small α, or odd N with α near 1) that is 256 cycles in a row. The sequencer counted each blanked cycle as steady and quiet, so it handed off on the counts alone while the FLL was blind. In the model at ss (``model/chip.py``, ``fractional_run``, 25,000 locked cycles, commit 30beb81) the divided edge then parked past the locked zone and the pump fired in every unblanked cycle (335 qualified pulses in settle), and the case never locked. tt and ff locked with no pulse. Holding the steady and quiet counts through blanked cycles locked all 84 cases of the three corners with no qualified pulse, the latest hand-off at 389 cycles and the largest unblanked lag 373 ps, against the locked zone of 773 to 777 ps. The pump bench then showed that the PFD's qualified flags still rise in a blanked cycle (two flags in three blanked cycles at tt), while the charge stays under 0.07 fC, so the flags of a blanked cycle must be left out of the counts, not only the cycle's quiet. With no blanking at all, 13 + 2^-8 and 13.25 at tt never hand off (481 and 375 pulses in 500 cycles), as the review found.

Fractional spur of the first DTC
--------------------------------

With the first DTC's delay line, the model's worst fractional spur over α from 2^-8 to 1/2 on both sides of each integer is -40.9 dBc at tt, -34.9 dBc at ss and -46.0 dBc at ff with G exact, and 2.6 to 4 dB worse with G 0.3% off, against the row's -50 dBc (``python3 -m model.dtc --figures`` at 30beb81). The worst lies at 19 + 255/256, 0.977 MHz from the carrier, where the loop passes the DTC's error almost whole, and it agrees with the closed form for a bow of the first cut's peak INL (1.83, 4.09 and 0.97 ps). The spur needs an INL of about 0.3 ps, or a correction table in the logic, and the model takes a measured delay table once the DTC bench gives one. With the second DTC's range and peak INL (0.26, 0.41 and 0.18 ps, the worst of five seeds at tt, ss and ff), the model gives -59.1, -53.5 and -62.1 dBc with G exact, and -48.0, -45.8 and -48.2 dBc with G 0.3% off (``python3 -m model.dtc --figures`` on the tree of 6e2cfc2 with that DTC).

Fraction path's first checks
----------------------------

The first run of the fraction cases of the logic bench failed its code-range check at 12 + 2^-16 with G = 3024 (code 254 against a bound of K + 2 = 253.99) and at 19 + 1/3 with G = 1024 (55 against 54.97). The bound was wrong, because the floored delay, the quantiser's error and the dither together can reach ⌈K⌉ + 1 above the offset of one step, and the bound is now ⌈K⌉ + 2 with the RTL unchanged. The reference's first check of the code sum against G·u/(N + α) in real numbers missed by 13.6 steps over 2^16 cycles, because K and the delay are each floored to 2^-12 of a step, so the sum is now checked within one step against the path's own delays and the mean within 10^-3 of a step against the real ones. An exact mean modulus over 2^16 cycles is impossible for an odd α, whose (N + α)/2 has 17 fraction bits, so the checks of the exact mean take 2^17 cycles.

Near window against mismatch
----------------------------

The window of ``near`` is centred at 0 V of held I difference, while the loop settles where gm's charge per pulse is zero, at gm's input offset. ``benches/near_margin.py`` drew threshold mismatch (σ = 20 mV over the square root of the fins, seeds 1 to 30) on every device of gm and of the window comparators at N = 16, and measured each seed's window edges and gm's offset (transistors, tt and ss at cdfb234, ff at 3587e64). The settled difference lay outside the window for 11 of 30 seeds at tt, 18 of 30 at ss and 12 of 30 at ff, the worst 215 to 235 mV outside (seed 3), against a held-difference noise of 8 to 9 mV (an estimate), so those chips would never raise the lock flag. gm's offset spreads by σ = 128 to 141 mV, because the current mismatch of its tails, diode loads, mirror and output slices reaches the input through the degenerated pair's 0.2 V ratio of current to transconductance, and the window's half-width spreads by σ = 34 mV, because the comparators have no preamplifier. The largest offset, 294.5 mV at ff, exceeds the ring's amplitude of 0.273 V, so on that figure such a chip would find no zero of gm's charge at all; no loop run with mismatch was made. Widening the window does not help, since the offset spreads more than the window. The next attempt stores each chip's settled held I difference once the gm check has passed and takes it off ahead of comparators whose own offset is cancelled, and sizes gm's current devices for matching. The first near-margin runs were void and mended one after another: gm's held step fell on the clock's falling edge and stopped eight seeds on their time step at tt, the window's ladder took about 5 ns to settle from rest and moved the first decisions of each sweep, the sweeps started at -0.02 V outside the windows of seeds 3, 4 and 17, and every gm run stopped on the clock edge with a 5 ps step at ff -40 °C.

Fractional bandwidth at ff
--------------------------

With the flags of blanked cycles left out, every fractional case of the model locked, but the lowest fractional bandwidth at ff was 4.51 MHz at 14 + 255/256, against the 5 MHz row. At a divide other than an even integer the sequencer took the gain and pump codes of the nearest even divide, and at ff the search chose band 1 there while N = 14's codes had been counted on band 0, so g came out one code low. The codes now come from the even divide whose calibrated band is the searched band, the nearest such divide and the higher on a tie, or from the nearest even divide where none holds it (f5a51de). ``python3 -m model.dtc --figures`` then gives 9.29 MHz at 14 + 255/256 and a lowest fractional bandwidth of 6.22 MHz at ff, 7.97 MHz at tt and 9.80 MHz at ss.

Second DTC
----------

The second DTC sets the ramp's starting voltage through a capacitor bank that steps the ramp down on the rising edge, and a cascoded sink started after the step discharges it at a constant slope, with a two-bit current trim that the logic would set from G. At tt, ss and ff at their sign-off temperatures it meets range and step at the chosen trim (477, 503 and 436 ps; 1.87, 1.97 and 1.71 ps), INL (0.17 to 0.41 ps on nominal devices, at most 0.41 ps over five seeds of 32 codes), edge and power (dtc bench at ded7c46 and a268728, ``doc/dtc.rst``). It misses the jitter estimate (571 to 815 fs against 150 fs), set by the first comparator stage and the sink's white noise over a 0.8 ns ramp. It also misses range and step at the other temperature ends: no trim fits at ss -40 °C (shortest step 2.68 ps) or ff 125 °C (longest 1.03 ps), because the step follows a bias current that rises with temperature and spans about 4.9 times against the trim's 1.39. At one trim the seeds spread the range from 279 to 574 ps. Tried during the design: a start switch below the cascode floated in reset and moved the delay by 1 ps with the duty of the cycle before, a switched cascode gate kept a memory of earlier cycles, a plate still settling at code 0's trip bent the low codes until the sink's start was delayed, and a 2-fin comparator stage gave 1.6 ps of jitter in the estimate against 0.6 ps for 64 fins. A code moved 40 ps after the rising edge still shifts that edge by up to 0.16 ps, and moving the register's clocks onto their own branch from the input did not remove it. The bench takes 28 to 49 CPU-minutes a corner against about 5, because every time-step limit of 5 ps or more stopped on its time step, so it stays out of CI. The next attempt is a ramp current that tracks the capacitors (a switched-capacitor reference at the reference rate) or a trim of about four bits, larger bias and mirror devices, and a lower-noise comparator front end.

CI time, seventh attempt
------------------------

The osc bench now runs the three vctrl points of a band at once, each in its own ngspice run, so a band takes one point's time and the two planted leg slips, which rerun it at six corners one after another, took 10 and 8 minutes in place of 14 to 19. At tt the bench took 49 s and printed every band figure of the serial run (6c4d725). The flow bench gives OpenROAD six threads in place of three, because the detailed router takes most of the flow and the constraint slip's rerun comes after the other benches with cores to spare. On the RTL of 886b5d0 it gave exactly the slacks, area and router passes of three threads. The clean-clone CI at 6e2cfc2 with an empty HOME took 67.2 minutes for the whole ``.ci/run``, the sign-off 3967 s (spec 2762 s, faults 1203 s) and 479 CPU-minutes, against 85.4 minutes and 553 CPU-minutes at 0674d42, although the logic grew from 8830 to 12111 cells, the pump bench gained the stepping case and the model bench its fractional part. The loop bench took 43 to 44 minutes a corner and the flow bench 33 minutes. A second clean-clone CI at 2de2bb3, whose model took the second DTC, took 62.8 minutes, the sign-off 3708 s (spec 2627 s, faults 1080 s) and 443 CPU-minutes, and ended SIGNOFF PASS. The run is still over the 60 minutes and the 440 CPU-minutes kept, and the DTC bench (28 to 49 CPU-minutes a corner) stays out of CI for that reason.

Loop gain at lock
-----------------

The bandwidth rows and the gain targets took the detector's gain as the ring's amplitude (a sine of the held difference) and K_VCO as the chord of the band table between its tuning points. On the top level's own blocks (ring, both samplers clocked through the reference buffer, pulser, gate, gm, window, bias, both div2 with the c2c and the output buffers, vctrl held and the reference edge sliding across the stable crossing) gm's charge crosses zero 1.04 to 1.22 times steeper than that sine, because the ring's crossings are steeper than a sine of its amplitude, and the ring's gain at the lock point is 1.01 to 1.18 times the chord, because the tuning curve bends. Together the loop gain at lock was 1.16 to 1.43 times the model's at tt and 1.17 to 1.33 at ss (``make detector-gain`` at tt and the model bench at ss, both at b6691d5), so with the old codes the loop ran at 9.4 to 14.5 MHz at tt where the model said 7.8 to 10.0 MHz. The model bench now measures the detector's slope (the tangent of a cubic through the sampling phases within 0.4 rad of the crossing) and K_VCO at every divide's lock point and prints the bandwidth with them (top_bandwidth_low, top_bandwidth_high, top_peaking). The chip model and the gain targets take the measured ratio.

The first targets kept the 9.5 MHz design bandwidth at tt for every divide, which lowered the trim code by about a third. At ss the model bench then gave 8.7 to 12.2 MHz with the measured gain, but at ff N = 16 fell from code 1 to code 0, because gm's trim steps by (c + 1)/8 and the ideal (c + 1) at ff was 1.22. With half the gain the transistor loop bench at ff did not lock within its 160 ns settling run (last error 15.8 ps) and agreed with the model to 30.7%. The second targets design N = 16 for 12.3 MHz at tt, so that ff keeps code 1 (ideal 1.52), tt keeps code 2 (2.75) and ss takes code 5 (6.41) in place of 6, which put it at 15.2 MHz. The window between the ff and ss code boundaries at N = 16 is 3%, so these targets leave 1.4% either side. With tt at code 2 on band 3, the fractional divides from 16.5 to 17.25, which search into the same band and take N = 16's code, reach 16.8 MHz at tt with the measured gain (``frac_bandwidth_high``, pending), because K_VCO rises toward the top of the band. The codes at fractional divides need the KCOUNT interpolation of R26, which is not built.

Pulser ramp slip at the measured loop gain
------------------------------------------

The gain bench places its sweep of the reference edge around the stable crossing's expected place, the ring's falling crossing at the close of the sampler's window. The planted pulser slip makes gm's pulse 59 ps wide at ff in place of 0.41 ns, so gm's fixed charge a pulse weighs far more against the charge of the held difference, and gm's input offset at code 7 rose to +127.3 mV (+10.7 mV at code 1 without the slip). The stable crossing then lay ahead of the sweep's first phase, every charge of the sweep was negative, and the bench stopped at ff with no bandwidth. Sign-off takes a missing value as an error, so in the clean-clone CI of 2469cd5 the fault did not count as caught and the run ended SIGNOFF FAIL. A sweep that holds no falling zero crossing with two sampling phases or more within 0.4 rad on each side is now followed by another, moved by its span less 0.4 rad toward the smaller charge when it holds no crossing, or centred on the crossing when it lies near an end, four sweeps at most. The detector table of a sweep over part of a cycle no longer joins its last and first points. On a copy with the slip, the gain bench at ff found the crossing in its second sweep and gave 1.34 MHz against the 5 MHz floor. Its trials at ff stopped on their time step at ``xrefbuf.mid`` with a 2.5 ps limit, with the trapezoidal method or gear, and ran through at 2 ps, so a run that stops is now run again at 2 ps before 1 ps.

Pump bias from the chip's bias block
------------------------------------

The pump bench drove bn from a resistor and a 4-fin diode of its own, while on the chip bn comes from the bias block, whose diode is 40 nm long. The pump's mirror reference and its two zone limiters on bn were 21 nm long, so on the bias block's bn they copied about 1.5 times the current that the bench's 21 nm diode gave them, and the bench's current, zones and boost, which the model takes, were not the chip's. With the bench biased from the bias block and twelve quiet cycles ahead of the measured ones, so that the pump's 1 pF mirror references settle, the model bench at ss gave a pump of 8.3 to 132.6 µA over the scale codes against the 5.6 to 90.1 µA documented then, a locked zone of 506 ps against 779 ps and a locked margin of 1.169 against 1.804 (row ≥ 1.15), with relock at 764 ns and cold start at 4052 ns (model bench outside sign-off on the tree of cd6f566 with that bench and the old pump). The three bn devices of the pump are now 40 nm long, as the bias block's diode. The model bench then gives 5.7 to 91.6 µA at tt, 5.8 to 92.8 µA at ss and 5.9 to 94.5 µA at ff, boost 5.0 times, locked zones 803, 760 and 805 ps, locked margins 1.860, 1.758 and 1.864, relock 632, 648 and 920 ns and cold start 3264, 4124 and 3428 ns at tt, ss and ff (model bench outside sign-off at 392780d).

CI time, eighth attempt
-----------------------

The clean-clone CI at 2469cd5, the first whole run with the loop gain at lock measured on the top level, took a sign-off wall time of 6029 s (spec 4469 s, faults 1560 s) and 616 CPU-minutes, and ended SIGNOFF FAIL on the pulser slip (above). The model bench now finds the lock points of its detector runs for all divides at once, and a detector trial that stops on its time step is run again at 2 ps before 1 ps, so that ff's trials no longer fall to 1 ps at once. The clean-clone CI at 5637ae9, which also holds the pump biased from the bias block with its twelve settling cycles, took 87 minutes for the whole ``.ci/run``, the sign-off 5158 s (spec 3629 s, faults 1528 s) and 582 CPU-minutes, with the loop bench at 46 to 51 minutes a corner and the model bench at 50 to 55 under the run's load. The clean-clone CI at 775547e, whose benches and figures are the same, took 87 minutes again, the sign-off 5143 s (spec 3753 s, faults 1389 s) and 589 CPU-minutes. The run stays over the 60 minutes and 440 CPU-minutes kept.

Trim codes from the chord's counts
----------------------------------

The documents gave the gm trim codes of the model bench and the transistor loop run as the logic's own, and the bandwidth, lock and agreement figures at those codes as the chip's. Both runs count K_VCO on the chord of the band table between its tuning points at 0.2, 0.375 and 0.55 V, because ``model.gain`` and the closure's behavioural ring interpolate the table linearly. The logic counts the ring itself at the preset levels, where the tuning curve lies under the chord at the low level, so the ring's own count is higher, and where the chord's count lies near a code boundary a chip takes the code below, as at N = 16 at ff (code 0 in place of 1) and, within the count's quantisation, at tt. The documents now name these figures as taken at the chord's codes. The statement in Loop gain at lock that the loop at ff does not lock within 160 ns at code 0 comes from the settling run, whose ring and dividers are fitted B-sources. No bench of the project runs the loop rows at the codes that the ring's own counts give.

Model bench time-out
--------------------

The clean-clone CI at c34a68c, whose benches are those of 775547e, took a sign-off wall time of 7740 s (spec 5598 s, faults 2140 s) and 823 CPU-minutes, and ended SIGNOFF FAIL, because the model bench at tt had not finished within its 75-minute time-out and its nineteen rows had no figure. Every bench of that run took 1.4 to 1.5 times as long as at 775547e (the loop bench 70 to 75 minutes a corner against 47 to 52), and the CPU time rose by 1.4 times with the same benches, so this machine's cores ran slower that day. In the model bench at tt the pump bench's pulse run (121 ns at a 2 ps step limit) took 49 minutes, and the top level's lock runs, which waited for it, had not finished 23 minutes later.

At 433f9f4 the lock runs went beside the pump bench, since no lock run needs a figure of the pump. The model bench at tt alone on that change, beside the fault runs of the CI above, took 31 minutes and printed every figure as at 775547e. In the clean-clone CI at 433f9f4, though, the lock runs of all three corners ran beside their pump runs and the other benches, the machine's load stood at about 31 against about 12, and after 65 minutes the pulse run at tt had written 83% of its log, so the model bench at tt ran past its time-out again. The change is withdrawn. The pulse run is the longest serial run of the model bench, so the next attempt shortens it: a larger step limit away from the reference edges, as the settling run has, or fewer settling cycles from a better start.

CI time, tenth attempt
----------------------

The pump bench's pulse run was the longest serial run of the model bench, 21 to 24 minutes of a core at every corner, because it stepped at 2 ps through 30 reference cycles in which nothing switches between the edges. It now steps at up to 20 ps there. Four sine bursts at 50 GHz, each on a 1 pF capacitor of its own that touches no node of the chip, hold the step near 2.5 ps over the supply's rise, from 30 ps before each cycle's rising edges to 400 ps after the later one (the PFD's reset ends about 250 ps after the divided edge at ss), and about the gm pulse's edges, the falling edges and each change of level. The paced run takes klu, and nine of its twelve settling cycles run without edges at the long step, where the pump's mirror references settle. A paced run that stops on its time step runs again at the plain 2 ps limit. A 10 or 20 ps limit without the pace stopped at 1.2 ns, a 5 ps limit everywhere moved the zones by up to 1.5 ps, one burst alone made ngspice reject a quarter of its steps, and tails of 120 and 200 ps after the rising edges stopped at tt and ss. The run now takes 345 to 376 s of CPU at tt, ss and ff against 1228 to 1420 s, with the zones within 0.54 ps (ff) and 0.13 ps (tt and ss), the overlap within 0.07 ps and every charge within 0.1% or 0.002 fC.

The pulse run wrote its source times with five digits, so edges past 100 ns fell on 10 ps steps, and the late cycles took skews of 330 ps for a ring period (333.3 ps) and -160 ps for the parked phase (-164 ps). The times are now written to the femtosecond, which raised the late cycle left enabled from 86.5 to 88.1 fC at tt and lowered blanked_charge by 2% (model bench at tt outside sign-off at 074cc59).

The idle leakage runs spent their time in six operating points by gmin stepping, about 1200 iterations each, ahead of 4 ns transients in which every current held within 2 pA. Every held output now sits on one swept node, and one dc sweep a shunt gives every level, each point starting from the one before. The run takes 44 to 56 s of CPU against 168 to 192 s, with every leakage within 0.008 nA. The window run takes klu first and saves only the four near outputs, 188 to 198 s of CPU against 257 to 305 s with the same decisions. A window run paced like the pulse run halved its time at tt and ff, but at ff three edges fell by one sweep step (2.56 mV) and at ss it stopped on its time step, and the 3 ps deck's ff edges themselves move by two steps at 1.5 ps, so the window keeps its 3 ps stepping.

The flow's planted fault is listed first, so that its rerun of the whole flow starts ahead of the short reruns. A global route that held back half of M2's tracks and 40% of M3's, against a quarter of every layer's, cut the detailed router's violations after its first pass from 3888 to 3162 and its CPU time by 9.5% (52 against 58 minutes), which is not enough to take a change of the routed block's slacks. The flow takes 83 CPU-minutes, 58 of them in the detailed router, and runs twice in CI.

The loop bench at tt alone at dbdb36d, whose loop bench is that of 074cc59, took 35 minutes and 71 CPU-minutes: 21.6 minutes for the locked run, 20.5 for the settling run, 3.8 for each of the four search runs and 4.6 for the locked run's placement. The locked run and the settling run each follow the lock search, so the bench cannot end before about 34 minutes of one core, and at this rate its three corners take over 200 of CI's CPU-minutes.

The clean-clone CI at 074cc59 with an empty HOME did not end within this record. Its 1205 unit tests passed, and the osc, iq and logic benches printed the figures of 775547e, but the osc runs took 6 to 8.5 minutes against 4 to 6 at 775547e, so the cores ran about 1.4 times slower, as at c34a68c. With the shorter pulse run the three model benches reached their lock-gain runs within minutes of one another, each with five sweeps and ten trials at once, beside the three loop benches, the iq bench and the flow, and the machine's load stood at 25 to 33 on 8 cores. The model bench at every corner then passed its 75-minute time-out, at tt in its sweeps, whose runs had reached 56 to 62 ns of 79 ns after 33 minutes, and the loop bench at every corner passed its 100-minute time-out, at tt with its locked run at 31 of 49 ns and its settling run at 94 of 170 ns. That run therefore ends SIGNOFF FAIL. The model bench at tt outside sign-off at 074cc59, beside the loop bench at tt, took 27 minutes and 98 CPU-minutes, against 31 minutes at 433f9f4. The model bench's time-out is now 100 minutes, as the loop bench's, which leaves the CI's own two-hour bound as the limit on a slow day. The load, not any one run, is what makes the sign-off slow: a bench runs up to ten ngspice processes of its own (the model bench's lock-gain trials) while sign-off runs eight benches at once. The next attempt caps the ngspice runs of all benches together at the machine's cores, so that a bench's own runs wait for a free core and not the other way round, and takes the detector sweep's edges near the stable crossing only.

CI time, eleventh attempt
-------------------------

Every ngspice run now first takes one of as many slots as the machine has cores (``obeliq/slots.py``). In the CI at 074cc59 the benches ran up to 33 ngspice processes at once on 8 cores. A first version gave a free slot to the bench that had started first. In its clean-clone CI at 138e527 the three loop benches, which sign-off starts among the first, ended 43 to 50 minutes in, but the model benches, started seven minutes later, ran their block benches one run at a time behind every other bench, and 51 minutes in the model bench at ff was still in its band runs. That run was stopped there. A free slot now goes to the waiting run whose bench has the fewest runs going, then to the bench that started first. In the clean-clone CI at ed26360 every bench then moved, but the flow's detailed router ran eight threads at the same priority as the eight ngspice runs and took 3.6 to 3.7 cores, 60 CPU-minutes in 16 minutes against 58 for the whole router at six threads on a quieter machine, while each ngspice run got 0.5 to 0.65 of a core. 51 minutes in, the loop benches were still in their locked and settling runs and the model benches had not reached their lock-gain sweeps, and /proc/stat showed the 8 cores busy with no idle time. That run was stopped there. The flow now runs at nice 10, with ``OMP_WAIT_POLICY=PASSIVE`` so that its threads sleep rather than spin while they wait, and takes the cores that the ngspice runs leave.

The detector sweep of the model and gain benches stepped the sampling phase by 1/80 of a ring cycle over 18 measured reference edges, 79 ns of the top level at about 8 s of CPU a nanosecond. Over every divide at tt, ss and ff the stable crossing fell 0.49 to 0.78 rad after the first measured edge (model bench at tt at dbdb36d, ``make detector-gain`` at ss and ff). The sweep now steps by 1/40 of a cycle over nine measured edges (1.26 rad in 43 ns), which holds the crossing with two sampling phases or more within 0.4 rad on either side. On the waves of those runs every other phase alone gave slopes within -1.5% and +0.4% of the whole sweep's, and cubics over 0.2 to 0.3 rad of the crossing gave -1.4% to +0.3% of the 0.4 rad one, so the sparser sweep lies within the spread that the fit's own span gives. The model bench at tt at 138e527 gave slopes 0.2% to 1.3% lower than at dbdb36d, top bandwidth 8.25 to 13.65 MHz against 8.33 to 13.87 MHz and the same codes, in 20.6 minutes and 65 CPU-minutes against 27 and 98, and the gain bench gave 13.65 MHz against 13.86 MHz, its sweep taking 4.5 minutes of a core against about 10.

The lock search's first round of three runs, 6 mV apart, bracketed the target at tt, ss and ff in the CI at 074cc59, and the round after it moved the lock voltage by 0.01 mV at most. A first round that brackets the target now ends the search. The loop bench at tt at 138e527 took 27.6 minutes and 60 CPU-minutes against 35 and 71, with lock_ns 64 ns, a correction ratio of 0.909 against 0.910 and an agreement of 3.62% against 3.54%.

The flow takes eight threads in place of six.

The clean-clone CI at 9fd5a58 with an empty HOME took 108 minutes for the whole ``.ci/run`` and ended SIGNOFF OPEN: 1219 unit tests passed, 38 of 39 rows were met with frac_bandwidth_high in the pending list, and all five planted faults were caught. The sign-off took 6359 s (spec 5048 s, faults 1310 s) and 772 CPU-minutes by its ``times``. Every ngspice run then ran at 0.9 to 1.0 of a core, the loop benches ended 45 to 62 minutes into the spec phase and the model benches 67 to 76 minutes in, and the flow, at nice 10, reached its detailed router 72 minutes in, routed in 10 minutes and ended the spec phase 84 minutes in. Over the run's first 92 minutes /proc/stat counted 687 busy CPU-minutes on the 8 cores (81 of them at the flow's lower priority) and 53 idle, so the run was bound by the CPU time of its benches and the order of their runs can gain little more. That count is over the 589 CPU-minutes of the whole CI at 775547e, whose pump run and detector sweeps were longer, and the cause of the difference was not found. The rows of the osc, iq, logic, crossing and flow benches gave the figures of 775547e. The next attempt must cut CPU time itself: the whole transistor deck costs 64 ms a time point at its 2.5 ps limit, so the locked run and the search and placement runs take about 35 CPU-minutes a corner, and the flow's detailed router about 60 CPU-minutes a run.
