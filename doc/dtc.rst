Fractional divide with a DTC
============================

The sections up to Steps are the plan, and their figures are estimates from ``model/dtc.py``. The DTC block of step 1 exists as ``circuits/dtc.sp`` with its bench ``benches/dtc.py`` (Built block, below). It is not yet joined into ``circuits/obeliq.sp``, is not in ``signoff/obeliq.toml`` and is not signed off. The fraction in the logic (``doc/logic.rst``) and in the model is built, and the model bench prints the fractional figures at every corner (Fractional mode on the model, below).

Design
------

A fractional divide N + α (0 < α < 1) puts a digital-to-time converter (DTC) between the reference buffer and the sampler. At reference edge k the ring has run k(N + α) turns, so its next rising zero crossing lies u_k = (-kα mod 1) output periods after the edge. The DTC delays the sampling edge by u_k·T_out, and the sampler then sees the ring at its zero crossing at every edge, as it does at an integer divide. The pulser takes the delayed edge as well, so that the gm pulse keeps its place after the sample. The control logic holds α in a new register, adds it to a phase accumulator once a reference cycle and scales the accumulator by the DTC's gain, in codes per output period, to give the code.

Any error in the delay is a time error at the sampler. The loop passes it to the output through the closed loop H, as it passes the reference's own phase, so the loop filters nothing that lies inside its bandwidth. The DTC's errors that matter are these:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Error
     - Effect at the output
   * - rounding to the nearest code
     - white, Δ/√12 rms a reference cycle once the fraction is dithered, so the output jitter is Δ/√12 · √(2·B_n/f_ref), with B_n the integral of \|H\|² up to f_ref/2
   * - gain error γ (the period calibration)
     - a sawtooth of γ·T_out along u_k, whose fundamental is γ·T_out/π at the spur offset, giving 20·log10(γ·\|H\|) dBc at every N
   * - bow INL of peak p over the range R
     - with r = T_out/R, a fundamental of 4p·√((r(1 - r)/π)² + (r²/π²)²), which is 4p/π² when the period fills the range
   * - any periodic error along u_k
     - a spur at min(α, 1 - α)·f_ref, of 20·log10(π·f_out·a·\|H\|) dBc for a fundamental of a seconds

The spur offset is small for a fraction close to an integer, where \|H\| is close to 1, so those channels set the limits on INL and gain error.

Range and resolution
--------------------

The DTC has to span one period of the slowest output, 333 ps at 3.0 GHz, and 20% more for the spread of its delay over the corners, so 400 ps. Eight bits then give a step of 1.56 ps and 451 fs rms of rounding error.

Estimates
---------

The figures come from ``python3 -m model.dtc`` (400 ps, 8 bits, a bow INL of 1 ps and a gain error of 1%) at commit 48e76cc, with the nominal loop of ``model/params.py`` scaled in gm to 7.9 MHz (about its own bandwidth) and to 12.0 MHz (near the widest figure of the bandwidth row, 11.96 MHz at ff). They are estimates from the model, and not from transistors. The fraction is 1/64, a spur offset of 3.91 MHz.

.. list-table::
   :header-rows: 1

   * - Loop bandwidth
     - B_n
     - \|H\| at 3.91 MHz
     - Rounding jitter at the output
     - INL spur, 3.0 / 4.0 / 5.0 GHz
     - Gain-error spur
   * - 7.9 MHz
     - 10.3 MHz
     - 0.928
     - 129 fs rms
     - -50.7 / -48.1 / -46.2 dBc
     - -40.6 dBc
   * - 12.0 MHz
     - 14.5 MHz
     - 0.986
     - 154 fs rms
     - -50.2 / -47.6 / -45.7 dBc
     - -40.1 dBc

The rounding jitter adds in quadrature to the 2.37 ps of the integer loop's estimate at ff, so it takes less than 0.01 ps of the jitter row's margin. The spurs are the concern. The row's -33 dBc is met with 1 ps of INL and 1% of gain error, but the gain-error spur does not fall with N, so a calibration to 0.3% (-50 dBc) is the aim. With ``--gain-error 0.003 --inl-ps 0.5`` the same run gives -50.6 dBc for the gain error and -51.7 dBc for the INL at 5.0 GHz in the 12 MHz loop.

Steps
-----

1. A DTC circuit of 400 ps and 8 bits ahead of the sampler and the pulser, and a bench for its delay, INL and jitter at every corner. The DTC's own jitter grows with its delay and is not in ``model/dtc.py``.
2. Background calibration of the DTC's gain from the sign of the held I difference against u_k, to within 0.3%.
3. Dither of the fraction below the LSB, so that rounding turns into noise rather than spurs.
4. The FLL at a fractional divide. The counter would alternate M and M + 1 with the accumulator's carries, and the divided edge would then wander by up to two ring periods (667 ps at 3.0 GHz), which lies inside the locked zone of 700 to 880 ps with little margin. This has to be settled before the counter changes.
5. A fraction register and the accumulator in ``rtl/``, with the sequencer's counts and the gain calibration taken at N + α.
6. The fraction in ``model/chip.py`` and in the behavioural model of ``doc/behavioural.rst``, and the logic bench and ``make svmodel`` at fractional divides.

``tests/test_dtc.py`` checks the closed forms against the delay sequence itself, the known spur of a 1 ps bow over one period (-45.86 dBc at 4 GHz in band) and its 6.02 dB rise when the INL doubles, the noise bandwidth of a first-order loop, and that a garbled design, fraction or frequency is refused.

Built block
-----------

``circuits/dtc.sp`` holds the subcircuit ``dtc`` and the code-bit cell ``dtcbit``. The block is not joined into ``circuits/obeliq.sp`` and is not signed off. This is the second design; the first, a ramp whose slope the code set through a switched capacitor bank, is in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - in
     - in
     - buffered reference from refbuf, 250 MHz, 40/60 to 60/40 duty
   * - out
     - out
     - in with its rising edge delayed by the code; its falling edge follows in at a fixed delay
   * - d0 to d7
     - in
     - code d, CMOS levels, taken on the falling edge of in
   * - t0, t1
     - in
     - range trim t = 2·t1 + t0, static, set by the logic from G
   * - bp
     - in
     - gate line of the 10 µA bias units from the bias block; the block takes two units
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

Architecture
~~~~~~~~~~~~

The DTC is a constant-slope ramp whose starting voltage the code sets. While in is low, a 320-fin rvt PMOS holds the ramp node at vdd. The node carries 760 fF of fixed capacitance and a bank of eight binary-weighted capacitors of 1 to 128 units of 2 fF, 510 fF in all, whose bottom plates sit at vdd. On the rising edge the reset opens and each clear bit's plate is pulled to vss by a NAND of the code bit and a buffered copy of in, so the ramp steps down by vdd·C_clear/C_total, up to about 0.4·vdd at code 0. After a chain of four loaded inverters a 256-fin start switch joins the ramp to a cascoded current sink, which discharges it at a constant slope to the comparator's trip point near 0.33 V. Every code reaches the comparator on the same slope, so the comparator's delay is the same at every code, and the step is vdd·C_unit/I_sink.

The sink starts after the step has settled because the plate drivers are RC-limited, and a plate still moving when the ramp trips would bend the delay of the low codes. The start switch sits above the cascode, so that until the start the sink holds the cascode's source and drain at vss. A switch below the cascode left a node that floated in reset, and the delay then moved by up to 1 ps with the duty of the cycle before. A set bit's plate is held at vdd by a PMOS of one fin for two units and a clear bit's plate at vss by two series NMOS of the same ratio, so every plate lags the ramp by about the same time constant, which only scales the step.

The sink is 144 lvt fingers of twice the minimum length, mirrored from a two-fin diode fed by one bias unit through 400 kΩ and 4 pF, a pole near 100 kHz on the bias block's noise. The trim adds 32 (t0) and 64 (t1) fingers through switches in their sources, where the switches' noise is degenerated. The cascode has 128 fins and its gate comes from a second bias unit through 5 kΩ into a long diode, with 1 pF on the gate. The comparator is three inverters of 64, 16 and 4 fins. The wide first stage is set by its channel noise at the trip point, which dominates the jitter estimate. The output is the NAND of in and the comparator followed by an inverter of 24 and 20 fins into the load, so the falling edge of in reaches out through two gates at every code.

Each code bit is a master-slave flip-flop of transmission gates and weak rvt keepers, the master open while in is high and the slave while in is low, so the code is taken on the falling edge of in and holds through the next rising edge. Its clocks have their own three-stage branch from in.

Range trim
~~~~~~~~~~

The step is vdd·C_unit/I_sink. The capacitors follow cfactor and the sink follows the bias current, so at one trim the range moves by about 1.5 times from ff to ss, against the 1.275 that a range of at least 400 ps with a step of at most 2 ps allows. The two-bit trim scales the sink by 1, 1.22, 1.44 and 1.67 in fingers, which moves G by 10 to 13% a setting in the measured tables below, 1.39 times from trim 0 to trim 3 at tt.

The logic sets the trim from G, the reference period in DTC steps, which the DTC period calibration measures. The window is 2000 ≤ G ≤ 2550, a step from 1.569 ps (255 steps in 400 ps) to 2 ps. The trim resets to 1. After each calibration, if G > 2550 the logic lowers the trim by one (fewer fingers, longer steps), if G < 2000 it raises it by one, and it calibrates again, until G lies in the window or the trim is at an end. One setting moves G by less than the 27.5% width of the window, so the logic cannot step over it. A trim at an end with G still outside the window raises the calibration's out-of-range interrupt. The rule uses no corner knowledge, and ``benches/dtc.py`` applies it (``choose_trim``) to the G of each setting.

Bench
~~~~~

``benches/dtc.py`` (``make dtc CORNER=c``) drives the block from a refbuf with a reference of 250 MHz whose high time alternates between 1.6 and 2.4 ns, the bias block on bp and 10 fF (times cfactor) on out. ``obeliq.measure.edge_delays`` pairs each rising and falling edge of the reference with the output's next edge of the same kind. The transients limit their step to 3 ps, and to 2 ps if the kit stops on its time step.

1. Trim scan. For each trim a transient of eight cycles takes codes 0, 255 and 0. In the third and sixth cycles the code moves 40 ps after the reference's edge, while that edge is in flight, and the delay of that edge is compared with the cycle before, which took the same code. The bench prints range, step and G of each trim, the shifts, and the trim that the logic's rule settles on. ``--trims-only`` stops here.
2. Nominal sweep at that trim. All 256 codes in a fixed order (code k·37 mod 256 in cycle k), each set 0.2 ns after a rising edge and shown in the next cycle, in four transients of 64 codes with two warm-up cycles each. The code bits move 2 ps apart, because two sweeps whose eight bits moved at one instant stopped on their time step there. ``obeliq.measure.dtc_linearity`` gives the range, the mean step, the smallest and largest step and the peak INL from a least-squares line. The sweep also gives the falling delays, the output edges (20 to 80%), the supply power of each cycle (``dtc.power_uw`` is the largest, ``dtc.power_mean_uw`` the mean) and the longest time from a falling edge of in to the last move of a code bit's driver (``dtc.code_settle_ns``).
3. Mismatch. Every device of the block and of each code bit gets its own delvtrand from σ = 20 mV/√nfin with the fixed seeds 1 to 30 (``--seeds N`` runs the first N, 5 by default). A seed's sweep takes 32 codes, every eighth code with the three lowest bits in turn (0, 9, 18, ... 63, 64, ... 255), so it holds each major carry. ``--all-codes`` sweeps all 256 codes for every seed, and ``make dtc-seeds CORNER=c`` runs all 30 seeds that way. ``dtc.inl_ps`` is the worst seed's peak INL over the codes it swept.
4. Jitter estimate at code 255, the full delay, with the BSIM-CMG default noise parameters, as the asap7 cards have no noise section. The block is held at DC with in high and the ramp at the comparator's trip point. A 10 H inductor to a source at the trip voltage sets the operating point and is open across the noise band, where a noiseless resistor of 2·T/C loads the ramp, with T the ramp time and C the ramp capacitance from a transient at that code; white current noise on the ramp then has the variance that one ramp time of integration gives. The first comparator stage's output noise from 1 MHz to 1 THz over its slope in the transient is the ramp, sink, bias and comparator share. The ramp node's noise in reset over the ramp's slope at the trip point is the reset share. The two add in power. The inverters ahead of the sink's start are not in the estimate.

``tests/test_dtc_bench.py`` checks the measurements, the trim rule, the code sets and the stimulus against known answers.

Results
~~~~~~~

All figures are transistor-level from the dtc bench outside sign-off, one run a corner with the defaults (five seeds of 32 codes): ``OBELIQ_CORNER=c python3 benches/dtc.py <folder>``, which is what ``make dtc CORNER=c`` runs. tt and ss ran at commit ded7c46, and ff at a268728, whose bench also reruns at the shortest time step any nominal part needed (the circuit is the same). Every transient of tt and ss ran with the 3 ps step. At ff three nominal parts and seeds 1 and 2 stopped on their time step at 3 ps, so the whole nominal sweep and those seeds ran at 2 ps; an earlier ff run that mixed the two steps put its 3 ps part about 0.3 ps off the others. The jitter is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.70 V, 25 °C
     - ss, 0.665 V, 125 °C, R and C +20%
     - ff, 0.735 V, -40 °C, R and C -20%
     - Row
   * - trim the logic settles on
     - 1
     - 2
     - 0
     - 
   * - range
     - 477.2 ps
     - 503.5 ps
     - 436.2 ps
     - ≥ 400 ps
   * - mean step
     - 1.871 ps
     - 1.975 ps
     - 1.710 ps
     - 1.3 to 2 ps
   * - smallest and largest step
     - 1.69, 2.06 ps
     - 1.88, 2.06 ps
     - 1.55, 1.96 ps
     - 
   * - delay of code 0
     - 320.7 ps
     - 409.2 ps
     - 260.9 ps
     - 
   * - INL, nominal devices
     - 0.23 ps (code 2)
     - 0.41 ps (code 8)
     - 0.17 ps (code 222)
     - 
   * - INL, worst of seeds 1 to 5 (32 codes each)
     - 0.26 ps (seed 5)
     - 0.41 ps (seed 1)
     - 0.18 ps (seed 4)
     - ≤ 1.0 ps over 30 seeds
   * - range over seeds 1 to 5 at that trim
     - 347 to 574 ps
     - 429 to 552 ps
     - 279 to 568 ps
     - 
   * - falling delay, spread over codes
     - 13.58 ps, 0.07 ps
     - 19.18 ps, 0.04 ps
     - 9.99 ps, 0.06 ps
     - fixed
   * - shift of an edge in flight when the code moves 40 ps after it
     - 0.16 ps
     - 0.10 ps
     - 0.16 ps
     - 
   * - code settled after the falling edge
     - 75 ps
     - 96 ps
     - 62 ps
     - ≤ 1 ns
   * - output edge, rise and fall
     - 8.6, 7.8 ps
     - 13.7, 11.7 ps
     - 5.6, 5.1 ps
     - ≤ 15 ps
   * - jitter at code 255 (estimate)
     - 656 fs rms
     - 815 fs rms
     - 571 fs rms
     - ≤ 150 fs rms
   * - power, worst cycle and mean over the sweep
     - 220, 187 µW
     - 232, 196 µW
     - 216, 189 µW
     - ≤ 300 µW at tt
   * - CPU time of the bench, wall time
     - 28.9, 11.8 min
     - 28.1, 10.6 min
     - 48.7, 20.0 min
     -

The range and step of each trim from the scan, with the trim that the logic's rule settles on, are below. The rows at the other temperature end of each corner (ss at -40 °C, ff at 125 °C) and tt at both ends come from ``--trims-only`` runs at ded7c46 with ``OBELIQ_TEMP`` set. Each cell gives range, step and G.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim 0
     - trim 1
     - trim 2
     - trim 3
     - settles on
   * - tt
     - 539 ps, 2.114 ps, G 1892
     - 477 ps, 1.871 ps, G 2138
     - 428 ps, 1.680 ps, G 2381
     - 389 ps, 1.526 ps, G 2622
     - 1
   * - ss
     - 624 ps, 2.448 ps, G 1634
     - 556 ps, 2.182 ps, G 1833
     - 503 ps, 1.974 ps, G 2026
     - 461 ps, 1.807 ps, G 2213
     - 2
   * - ff
     - 436 ps, 1.709 ps, G 2340
     - 385 ps, 1.512 ps, G 2646
     - 346 ps, 1.357 ps, G 2947
     - 314 ps, 1.230 ps, G 3252
     - 0
   * - ss at -40 °C
     - 963 ps, 3.775 ps, G 1059
     - 846 ps, 3.319 ps, G 1205
     - 756 ps, 2.963 ps, G 1350
     - 683 ps, 2.679 ps, G 1493
     - 3, outside the window
   * - ff at 125 °C
     - 263 ps, 1.030 ps, G 3885
     - 235 ps, 0.922 ps, G 4339
     - 213 ps, 0.836 ps, G 4787
     - 195 ps, 0.765 ps, G 5225
     - 0, outside the window
   * - tt at -40 °C
     - 677 ps, 2.657 ps, G 1506
     - 597 ps, 2.340 ps, G 1710
     - 534 ps, 2.092 ps, G 1912
     - 483 ps, 1.893 ps, G 2114
     - 3
   * - tt at 125 °C
     - 419 ps, 1.642 ps, G 2436
     - 374 ps, 1.465 ps, G 2730
     - 338 ps, 1.325 ps, G 3019
     - 309 ps, 1.212 ps, G 3301
     - 0

The jitter estimate splits into 643.0 fs from the ramp, sink and comparator and 129.2 fs from reset at tt, 800.3 and 154.3 fs at ss, and 559.5 and 112.7 fs at ff. A breakdown of the held deck at tt, with the same 64-fin first stage but the trim switches still on the trim fingers' gates, put about half of the noise power in that stage's channel noise and about a sixth in the sink's.

What is met and what is not
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Met at tt, ss and ff at their sign-off temperatures: a range of at least 400 ps with a step of at most 2 ps at the trim that the logic settles on (477.2, 503.5 and 436.2 ps), the INL on nominal devices (0.23, 0.41 and 0.17 ps) and over seeds 1 to 5 (0.26, 0.41 and 0.18 ps), the output edge, the power at tt, the falling edge at a fixed delay, and the code taken on the falling edge and settled within 96 ps of it. Every delay of the sweeps follows the code of the cycle before, with the code moved 0.2 ns after each rising edge. The step at ss is 1.975 ps, within 1.5% of its limit, because the rule stops at the first setting inside the window.

Not met:

- Range and step at the other temperature end. At ss and -40 °C no trim reaches the window (the shortest step is 2.68 ps, G 1493), and at ff and 125 °C none does either (the longest step is 1.03 ps, G 3885). The step follows the bias current, which rises with temperature, and across both temperature ends the step moves by about 4.9 times (3.78 ps at ss -40 °C, trim 0, to 0.77 ps at ff 125 °C, trim 3), against the 1.39 of the trim. The ramp current has to track the capacitors (for example a switched-capacitor reference current at the reference rate), or the trim needs about four bits.
- Range over mismatch at one trim. At tt the five seeds span 347 to 574 ps at trim 1, and at ff 279 to 568 ps. The spread is most likely the draws of the one-unit bias PMOS and the two-fin mirror diode. The logic's rule would move the trim on such a chip, but the trim has little room left beyond the corner spread.
- Jitter. The estimate is 571 to 815 fs rms over the corners, four to five and a half times the row. The first comparator stage and the sink's white noise over the 0.8 ns ramp each take more than the 150 fs by themselves at this power.
- Edge in flight. A code that moves 40 ps after the reference's edge shifts that edge by up to 0.16 ps (the bench's own limit is 0.1 ps), far below the INL row but not zero. Moving the register's clocks onto their own branch from in did not remove it, and its path was not found.
- CPU time. The default bench took 28.9 CPU-minutes at tt, 28.1 at ss and 48.7 at ff, where the reruns at 2 ps added about a third (10.6 to 20.0 minutes of wall time with three runs at once), against about 5. Every transient with a step limit of 5 ps or more stopped on its time step in trials (with trap and gear), and at about 200 devices a 3 ps step costs about 1 CPU-second per ns, so the nominal sweep alone takes about 17 CPU-minutes.
- Not run: all 30 seeds, all 256 codes per seed, full sweeps at the other temperature ends, and the doubled wire load.

Fractional mode on the model
----------------------------

The chip model takes N + α. Every cycle it takes the divide word, the DTC code, the counter's modulus and the pump blank from ``model.fraction``, the bit-exact reference of the logic's path, and the delay of the code from a bow line with the second DTC's range and peak INL at the corner (``model.dtc.second_cut``). The PFD's flags of a blanked cycle are raised and left out of the hand-off's counts, as in the logic. At the 28 divides with N from 13 to 19 and α of 2^-8, 1/4, 1/2 and 1 - 2^-8, the search from vmid, acquire, hand-off, settle and 100 µs of lock run per cycle. The spur sweep takes α from 2^-8 to 1/2 on both sides of every integer from 12 to 19.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
     - Row
   * - latest hand-off
     - 308 cycles
     - 338 cycles
     - 304 cycles
     - under 500
   * - qualified pulses in 100 µs of lock
     - 0
     - 0
     - 0
     - none
   * - worst spur, G exact
     - -59.1 dBc
     - -53.5 dBc
     - -62.1 dBc
     - -50 dBc
   * - worst spur, G 0.3% off
     - -48.0 dBc
     - -45.8 dBc
     - -48.2 dBc
     -
   * - bandwidth
     - 7.97 to 12.14 MHz
     - 9.80 to 12.37 MHz
     - 6.22 to 11.98 MHz
     - 5 to 15 MHz
   * - peaking
     - 0.30 dB
     - 0.20 dB
     - 0.52 dB
     - 1.5 dB

The figures come from ``python3 -m model.dtc --figures tests/cases/logic_<c>.json --process <c>`` (ff from the model bench's own figures) on the tree of 2de2bb3. The worst spur lies at 19 + 255/256, 0.977 MHz from the carrier, where the loop passes the DTC's error almost whole. With the first DTC's line the spur was -40.9, -34.9 and -46.0 dBc (CI at 6e2cfc2). The bow is the model's shape of the INL, not the measured curve, and the spur with G 0.3% off misses the row, so the calibration of G and a measured table are the next steps. Cold start and relock at a fractional divide closed around the model are not run.

