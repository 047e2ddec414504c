Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it by hand and with small per-cycle models. Cases R1 to R10 came from that review, R11 to R15 from the review of the revised plan after the first loop, R16 to R20 from the review of the third plan, R21 to R27 from the review of the integer IP as a whole and of the plan of the fractional mode (R21 from the netlists and the loop bench's runs, R22 from a two-source ngspice deck), R28 from a run of the top level's detector with vctrl held, and R29 from the pump bench run on the bias block's bn. Cases S1 to S6 came from a second reading of the plan and were not simulated by the reviewers. Each case keeps the test or run that covers it and the state of that test in this tree.

Status is one of: met (the test runs in CI and passes), run (the bench exists and was run outside CI, with the result given), or open (the part that covers it is not built yet, and the case is listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The ring's tail sits at VDD less a PMOS and an NMOS gate voltage. With rvt devices the fine-tune NMOS crosses its threshold inside the tuning range, so K_VCO varies about 18:1 and the bandwidth falls to 1.1 MHz with 3.1 dB peaking.
     - serious
     - slvt pair and load, a degenerated fine-tune device in strong inversion over the tuning range, the band puts vctrl mid-range, and a 3-bit gm trim.
     - The osc bench prints the tail voltage and K_VCO of every band at every corner and both temperature ends. Bandwidth and peaking rows over all five N. Status: met. K_VCO at 4 GHz is 1.0 GHz/V at ss and 4.5 GHz/V at ff, more than 2:1 over the corners, and the gain trim takes it up.
   * - R2
     - The ring's common mode is about 0.3 V at ss, so DC-coupled dividers and buffers, NMOS gm pairs and an NMOS sampler have no headroom.
     - serious
     - div2 and outbuf AC-coupled and self-biased, a PMOS gm pair, a transmission-gate sampler.
     - ``make ring-op``: loaded ring at ss 0.665 V, -40 and 125 C. Status: run. The ring's common mode is 0.37 to 0.58 V, higher than the plan's, so gm has an NMOS input pair. At ss -40 C, band 15 and vctrl 0.55 V a latched DC state between the stages exists.
   * - R3
     - The PFD's reset overlap is longer than a 20 ps dead zone, so the qualified pulses fire every cycle at zero error and acquisition never ends.
     - serious
     - The dead zone acts on the exclusive parts of up and dn, the acquire zone is set above the overlap, and the qualified pulses set flags that the reference domain reads through two flip-flops.
     - ``make deadzone``: pfd and cp at tt, ss 125 C and ff -40 C with the divided edge 0 to 30 ps outside each zone, and at zero error. Status: run, no pulse at zero error at any corner. The logic bench case of an exactly locked FLL: met, it hands off after four windows (70 cycles) with no pulse. The plan's 20 cycles no longer apply, because the hand-off needs four windows (R11).
   * - R4
     - The ring locks to the sampler's opening, tens of picoseconds after the reference edge, so an error measured from the edge never drops under 5 ps.
     - serious
     - Phase error is measured from the settled phase, the circular mean of the last 12 reference cycles.
     - ``tests/test_measure.py`` with a 40 ps static skew, and the TT loop run. Status: met.
   * - R5
     - A divide change from 16 to 20 moves the ring 2.5 to 4.6 band steps, so a search around the stored band ends with a false no-band flag.
     - serious
     - Cold start stores every band's count, and a divide change picks the nearest predicted band and confirms it.
     - Logic bench relocks 16 to 20, 20 to 16 and 12 to 20 from lock points 80 mV either side of vmid, and the model bench's relock at each corner. Status: met in the logic bench; the relock row is open at ss (R11).
   * - R6
     - A successive-approximation search leaves the band up to a full step low, beyond the fine-tune reach.
     - serious
     - The band whose count is nearest W·N/2 is chosen, then its nearer neighbour is confirmed.
     - Logic bench sweep of the band table scaled from 0.70 to 1.30 in 0.5% steps at every N, each locking with vctrl inside 0.2 to 0.6 V. Status: met (605 cold starts).
   * - R7
     - The preset held only vctrl, so C1 followed through R1 with a 300 ns time constant and the search counted at a stale vctrl.
     - serious
     - Preset switches of about 500 Ω on both vctrl and the R1-C1 node, held through the search.
     - ``make lpf-preset``: C1 started at 0 V and at 0.55 V. Status: run. C1 settles within 5 mV after 88 to 262 ns over the corners, longer than the plan's 40 ns start state, so the preset is held through the search. Status: met, the logic presets vctrl and C1 through start, calibration and search.
   * - R8
     - With the whole filter 10 mV high the ring is 10 MHz off, beyond the proportional pull of any passive filter that meets the bandwidth and peaking rows.
     - serious
     - The lock row starts from the state after hand-off (C1 locked, vctrl 10 mV high, 90 degrees late). The whole-filter case is the stretch figure ``model.pullin_ns``.
     - The transistor loop at every corner, and ``model.pullin_ns``. Status: met (80 to 92 ns); the pull-in stretch figure is 2.5 µs at ss and beyond 20 µs at ff.
   * - R9
     - The supply and resistor spreads move the tail current by far more than the plan's ±30%, so a span sized for it misses 3.0 GHz at ff or 5.0 GHz at ss.
     - serious
     - The band span at TT is set from the osc bench at ss and ff at both temperature ends.
     - Range and overlap rows at every corner and both temperature ends, and ``make crossings`` outside CI. Status: met at every corner and both temperature ends with the rescaled ring (fmin 2.54 GHz at ff 125 °C, fmax 5.31 GHz at ss 125 °C, overlap 41.8%). The crossings (``doc/crossings.rst``, run on the rescaled ring) meet the range rows at all four crossings (fmin 0.80 to 2.35 GHz, fmax 5.62 to 10.09 GHz, overlap 38.1 to 93.1%), and the ring starts from its enable in bands 0 and 15 at every crossing. The doubled wire load is open.
   * - R10
     - With a 300 ns filter zero and hand-off after 8 quiet cycles, relock exceeded 3.5 µs and cold start 5.1 µs.
     - serious
     - Hand-off after 16 quiet cycles, Icp about 50 µA and C1 preset.
     - Model relock and cold start at every corner through the logic's closure. Status: cold start met (3.0 to 4.4 µs), relock open at ss (R11).
   * - S1
     - Cold start at 0.665 V stores the band table, the supply then rises to 0.735 V and N steps from 16 to 20. Every band is 22 to 41% faster, the stored band and its neighbour both miss 5 GHz, and the search reports no band although a lower band would serve.
     - serious
     - The search scales the stored table by the first window's ratio of measured to stored count, chooses the band again and confirms it with the second window. Calibration runs again before no band is reported.
     - Logic bench supply step after calibration (bands 22 to 41% faster), then 16 to 20. Status: met.
   * - S2
     - Calibration counts bands far above the dividers' range. A divider that drops alternate edges on an 8 GHz band counts exactly the target for N = 16, and the confirming window, the FLL and the lock check all agree with it.
     - serious
     - The search scans upward from the lowest band, stops at the first count above the N = 20 target and marks the bands above it unusable. The divider chain is specified to the first band above 5 GHz at every corner.
     - ``make divider``: div2 alone divides from 2 to 12 GHz at ss 125 C and ff -40 C, the whole chain at 6.5 GHz at ss 125 C and 10 GHz at tt. Status: run for the divider; met for the logic in the logic bench's case of a divider that drops alternate edges above the first band past 5 GHz.
   * - S3
     - After a step of N the FLL corrects the frequency in about 30 ns, but C1 then follows only through R1 with a 600 ns time constant, so relock takes about 2.6 µs.
     - serious
     - The charge pump has a second output of about four times Icp into the R1-C1 node, active only in acquisition.
     - ``cp`` has the boost output (180 µA at tt). Logic bench relocks with targets half a band step from vmid. Status: met.
   * - S4
     - gm·Tp·R1 follows R·C, so the passives' spread moves the loop gain from 0.64 to 1.44 of nominal, and a K_VCO measured from a few counts adds up to 16%. The gain falls to about 0.54 of nominal, under the bandwidth row.
     - serious
     - The trim is chosen from the measured loop gain, including R1 and the pulse width, and K_VCO is measured over a longer window.
     - The logic chooses the code from its own counts of K_VCO for each divide and of Tp (``doc/logic.rst``), and the model bench prints the bandwidth at every N and corner with that code. Status: met. The pulse-width timer is transistors (``circuits/timer.sp``, 1280 times the pulser's ramp, 637 ns at tt against 1280·Tp = 637 ns), and the model bench takes its measured figure.
   * - S5
     - The lock flag rises four cycles after hand-off, while the sampling loop still has up to 160 degrees of error, and a dead gm or pulser still gets a lock flag.
     - moderate
     - A window comparator on the hold voltages, and lock raised only after the sampled error has stayed small for 16 reference cycles.
     - Logic bench monitor of the flag against the true phase error in every case, and the dead gm case at every N, also with the ring put exactly on frequency at the hand-off (under 0.01 ps a cycle of drift) and the hand-off phase inside and outside the near window. Status: met. The window comparator is transistors (``circuits/window.sp``), and the model bench takes its measured threshold and offset. Because a ring without gm that the FLL leaves on frequency holds ``near`` as well as a lock does, the logic proves gm once after each start and failure: a pump kick, gated by the gm pulse (``circuits/cp.sp``) and repeated up to three times while the phase stays inside, moves the phase out of the window, and the sampling loop must bring it back (``doc/logic.rst``).
   * - S6
     - A stacked PMOS output in gm has only 115 mV at ss with vctrl at 0.55 V, so gm collapses near the top of the tuning range.
     - serious
     - gm has a single PMOS and a single NMOS output device a slice, and the model takes gm at the locked vctrl of each N.
     - Row ``gm_headroom``: full-scale gm at the ends of the tuning range against the middle, at every corner. Status: met, 0.92 at ss.
   * - R11
     - With boost the acquire loop's slow pole is 65 to 135 ns, the phase creeps to the edge of the acquire zone and the qualified pulses shrink without stopping, so a hand-off after 16 quiet cycles comes 0.7 to 1.3 µs after acquisition starts at ss.
     - serious
     - Hand-off on frequency, with the charge pump kept armed in its locked zone. On the chip model a frequency-only hand-off left C1 30 to 40 mV short (see ``doc/failures.rst``), so the hand-off needs one window within ±1, four windows within ±1, no change of flag polarity for 16 cycles and 8 quiet cycles.
     - Model relock in both directions at every corner through the logic's closure (``relock`` row), and the logic bench's relock cases. Status: met. With the pump scaled by its code, the predicted preset, C1 held through the pull-in and the hand-off at the first quiet cycle, the model bench gives 632 ns at tt, 648 ns at ss and 732 ns at ff in CI at aeba323 (964, 1316 and 788 ns with the fixed pump).
   * - R12
     - After a divide change without a preset, a table scaled by a count taken at the old locked vctrl picks a band whose range starts above the target, vctrl pins and acquire has no exit.
     - serious
     - Search presets vctrl and C1 to vmid before it counts, acquire and settle have time-outs, then one recalibration, then the no-band flag.
     - Logic bench relock from lock points 80 mV either side of vmid, and the case with no band in range. Status: met in the logic bench (relocks from ±80 mV, no band in range, acquire and settle time-outs).
   * - R13
     - K_VCO for a divide first used at a divide change costs about 1 µs to measure, and an estimate from adjacent bands is good to ±30%.
     - serious
     - What the gain calibration needs for all five divides is measured at cold start.
     - Model bandwidth with the logic's own code at every divide and corner, and the cold start row. Status: met. Cold start measures all five divides within 3.1 to 4.3 µs, and the bandwidth with the logic's code is 7.4 to 12.0 MHz over every divide and corner.
   * - R14
     - A·gm·Tp·R1 goes as R·C, which counts of K_VCO never see.
     - serious
     - The first loop's figures show that it does not: gm·R1 holds and Tp moves with the pulser's threshold. The chip measures Tp with a copy of the pulser's ramp and K_VCO by counts (``doc/failures.rst``).
     - Model bandwidth and peaking at every divide and corner with the logic's code. At the crossings with passives against transistors the model bench stops before its bandwidth, at ss with R and C at -20% on the acquire zone under the PFD's reset overlap and at ff with R and C at +20% on the preset-levels run at -40 °C (``doc/crossings.rst``). Status: met on the model with the logic's code (peaking at most 0.45 dB); the passive crossings are open.
   * - R15
     - A ±30 mV near window is 4.8 ps at 4 GHz, so with 4 ps rms of jitter a false loss of lock comes every 17 µs.
     - serious
     - A window of ±90 mV, about ±3.5 σ of the held difference at 4 ps, and loss of lock from the count check or near in fewer than 192 of 256 cycles.
     - Logic bench: 100 µs locked with 4 ps rms at the sampling instant, and a dead gm that never flags lock. Status: met in the logic bench (1.37 ps rms of error, no loss of lock over 25000 cycles, and no lock flag with a dead gm at any divide). The transistor window measures ±89.5 mV (ss) to ±120.2 mV (ff) at N = 16, and the jitter estimate is 1.3 to 2.4 ps rms over the corners, under the 4 ps that the case assumes.
   * - R16
     - With the counter free-running through the preset, the hand-off windows overlap the FLL's phase pull-in, and in 40 start phases 16 of 80 relocks at ss handed off with C1 more than 10 MHz off.
     - serious
     - The preset state releases ``rstn`` and the preset on the same reference edge, the hand-off windows start there, and counts taken during the preset only confirm the band (``doc/logic.rst``).
     - Logic bench relocks from 40 start phases at tt and ss with prediction errors of ±12 and ±50 MHz, each hand-off checked against 6 MHz. Status: met in the logic bench. With C1 held through the pull-in, the worst C1 offset at a hand-off is 0.86 MHz at ss and 0.69 MHz at tt over the 320 spread relocks, and each relock is checked against the 1000 ns row. The earlier trace that handed off 4.7 MHz off came before the hold, when the pull-in's charge ended on C1.
   * - R17
     - The relock budget left out C1's return to vmid, the neighbour's count and the four hand-off windows, so it summed to 0.84 to 1.08 µs at ss.
     - serious
     - A divide change presets straight to the level predicted from the cold-start counts and confirms it with one count; the neighbour is counted only on a miss, through the search.
     - The model bench prints the time of each relock step at every corner. Status: met. Preset is entered 28 ns and acquire 204 ns after the divide write, settle at 472 ns, and the relock row gives 632 ns at tt, 648 ns at ss and 732 ns at ff in the model bench in CI at aeba323. The stretch row (500 ns) is missed at every corner.
   * - R18
     - A 300 µA pump with an eightfold boost is overdamped at ss, so its slow pole stays near R1·C1/(1 + b).
     - serious
     - The pump's current is (1 + s) units of about 6 µA, and the logic sets s so that (s + 1)·KCOUNT is nearest a target set for ζ = 1 at tt. The boost is five times the pump.
     - The model bench prints ζ and the natural frequency at every divide and corner. Status: printed in CI at aeba323: ζ 0.93 to 1.02 and 3.0 to 3.3 MHz at tt; ζ 1.18 to 1.41 and 2.6 to 3.1 MHz at ss, where the pump code is at full scale (15) for N = 18 and 20; ζ 0.62 to 0.71 and 3.1 to 3.5 MHz at ff, where the code sits at 0 to 2 and a unit of about 6 µA is the smallest step, so ff stays underdamped.
   * - R19
     - The pump left 1.26 fC over the locked run at ss, above a 10 nA budget, and a scaled boost would leak more.
     - serious
     - Every output leg has an rvt switch at the rail and the rvt mirror device at the output, both at l = 40 nm and both off when idle, with the middle node pulled to the opposite rail.
     - Own row ``cp_leakage`` (at most 10 nA) at every corner from the pump bench, and the model takes the leakage. Status: met, 0.87 nA at tt, 4.95 nA at ss and 1.18 nA at ff in the model bench in CI at aeba323; 7.79 nA at the ff 125 °C 0.665 V crossing in the pump bench.
   * - R20
     - The top band at ss was feared to miss 5 MHz of bandwidth at full gain.
     - none
     - No change; the headroom is noted.
     - The model bench marks the divides whose gain code is at full scale. Status: met (printed in CI); at ss N = 18 and 20 are at code 7, with bandwidths of 11.7 and 9.3 MHz.
   * - R21
     - The window raised ``near`` only while the held Q difference was positive, but the transistor ring leads I by Q, so at the stable (falling) crossing of the I difference the held Q difference is about -0.26 V. On a chip ``near`` would never rise, the gm check would time out and the sequencer would end in fail with the no-band flag. No whole-deck run read ``near``.
     - serious
     - The window's Q comparator is swapped, so ``near`` needs ``hqn`` above ``hqp``. The osc bench prints the crossing that the loop holds (from the signs of gm and K_VCO) and the Q difference there, the crossing bench prints ``near`` at both crossings on the loaded ring's own samplers, the window bench prints the sign of Q with which ``near`` rises, and the model and the behavioural model take both signs.
     - Own rows ``near_stable`` and ``near_unstable`` (crossing bench, loaded ring's samplers and the window with the sampling edge sliding over the cycle, at every corner) and ``near_locked`` (``near`` high at every edge of the locked run of the whole transistor deck). Status: the three rows are met on nominal devices (README's table). With threshold mismatch over 30 seeds, the settled held I difference lies outside the window for 11 to 18 of the seeds at tt, ss and ff (``make near-margin``, ``doc/logic.rst``), so the window's centring is open.
   * - R22
     - The noise bench's held decks set four node voltages and four inductors on one ``alterparam`` line each, and ngspice applies only the first assignment of such a line, so three ring nodes sat at 0.4 V at every snapshot and every jitter figure was pessimistic.
     - serious
     - One assignment a line.
     - ``tests/test_noise_bench.py`` reads back the operating point and the inductors of a held deck at two snapshots. The jitter estimate runs at every corner in the model bench. Status: met.
   * - R23
     - At an odd N or a fractional divide the divided edge lags the DTC's edge by 0 or 1 ring period, wider than the acquire zone's quiet width, so the FLL fires every cycle and never hands off.
     - serious
     - The logic blanks both pump legs in the cycles that lag by a period, or a glitch-free choice of dclk or its complement removes the lag.
     - Per-cycle FLL runs for N = 13 to 19 at four fractions; a pump bench case with the divided edge stepping by one ring period. Status: the logic's lag bit, the blank and the doubled pump code are built, and the sequencer leaves the flags of a blanked comparison out of its counts, which then hold, because the pump bench shows the PFD's flags still rising with the pump blanked. The pump bench's stepping case and the locked zone's margin run at every corner in the model bench (own rows blanked_charge and locked_margin), and the model's FLL runs at every corner give own rows frac_handoff and frac_pulses. The blank is not yet joined into the transistor chip, so no transistor run has a fractional divide.
   * - R24
     - Near α = 0 or 1 the sign-sign LMS on the DTC gain has almost no information and G random-walks to a spur of about -32 dBc.
     - serious
     - Below min(α, 1 - α) = 1/16 the gain is updated only in the cycles after each wrap of the accumulator.
     - Model runs of 400 µs with ff's noise over 10 seeds at eight fractions. Status: open, not built.
   * - R25
     - An open-loop period search at cold start reads one output period to only about 2% at ff.
     - serious
     - The period is calibrated in integer lock at N = 16 by alternating the DTC code by one estimated output period.
     - Model cold start at ff over 10 seeds. Status: open, not built.
   * - R26
     - Counting K_VCO of every band that a fractional divide can choose takes cold start at ss to about 5.8 µs.
     - serious
     - The gain counts of the bands between the integer divides' bands are interpolated.
     - Model cold start at ss in the fractional mode; bandwidth and peaking at fractional divides. Status: open. The logic counts no band beyond the integer divides' and takes the codes of an even divide at a fractional one, with a search from vmid; the model follows it and prints bandwidth and peaking at the fractional divides (own rows frac_bandwidth_low, frac_bandwidth_high and frac_peaking). KCOUNT is not interpolated, so with the loop gain at lock measured on the top level frac_bandwidth_high misses at tt (16.6 MHz from 16.5 to 17.25 on band 3 with N = 16's code) and is pending, and the fractional cold start with the logic is not run.
   * - R28
     - Bandwidth rows took the ring's amplitude and chord K_VCO, under the loop gain at lock by 1.2 to 1.4.
     - serious
     - Gain targets from the top level's measured slope and K_VCO.
     - top_bandwidth rows, top_peaking. Status: run, 5.7 to 13.9 MHz.
   * - R29
     - The pump bench's own bn diode hid that 21 nm pump mirrors copy the 40 nm bias diode 1.5 times.
     - minor
     - Pump mirrors 40 nm; bench biased by the bias block.
     - locked_margin, relock, cold_start. Status: run, locked margin 1.758 to 1.864.
   * - R27
     - CI's CPU time already puts it near 60 minutes on 8 cores before any fractional run.
     - serious
     - The fractional settling run runs in CI at tt only, and CPU time is cut elsewhere.
     - The CI log's sign-off CPU time and wall time. Status: open, CI time stays in ``signoff/pending``.
