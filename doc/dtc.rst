Fractional divide with a DTC
============================

The sections up to Steps are the plan, and their figures are estimates from ``model/dtc.py``. The DTC block of step 1 exists as ``circuits/dtc.sp`` with its bench ``benches/dtc.py`` (Built block, below). It is not yet joined into ``circuits/obeliq.sp``, is not in ``signoff/obeliq.toml`` and is not signed off. No RTL of the fractional mode exists.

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

``circuits/dtc.sp`` holds the subcircuit ``dtc`` and the code-bit cells ``dtcbit1``, ``dtcbit2``, ``dtcbit4`` and ``dtcbit8``, which differ only in the strength of their switch drivers. The block is not joined into ``circuits/obeliq.sp`` and is not signed off.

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
   * - bp
     - in
     - gate of a 10 µA bias unit from the bias block
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

Architecture
~~~~~~~~~~~~

The DTC is a discharging ramp with a switched capacitor bank and an inverter comparator. While in is low, a PMOS switch of 128 fins holds the ramp node at vdd. On the rising edge of in it opens, and an NMOS switch of 64 fins connects a constant-current sink of 78 fins (l = 40 nm), about 0.7 mA at the trip point at tt. The sink mirrors a one-fin diode fed by one bias unit, filtered by 100 kΩ and 1 pF. The ramp node carries 64 fixed units and eight binary-weighted bits of 1 to 128 units, each unit 4 fF to vdd behind 4 fins of an slvt PMOS switch. A set bit connects its capacitor's bottom plate to vdd. A clear bit shorts its capacitor to the ramp through a PMOS of one eighth of the fins, because a floating bottom plate kept a memory of earlier codes of about 1 ps. The fixed units sit behind an always-on switch of the same fins a unit, so that they lag the ramp as a set bit does.

The comparator is three inverters (2, 2 and 4 fins) from the ramp. Its first stage trips near 0.33 V at tt and carries no load of its own: a 4 fF load there raised the comparator delay from code 0 to code 255 by about 60 ps and bent the delay by several ps. The output is a NAND of in and the comparator (6 fins) and an inverter of 24 and 20 fins into the load, so the falling edge of in reaches out through two gates at every code.

Each code bit is a master-slave flip-flop of transmission gates and weak rvt keepers, the master open while in is high and the slave while in is low, so the code is taken on the falling edge of in and holds through the next rising edge. The logic sets the code after the rising edge, and the bench moves it 0.2 ns after each rising edge, while a long delay is still in flight.

The delay of code d is the fixed delay and the ramp time of the fixed units, the comparator, and d units of about 2.06 ps at tt, the unit capacitance times the ramp swing over the sink current. Current and capacitance follow the constant-gm bias and cfactor, which leaves the range to move by about 1.5 times from ff to ss.

Bench
~~~~~

``benches/dtc.py`` (``make dtc CORNER=c``) drives the block from a refbuf with a reference of 250 MHz whose high time alternates between 1.6 and 2.4 ns, the bias block on bp and 10 fF (times cfactor) on out. One transient sets all 256 codes in a fixed order (code k·37 mod 256 in cycle k) after two warm-up cycles. Each code is set 0.2 ns after a rising edge and shows in the next cycle, and ``obeliq.measure.edge_delays`` pairs each rising and falling edge of the reference with the output's next edge of the same kind. ``obeliq.measure.dtc_linearity`` gives the range (delay of code 255 less that of code 0), the mean step, the smallest and largest step and the peak INL from a least-squares line. The transient limits its step to 5 ps, and to 3 and then 2 ps if the kit stops on its time step. The bench prints the edge times (20 to 80%) and the mean supply power over the sweep.

The jitter is an estimate, with the BSIM-CMG default noise parameters, as the asap7 cards have no noise section. At code 255 the block is held at DC with in high and the ramp node at the comparator's trip point, through a noiseless resistor of 2·T/C and a noiseless current equal to the sink's, with T the ramp time and C the ramp capacitance from a transient at that code; white current noise on the ramp then has the variance that one ramp time of integration gives. The first stage's output noise from 1 MHz to 1 THz over its slope in the transient is the ramp and comparator share. The ramp node's noise in reset over the ramp's slope at the trip point is the reset share. The two add in power. ``dtc.power_uw`` is the supply power over one cycle at code 255.

Mismatch runs repeat the sweep with every device of the block and of each code bit given its own delvtrand, drawn from σ = 20 mV/√nfin with the fixed seeds 1 to 30 (``--seeds N`` runs the first N, 5 by default). ``tests/test_dtc_bench.py`` checks the measurements against known answers.

Results
~~~~~~~

All figures are from the dtc bench outside sign-off on an uncommitted tree, one run a corner: tt with ``--seeds 5``, ss and ff with ``--seeds 0``. The ff sweep stopped on its time step with the 5 ps limit and ran with 3 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.70 V, 25 °C
     - ss, 0.665 V, 125 °C, R and C +20%
     - ff, 0.735 V, -40 °C, R and C -20%
     - Row
   * - range
     - 525.0 ps
     - 627.2 ps
     - 415.4 ps
     - ≥ 400 ps
   * - mean step
     - 2.059 ps
     - 2.460 ps
     - 1.629 ps
     - 1.3 to 2 ps
   * - smallest and largest step
     - 1.41, 2.99 ps
     - 1.86, 3.04 ps
     - 1.17, 2.23 ps
     -
   * - delay of code 0
     - 180.6 ps
     - 225.3 ps
     - 148.4 ps
     -
   * - INL, nominal devices
     - 1.83 ps (code 0)
     - 4.09 ps (code 0)
     - 0.97 ps (code 3)
     -
   * - INL, worst of seeds 1 to 5
     - 1.86 ps (seed 1)
     - not run
     - not run
     - ≤ 1.0 ps over 30 seeds
   * - falling delay, spread over codes
     - 16.96 ps, 0.38 ps
     - 22.92 ps, 0.46 ps
     - 12.89 ps, 0.18 ps
     - fixed
   * - output edge, rise and fall
     - 9.2, 8.5 ps
     - 13.9, 12.5 ps
     - 5.8, 5.9 ps
     - ≤ 15 ps
   * - jitter at code 255 (estimate)
     - 1.88 ps rms
     - 2.88 ps rms
     - 1.52 ps rms
     - ≤ 150 fs rms
   * - power at code 255, mean over the sweep
     - 168, 109 µW
     - 180, 120 µW
     - 151, 100 µW
     - ≤ 300 µW at tt

The jitter estimate splits into 1.82 ps from the ramp and comparator and 0.49 ps from reset at tt, 2.75 and 0.86 ps at ss, and 1.50 and 0.29 ps at ff. The five seeds at tt give ranges of 469 to 642 ps and INL of 1.50 to 1.86 ps. The spread of the range is most likely the sink's mirror, whose diode has one fin and so the largest threshold draw; the share of each device was not separated.

What is met and what is not
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Met at the three corners run: the output edge (13.9 ps at ss), the falling edge at a fixed delay (within 0.5 ps over all codes), the code taken on the falling edge (every delay follows the code of the previous cycle, with the code moved 0.2 ns after each rising edge, under every delay longer than that), a range of at least 400 ps, and the power at tt.

Not met:

- Range and step together. The range follows the bias current, the ramp swing and cfactor, and moves by 1.51 times from ff to ss (415 to 627 ps), against the 1.275 that a range of at least 400 ps with a step of at most 2 ps allows. The unit was set so that ff keeps 400 ps, and the mean step is then 2.06 ps at tt and 2.46 ps at ss. A delay set by a ratio of like elements, or a range trim from the logic, is needed.
- INL. The nominal INL is 1.83 ps at tt, 4.09 ps at ss and 0.97 ps at ff, a bend at the low codes, where the share of the ramp capacitance that does not lag the ramp (the switches' parasitics and the comparator) is largest, and the comparator's delay still grows with the ramp's slope. Only 5 of the 30 seeds were run.
- Jitter. The estimate is 1.52 to 2.88 ps over the corners, ten to twenty times the row. Most of it is the first comparator stage's output noise at its DC trip point, integrated to 1 THz. A quasi-static estimate of an unloaded inverter may overstate the noise of a stage that crosses its trip point within tens of ps, but no other estimate was made, and the comparator needs a bandwidth limit or a larger first stage for this row.
- Settling of the code within 1 ns was not measured, although every delay was taken with the code moved 0.2 ns after the rising edge.
- ss at -40 °C and ff at 125 °C were not run, nor the doubled wire load.
