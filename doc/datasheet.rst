obeliq datasheet
================

obeliq multiplies a 250 MHz reference by N = 12, 14, 16, 18 or 20 and gives 3.0 to 5.0 GHz in I and Q. The reference samples the two-stage ring oscillator directly, and a gm stage gated by a 0.5 ns pulse puts charge proportional to the held ring voltage on a passive filter (R1 in series with C1, C2 across). A frequency-locked helper loop (CML divide-by-2, counter, tri-state PFD, charge pump with dead zone) pulls the ring into capture range and then stays armed in a dead zone of 700 to 880 ps. Control logic on the reference clock calibrates the bands and the loop gain and sequences start-up, hand-off, lock detection and divide changes (``doc/logic.rst``). Every analog block is a hand-written transistor subcircuit on the ASAP7 PDK, and only the resistors and capacitors are ideal, scaled by the corner factors ``rfactor`` and ``cfactor``.

Every figure below says where it comes from: transistors (an ngspice run of the schematic with 0.15 fF of estimated wire load on every local net) or the model (the per-cycle phase-domain model in ``model/`` with gains from block benches at the same corner). Nothing is drawn, so no figure comes from an extracted layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - input
     - 250 MHz reference, CMOS levels
   * - clk_i, clk_ib, clk_q, clk_qb
     - output
     - 3.0 to 5.0 GHz CMOS clocks, I and Q, each for a BUFx4_ASAP7_75t_R and 5 fF
   * - b3..b0
     - input
     - band code of the ring, 0 slowest
   * - m3..m0
     - input
     - counter modulus M = N/2, 6 to 10
   * - g2..g0
     - input
     - gm trim, code c gives (1 + c)/8 of full scale
   * - s3..s0
     - input
     - FLL pump scale, code s gives (1 + s) pump units of about 6 µA
   * - fll_en, dz_sel, boost_en
     - input
     - charge pump enable, dead zone (low acquire, high locked), boost enable (the boost runs only with dz_sel low and boost_en high)
   * - pull
     - input
     - with preset high, opens the vctrl preset switch and keeps C1 on the level, so the pump pulls the phase in through vctrl alone
   * - kick
     - input
     - held for one reference cycle, gives one up pulse of the pump as wide as the gm pulse, for the logic's gm check
   * - ss_en
     - input
     - gates the gm pulse, high once the FLL has handed over
   * - preset
     - input
     - holds vctrl and C1 at the preset level and powers the level string
   * - vco_en, rstn
     - input
     - ring enable, counter reset (active low)
   * - upq, dnq
     - output
     - qualified charge-pump pulses for the loss-of-lock flags
   * - near
     - output
     - window comparator, high while the held I difference is inside the window and the held Q difference is positive
   * - pl3..pl0
     - input
     - preset level code k, vdd·(7 + k)/28: 8 is vmid, 12 and 4 are vmid ± 0.1 V·vdd/0.7, steps of 25 mV·vdd/0.7
   * - tp_run, tp_trip
     - input, output
     - pulse-width timer start and its trip, 1280 pulse widths later
   * - vdd, vss
     - supply
     - 0.7 V ±5%

Operating conditions are 0.665 to 0.735 V and -40 to 125 °C. The corners of sign-off are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%). The osc bench runs each corner at both -40 and 125 °C.

Oscillator
----------

The band span is set from the osc bench at every corner and both temperature ends, which runs the ring with its real loads (a sampler, a div2 and an output buffer with its BUFx4 load on each of I and Q) over the 16 bands at vctrl 0.2, 0.375 and 0.55 V. The figures below are transistors, from the osc bench of the whole sign-off run in CI at commit 6824bc2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest band, 0.2 V
     - Highest band, 0.55 V
     - Least overlap
   * - tt
     - -40 °C
     - 1.21 GHz
     - 8.22 GHz
     - 78.9%
   * - tt
     - 125 °C
     - 1.69 GHz
     - 7.65 GHz
     - 50.0%
   * - ss
     - -40 °C
     - 0.80 GHz
     - 5.62 GHz
     - 87.3%
   * - ss
     - 125 °C
     - 1.14 GHz
     - 5.30 GHz
     - 56.6%
   * - ff
     - -40 °C
     - 1.86 GHz
     - 12.02 GHz
     - 68.9%
   * - ff
     - 125 °C
     - 2.54 GHz
     - 10.97 GHz
     - 41.8%

The ring core is sized for phase noise. Every device and capacitor of the first-cut core was scaled by 16 and every resistor divided by 16, with the NMOS pair at twice the minimum length (l = 40 nm) for flicker noise. The load capacitors went up 13-fold, because the longer pair adds gate load. The fixed leg is 800 Ω rather than the scaled 625 Ω, which kept 3.0 GHz in reach at ff 125 °C. At 4 GHz the core draws 2.61 mA (1.83 mW) at tt in band 3, and band 15 draws 6.96 mA at tt. The fine tune (vctrl 0.2 to 0.55 V) covers 1.71 band steps at tt in band 3 and at least 1.61 in any band at any corner.

``make ring-start`` raises vco_en 3 ns after the supply with no initial condition on the ring, in bands 0 and 15 at vctrl 0.375 V. The ring started in every case: at tt, ss and ff within 0.14 to 1.64 ns, and at the four crossings of ``doc/crossings.rst`` within 0.18 to 1.00 ns (ring of commit ee7e92f, transistors).

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - R1, C1, C2
     - 10 kΩ, 60 pF, 0.5 pF (×rfactor, ×cfactor)
     - design
   * - gm pulse width Tp
     - 0.50 ns at tt
     - transistors, pulser bench
   * - full-scale gm·Tp at 0.54 V input common mode
     - 11.0 fC/V at tt
     - transistors, gm bench
   * - charge-pump current Icp at scale code s, boost
     - (1 + s)·5.87 µA up and (1 + s)·5.84 µA down at tt (5.9 to 93.7 µA), 5.6 to 90.1 µA at ss; boost 5.0 times Icp
     - transistors, pump bench (``benches/fll.py``) in the model bench at 37c57c0
   * - idle pump leakage into vctrl and C1, worst over codes and 0.2 to 0.55 V
     - 0.87 nA at tt, 4.94 nA at ss (out of the nodes), 7.79 nA at ff 125 °C 0.665 V
     - transistors, pump bench (model bench at 37c57c0; the ff crossing from the pump bench alone)
   * - dead zones, acquire and locked
     - 145 and 773 ps at tt, 206 and 777 ps at ss, 104 and 775 ps at ff; locked 605 ps at ff 125 °C 0.665 V and 591 ps at ss with R and C at -20%
     - transistors, pump bench of the rebuilt pump
   * - PFD reset overlap
     - 107 ps at tt, 152 ps at ss, 76 ps at ff
     - transistors, cp bench
   * - acquire zone of the rebuilt pump, and its margin over the overlap
     - 145 ps (1.36) at tt, 206 ps (1.36) at ss, 104 ps (1.36) at ff, 206 ps (1.36) at ss with R and C at -20%
     - transistors, pump bench; the zone is a replica of the PFD's reset path, so it follows the overlap and not cfactor

Lock on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench takes the lock rows from two runs at each corner, because the whole deck's lock run of 220 ns took about 38 minutes a corner in CI before the pump was scaled, and the whole deck has grown since. Both start from the band and trim code of the logic's rule and from the lock voltage that short open-loop runs of the whole deck find for 4 GHz. ``make lock-deck CORNER=ss`` runs the lock row's start on the whole transistor deck, which the settling run stands in for, and its one run is below.

The settling run starts from the lock row's state (C1 at its locked voltage, vctrl 10 mV above it and the reference 90° late) and runs 160 ns. The ring, both div2, the c2c, the counter and the output buffers are B-sources fitted at the corner to the last open-loop run of the lock search: the ring's four outputs as Fourier series of five harmonics in the ring phase, K_VCO about the lock voltage, the phase of dclk's rising edge in the ring cycle and the counter's delay after it. Every other block is transistors. The run steps at up to 5 ps between reference edges and at about 2.5 ps from 50 ps before each edge to 250 ps after it, which two bench nodes that reach nothing in the chip hold (``doc/failures.rst``). The divided clock is held low until 3 ns after the first reference edge, as the counter is held in reset, so its first edge comes on the second reference edge, and the pump is enabled after that pair. lock_ns and model_agreement come from this run.

The locked run takes ten reference cycles of the whole transistor deck from C1 and vctrl at the lock voltage, with the ring 4 ps late (inside the 5 ps lock band), the counter released and the pump armed as after hand-off. It gives the count of ring cycles in each divided period (locked_count), the gm charge of each cycle against its phase error over gm·Tp times the detector's slope at lock (locked_correction, where a negative ratio would be a correction of the wrong sign), and spur, power, the qualified pulses and the pump's charge over its last six whole reference cycles.

The figures of both runs in CI at 3b197a3 (clean clone, ``.ci/run``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - lock time under 5 ps (lock row)
     - 64 ns
     - 48 ns
     - 64 ns
     - settling run
   * - agreement with the model (gm charge characteristic)
     - 3.49%
     - 0.93%
     - 7.97%
     - settling run
   * - ring cycles per divided period
     - 16
     - 16
     - 16
     - locked run
   * - gm charge per ps of error over the block figures' expectation
     - 0.91
     - 0.96
     - 0.84
     - locked run
   * - reference spur
     - -77.2 dBc
     - -72.8 dBc
     - -71.5 dBc
     - locked run
   * - power
     - 2.30 mW
     - 2.65 mW
     - 2.16 mW
     - locked run
   * - qualified pump pulses and pump charge over the locked cycles
     - 0, -2.8 zC
     - 0, 1.4 aC
     - 0, -2.8 zC
     - locked run

The whole-deck lock ran once, at ss (0.665 V, 125 °C, R and C at +20%), by ``make lock-deck CORNER=ss`` at commit 4007a69, beside a loop bench run at ss at the same commit (``python3 benches/loop.py`` with ``OBELIQ_CORNER=ss``). The whole-deck run holds every block as transistors, the ring, the dividers, the counter and the output buffers too, and places its start with the reference delay, because its ring cannot take a start phase. Its lock run of 160 ns took 42 minutes and the bench 60 minutes, with other runs on the machine. Its spur comes from its own last six reference cycles, so it is not the locked run's figure.

.. list-table::
   :header-rows: 1

   * - Figure at ss, commit 4007a69
     - Whole deck (``make lock-deck``)
     - Settling and locked runs (loop bench)
   * - first error
     - -57.3 ps (-82.5°)
     - -61.0 ps (-87.9°)
   * - lock time under 5 ps
     - 48 ns
     - 48 ns
   * - agreement with the model (gm charge characteristic)
     - 1.63%
     - 0.93%
   * - reference spur
     - -70.1 dBc, last six cycles of the lock run
     - -72.8 dBc, locked run
   * - qualified pump pulses at the end
     - 0
     - 0

The whole deck's first error came 5.2 ps short of the -62.5 ps that its placement expected, where the settling run's came 1.4 ps short. The placement reads the error against the model's settled offset, and each run's errors are read against the run's own settled phase, so the shortfall is the difference of the two offsets. The whole deck locked in the same 48 ns from that smaller step, and its error stayed within 0.93 ps of the model's over the run.

The control logic chooses the gm trim from its own counts: K_VCO of each divide's band, counted on both dclk edges between the preset levels vmid ± 0.1 V, and Tp, counted with the pulse-width timer (``doc/logic.rst``). The code makes (g + 1)·KCOUNT·TP_COUNT nearest a target for each divide, generated from the typical corner's figures for a design bandwidth of 9.5 MHz. The model bench takes the code that the RTL chose in its closure, and the transistor loop run takes the code that the same rule gives from ideal counts.

The ring's common mode is 0.50 to 0.57 V at 4 GHz over the corners, because the cross-coupled PMOS loads are slvt. gm therefore has an NMOS input pair. Full-scale gm·Tp at tt falls from 13.9 fC/V at 0.37 V common mode to 9.3 fC/V at 0.58 V, and at ss it is 6.8 fC/V at 0.58 V. The benches measure gm at the ring's own common mode. gm has an input offset charge of about -0.2 fC a pulse, so the ring settles a few picoseconds from the zero of the held difference. The loop bench measures this offset and allows for it.

Window comparator, preset levels and pulse-width timer
------------------------------------------------------

The window comparator (``circuits/window.sp``) decides on every falling reference edge, after the gm pulse, with three clocked latches: the upper and lower edges of the window on the held I difference and the sign of the held Q difference. A 70 kΩ ladder of 10 µA sets the edges, and the modulus bits select its taps, so the window follows N and the supply. The preset levels (``circuits/levels.sp``) come from a 28-unit resistor string whose head and foot switches conduct only while preset is high, so the string draws current only in preset. Code k on pl3 to pl0 turns on one of 16 taps, each an slvt NMOS and PMOS pair, and puts vmid at vdd·(7 + k)/28. The decoder is 133 transistors. Preset, pl3 and pl2 pass down a tree of transmission gates to four active-low rows, pl1 and pl0 select one of four columns, and each tap's PMOS gate is a transmission gate from its row with a pull-up, followed by an inverter for its NMOS gate. Every row is high outside preset, so no tap conducts. The tree starts from its own inverter on preset rather than from the head switch's driver, and the tap gates cross mid-supply within 0.26 ns of the preset edge at ss, -40 °C and 0.665 V. Outside preset, vmid is held by a 6 µA divider in the bias block. The pulse-width timer (``circuits/timer.sp``) is a copy of the pulser's ramp on 1280 times its capacitance (18.85 pF), so its trip follows the pulser's width over the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - window half-width at N = 12, 16, 20
     - 76.3, 102.3, 128.3 mV
     - 66.0, 89.5, 112.9 mV
     - 89.1, 120.2, 151.4 mV
     - transistors, ``make window``
   * - window centre
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
     - transistors, no mismatch
   * - preset level steps, up and down
     - +100.4, -101.1 mV
     - not run alone
     - +104.0, -105.6 mV
     - transistors, levels run of ``benches/lpf_preset.py``
   * - timer, ratio to the pulser's Tp
     - 637.3 ns, 1279.9
     - 1272.4
     - 527.3 ns, 1279.5
     - transistors, ``make timer``

The window figures come from ``benches/window.py`` run once at each corner on the tree of commit 0ef1a9d with the bench's present sweep (±50 mV about the nominal edge in 40 decisions, 3 ps steps), which the next commit holds. The timer and level figures come from the timer bench and the levels run at commit 0ef1a9d. The model bench measures all of them at its corner and the logic's closure uses them. The window spreads from 89.5 mV at ss to 120.2 mV at ff at N = 16, so the ±90 mV that the lock detector's false-loss estimate assumed holds at ss with no margin.

Noise
-----

The jitter figures are estimates. ngspice has no periodic noise analysis, the kit's model cards leave the noise parameters at BSIM-CMG defaults and the reference's own phase noise is left out. ``doc/noise.rst`` gives the method: the ring's impulse sensitivity function from 32 charge kicks in one transient, its noise sources from ``.noise`` at 24 points of the cycle, and the sampler's kT/C, the gm stage, the reference buffer and the charge pump through the model's closed loop at N = 16.

.. list-table::
   :header-rows: 1

   * - Figure at 4 GHz
     - tt
     - ss
     - ff
     - Source
   * - integrated jitter, 100 kHz to 100 MHz
     - 1.71 ps rms
     - 1.31 ps rms
     - 2.36 ps rms
     - estimate, model bench
   * - L(1 MHz), locked
     - -101.3 dBc/Hz
     - -104.6 dBc/Hz
     - -98.7 dBc/Hz
     - estimate, model bench
   * - ring nodes, ring tail
     - 1.58, 0.54 ps rms
     - 1.19, 0.34 ps rms
     - 2.21, 0.78 ps rms
     - estimate, impulse sensitivity function and ``.noise``
   * - reference buffer, gm stage, sampler kT/C, charge pump
     - 0.30, 0.12, 0.07, 0.01 ps rms
     - 0.40, 0.10, 0.08, 0.04 ps rms
     - 0.21, 0.14, 0.07, 0.00 ps rms
     - estimate, ``.noise`` and kT/C

The figures come from the model bench (``OBELIQ_CORNER=<corner> python3 benches/loop.py model``) at commit 30dfc9c for tt and on the tree of commit 9a8b967 for ss and ff, and ``plots/phase_noise_tt.png`` plots the tt run by source. The ring's own noise between the filter zero (265 kHz) and the loop bandwidth sets the figure. The project's goal of 1.0 ps at the worst corner is not reached: ff gives 2.36 ps.

I and Q
-------

The iq bench runs the ring with its loads and output buffers near 5 GHz at each corner, for 30 fixed seeds. Every transistor of the ring, the samplers, the dividers and the output buffers gets its own threshold shift (delvtrand), drawn with σ = 20 mV over the square root of its fins, untrimmed. The error is the spacing of clk_q against clk_i from their zero crossings, less 90°, on the worse of the rising and falling edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - I/Q error, worst of 30 seeds
     - 2.04° (seed 30)
     - 2.11° (seed 30)
     - 2.10° (seed 6)
   * - output buffer edge into BUFx4 and 5 fF, rise and fall (20 to 80%)
     - 13.7, 11.0 ps
     - 19.9, 15.0 ps
     - 10.0, 8.4 ps
   * - reference buffer edge into its load, rise and fall
     - 5.0, 4.2 ps
     - 6.7, 5.5 ps
     - 4.1, 3.5 ps

These are transistors, from ``benches/iq.py`` at commit c29c9fe (tt, ff) and 0ef1a9d (ss). The project's goal of 1.5° is not reached. The output buffers' second stage is AC-coupled and self-biased, so their threshold mismatch no longer turns into duty-cycle skew (``doc/failures.rst``).

Power
-----

The whole IP draws 2.30 mW at tt and 4 GHz in the loop bench of the CI run at commit 6824bc2 (transistors). That figure includes the output buffers' drive into their loads, while the BUFx4 loads themselves run from a separate bench supply. ``make power`` (``benches/power.py``, ``doc/power.rst``) gives each instance of the top level its own supply net and ammeter in a copy of the top, runs the whole deck locked at 4 GHz and averages each block's power over 32 ns. At tt (commit 5324fd3, transistors) the blocks add up to 2.295 mW, equal to the supply source of the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (µW)
   * - ring oscillator (xvco)
     - 1776
   * - divide-by-2, I and Q (xdiv2_i, xdiv2_q)
     - 141 each
   * - output buffers, I and Q (xoutbuf_i, xoutbuf_q)
     - 72 each
   * - charge pump (xcp)
     - 22
   * - counter (xcounter)
     - 15
   * - bias (xbias)
     - 15
   * - level converter (xc2c)
     - 14
   * - transconductor (xgm)
     - 10
   * - window comparator (xwindow)
     - 8
   * - pulser, PFD, samplers, reference buffer, gate, levels, timer, filter
     - 9 together
   * - total
     - 2295

The string of the preset levels draws 1171 µA only while preset is high, so it does not appear in the locked figure. Power is given at the typical corner only, as the specification asks.

Control logic
-------------

The sequencer, the band and gain calibration, the lock detector and the APB registers are described in ``doc/logic.rst``. The figures below come from the logic (RTL in Icarus) closed around the model with each corner's block figures, in the model bench of the whole sign-off run in CI at commit 6824bc2. The transistor loop run holds the charge pump armed in its locked zone, as the logic leaves it after hand-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - cold start to 10 ps, worst N
     - 3.48 µs
     - 4.36 µs
     - 2.98 µs
     - model with logic
   * - relock 16 to 20 and 20 to 16, to 10 ps, worse direction
     - 964 ns
     - 1316 ns
     - 788 ns
     - model with logic
   * - bandwidth over N = 12 to 20, logic's own code
     - 8.3 to 10.2 MHz
     - 10.1 to 11.7 MHz
     - 6.2 to 12.0 MHz
     - model
   * - peaking, worst N
     - 0.29 dB
     - 0.20 dB
     - 0.52 dB
     - model
   * - gm trim code, N = 12 to 20
     - 1, 2, 2, 2, 2
     - 4, 5, 6, 7, 7
     - 0, 0, 1, 1, 1
     - logic

Relock at ss misses the specification's 1.0 µs (1316 ns from N = 20 to 16), because the FLL with the present charge pump is underdamped on the slow bands there (``doc/failures.rst``). The trim saturates at code 7 at ss for N = 18 and 20, where the bandwidth is still 10.1 to 11.7 MHz, and sits at code 0 at ff for N = 12 and 14, where it is 6.2 and 6.4 MHz.

Review benches
--------------

These run outside sign-off as make targets, on the schematic.

``make ring-op`` prints the operating point of the loaded ring at ss 0.665 V, -40 and 125 °C, in bands 0 and 15 at vctrl 0.2 and 0.55 V. The tail sits at 0.18 to 0.46 V, the ring's common mode at 0.37 to 0.58 V and the pair has 33 to 168 mV above saturation. The fine-tune device is in triode at vctrl 0.55 V. At ss -40 °C, band 15 and vctrl 0.55 V the DC solution is latched, with 45 mV over saturation in one stage and 242 mV in the other. The ring oscillates from every start that the osc bench uses, but the latched state still exists.

``make deadzone`` drives the PFD and charge pump with the divided edge 0 to 30 ps outside each zone at tt, ss 125 °C and ff -40 °C. At zero phase error no qualified pulse and no charge appear at any corner. The acquire zone lies 40 to 55 ps above the PFD's reset overlap at every corner.

``make lpf-preset`` starts the filter with C1 at 0 V and at 0.55 V and presets it. C1 comes within 5 mV of vmid after 158 to 177 ns at tt, 249 to 262 ns at ss and 88 to 106 ns at ff. That is longer than the 40 ns start state of the plan, so the preset must be held through the band search. The open preset switches leak 6 nA at ss with vctrl at 0.55 V, 0.024 fC a reference cycle.

``make divider`` runs div2, c2c and the counter from a differential source at the ring's amplitude. The chain divides correctly at 4 GHz with M = 8 and at 6.5 and 10 GHz with M = 7 at tt, and at 6.5 GHz with M = 7, 9 and 6 at ss 125 °C. div2 alone divides from 2 to 12 GHz at ss and ff. At ss, M = 8 and 10 failed with a reset shorter than five divided clocks and were not run again. The counter needs rstn low for at least five divided clocks after power-up and after every change of M.
