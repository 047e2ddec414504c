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
   * - fll_en, dz_sel
     - input
     - charge pump enable, dead zone (low acquire, high locked)
   * - ss_en
     - input
     - gates the gm pulse, high once the FLL has handed over
   * - preset
     - input
     - holds vctrl and C1 at vmid
   * - vco_en, rstn
     - input
     - ring enable, counter reset (active low)
   * - upq, dnq
     - output
     - qualified charge-pump pulses for the loss-of-lock flags
   * - vdd, vss
     - supply
     - 0.7 V ±5%

Operating conditions are 0.665 to 0.735 V and -40 to 125 °C. The corners of sign-off are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%). The osc bench runs each corner at both -40 and 125 °C.

Oscillator
----------

The band span is set from the osc bench at every corner and both temperature ends, which runs the ring with its real loads (a sampler, a div2 and an output buffer with its BUFx4 load on each of I and Q) over the 16 bands at vctrl 0.2, 0.375 and 0.55 V. The figures below come from the whole sign-off run named in the README, on transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest band, 0.2 V
     - Highest band, 0.55 V
     - Least overlap
   * - tt
     - -40 °C
     - 1.22 GHz
     - 7.85 GHz
     - 79.8%
   * - tt
     - 125 °C
     - 1.67 GHz
     - 7.53 GHz
     - 49.2%
   * - ss
     - -40 °C
     - 0.79 GHz
     - 5.32 GHz
     - 88.4%
   * - ss
     - 125 °C
     - 1.08 GHz
     - 5.17 GHz
     - 58.6%
   * - ff
     - -40 °C
     - 1.88 GHz
     - 11.55 GHz
     - 69.9%
   * - ff
     - 125 °C
     - 2.55 GHz
     - 10.89 GHz
     - 43.0%

The spread of the first-cut ring against tt at 25 °C is 0.68 to 1.52 times at the top of the highest band and 0.57 to 1.85 times at the bottom of the lowest, so the span at tt, 1.38 to 7.60 GHz, covers 3.0 to 5.0 GHz at every corner with 3% left at ss 125 °C for 5.0 GHz. At 4 GHz the ring runs in band 3 at tt, band 8 at ss and band 1 at ff, with K_VCO of 2.4, 1.0 and 4.5 GHz/V in the whole deck and a differential amplitude of 0.25 to 0.26 V. The core draws 0.17 mA at tt, far under the plan's 2.5 mA, and its phase noise has not been estimated yet. The whole IP draws 0.99 mW at tt and 4 GHz in the loop run, the output buffers included.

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
   * - charge-pump current Icp, boost
     - 45 µA and 180 µA at tt
     - transistors, cp bench
   * - dead zones, acquire and locked
     - 142 and 800 ps at tt, 164 and 860 ps at ss, 123 and 700 ps at ff
     - transistors, ``make deadzone``
   * - PFD reset overlap
     - 107 ps at tt, 152 ps at ss, 76 ps at ff
     - transistors, cp bench

The control logic chooses the gm trim from its own counts: K_VCO of each divide's band, counted on both dclk edges between the preset levels vmid ± 0.1 V, and Tp, counted with the pulse-width timer (``doc/logic.rst``). The code makes (g + 1)·KCOUNT·TP_COUNT nearest a target for each divide, generated from the typical corner's figures for a design bandwidth of 9.5 MHz. The model bench takes the code that the RTL chose in its closure, and the transistor loop run takes the code that the same rule gives from ideal counts.

The ring's common mode is 0.50 to 0.57 V at 4 GHz over the corners, because the cross-coupled PMOS loads are slvt. gm therefore has an NMOS input pair. Full-scale gm·Tp at tt falls from 13.9 fC/V at 0.37 V common mode to 9.3 fC/V at 0.58 V, and at ss it is 6.8 fC/V at 0.58 V. The benches measure gm at the ring's own common mode. gm has an input offset charge of about -0.2 fC a pulse, so the ring settles a few picoseconds from the zero of the held difference. The loop bench measures this offset and allows for it.

Control logic
-------------

The sequencer, the band and gain calibration, the lock detector and the APB registers are described in ``doc/logic.rst``. The figures below come from the logic (RTL in Icarus) closed around the model with each corner's block figures, in the model bench of the sign-off run named in the README. The transistor loop run holds the charge pump disabled, so the armed pump is covered by the model only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - cold start to 10 ps, worst N
     - 3.46 µs
     - 4.28 µs
     - 3.09 µs
     - model with logic
   * - relock 16 to 20 and 20 to 16, to 10 ps, worse direction
     - 928 ns
     - 1148 ns
     - 720 ns
     - model with logic
   * - bandwidth over N = 12 to 20, logic's own code
     - 8.4 to 10.9 MHz
     - 8.6 to 11.4 MHz
     - 7.4 to 12.0 MHz
     - model
   * - peaking, worst N
     - 0.29 dB
     - 0.22 dB
     - 0.45 dB
     - model
   * - gm trim code, N = 12 to 20
     - 2, 2, 3, 2, 2
     - 5, 6, 7, 7, 7
     - 1, 1, 1, 1, 1
     - logic

Relock at ss misses the specification's 1.0 µs, because the FLL with the present charge pump takes about 800 ns there (``doc/failures.rst``). The trim saturates at code 7 at ss for N = 16 to 20, where the bandwidth is still 8.6 to 10.6 MHz.

Review benches
--------------

These run outside sign-off as make targets, on the schematic.

``make ring-op`` prints the operating point of the loaded ring at ss 0.665 V, -40 and 125 °C, in bands 0 and 15 at vctrl 0.2 and 0.55 V. The tail sits at 0.18 to 0.46 V, the ring's common mode at 0.37 to 0.58 V and the pair has 33 to 168 mV above saturation. The fine-tune device is in triode at vctrl 0.55 V. At ss -40 °C, band 15 and vctrl 0.55 V the DC solution is latched, with 45 mV over saturation in one stage and 242 mV in the other. The ring oscillates from every start that the osc bench uses, but the latched state still exists.

``make deadzone`` drives the PFD and charge pump with the divided edge 0 to 30 ps outside each zone at tt, ss 125 °C and ff -40 °C. At zero phase error no qualified pulse and no charge appear at any corner. The acquire zone lies 40 to 55 ps above the PFD's reset overlap at every corner.

``make lpf-preset`` starts the filter with C1 at 0 V and at 0.55 V and presets it. C1 comes within 5 mV of vmid after 158 to 177 ns at tt, 249 to 262 ns at ss and 88 to 106 ns at ff. That is longer than the 40 ns start state of the plan, so the preset must be held through the band search. The open preset switches leak 6 nA at ss with vctrl at 0.55 V, 0.024 fC a reference cycle.

``make divider`` runs div2, c2c and the counter from a differential source at the ring's amplitude. The chain divides correctly at 4 GHz with M = 8 and at 6.5 and 10 GHz with M = 7 at tt, and at 6.5 GHz with M = 7, 9 and 6 at ss 125 °C. div2 alone divides from 2 to 12 GHz at ss and ff. At ss, M = 8 and 10 failed with a reset shorter than five divided clocks and were not run again. The counter needs rstn low for at least five divided clocks after power-up and after every change of M.
