obeliq datasheet
================

Overview
--------

obeliq multiplies a 250 MHz reference by N = 12, 14, 16, 18 or 20 and gives 3.0 to 5.0 GHz in I and Q. The reference samples the two-stage ring oscillator directly, and a gm stage gated by a 0.5 ns pulse puts charge proportional to the held ring voltage on a passive filter (R1 in series with C1, C2 across). No divider sits in the locked path. A frequency-locked helper loop (CML divide-by-2, counter, tri-state PFD, charge pump with dead zone) pulls the ring into capture range and then stays armed in a dead zone of 700 to 880 ps. Control logic on the reference clock calibrates the bands and the loop gain and sequences start-up, hand-off, lock detection and divide changes behind an APB register block, and a C library brings the IP up from a host (``doc/logic.rst``). Every analog block is a hand-written transistor subcircuit on the ASAP7 PDK. Only the resistors and capacitors are ideal, scaled by the corner factors ``rfactor`` and ``cfactor``.

Sources of figures
~~~~~~~~~~~~~~~~~~

Every figure in this manual names its source and its run. Nothing is drawn, so no figure comes from an extracted layout. The sources are:

- transistors: an ngspice run of the schematic with 0.15 fF of estimated wire load on each local net (``cwire`` in ``circuits/wire.sp``).
- model: the per-cycle phase-domain model in ``model/``, with gains from block benches at the same corner.
- model with logic: the RTL in Icarus closed around that model.
- estimate: the jitter estimate of ``doc/noise.rst``, built from ``.noise`` and the impulse sensitivity function.

A run is named by its bench and commit. "CI at 9fd5a58" is the whole ``signoff run signoff/obeliq.toml`` of ``.ci/run`` on a clean clone of commit 9fd5a58 with an empty HOME, the latest whole sign-off run (SIGNOFF OPEN: every gating row met except frac_bandwidth_high, which stands in the pending list, and all five planted faults caught). "CI at 775547e" is the run of the same kind on the same circuits before the detector sweep and the lock search were shortened, which gave the same figures for the osc, iq, logic, crossing and flow benches. "CI at 2de2bb3" is the last such run that ended SIGNOFF PASS, before the model took the loop gain at lock measured on the top level, and "CI at 8fea179" a run of the same kind that was stopped before its fault phase. Figures outside the table of rows keep the name of the run that made them, and "release check at f3c62cd" is ``signoff run signoff/obeliq.toml --release`` on a clean clone of commit f3c62cd. "CI at c8d858d", "CI at b85baa1", "CI at 3b197a3" and "CI at 6824bc2" are earlier whole sign-off runs of the same kind, and between c8d858d and f3c62cd no circuit, RTL or flow file changed. Design values are marked as such, and a figure whose run was not recorded says so.

Specification rows
~~~~~~~~~~~~~~~~~~

The limits are those of ``signoff/obeliq.limits.toml`` and the project's own rows of ``signoff/obeliq.toml``. The figure is the worst corner's, with the other corners after it. Every row that gates the sign-off met its limit except frac_bandwidth_high, which misses at tt and stands in ``signoff/pending``, and the stretch rows, which gate nothing, are reported as they came out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source, run
     - State
   * - range_low
     - ≤ 3.0 GHz
     - 2.54 GHz (ff, 125 °C)
     - transistors, osc bench, CI at 9fd5a58
     - met
   * - range_high
     - ≥ 5.0 GHz
     - 5.30 GHz (ss, 125 °C)
     - transistors, osc bench, CI at 9fd5a58
     - met
   * - band_overlap
     - ≥ 30%
     - 41.8% (ff, 125 °C)
     - transistors, osc bench, CI at 9fd5a58
     - met
   * - lock_tt
     - ≤ 160 ns
     - 64 ns from C1 at its locked voltage, vctrl alone 10 mV off it and 90° of phase error
     - transistors, settling run of the loop bench, CI at 9fd5a58
     - met
   * - lock
     - ≤ 160 ns
     - 68 ns (ff, at the chord's code 1), tt 64 ns, ss 56 ns, from C1 at its locked voltage, vctrl alone 10 mV off it and 90° of phase error
     - transistors, settling run of the loop bench, CI at 9fd5a58
     - met
   * - spur
     - ≤ -33 dBc
     - -71.9 dBc (ff), tt -78.5 dBc, ss -72.4 dBc
     - transistors, locked run of the loop bench, CI at 9fd5a58
     - met
   * - power
     - ≤ 20 mW at tt
     - 2.28 mW
     - transistors, locked run of the loop bench, CI at 9fd5a58
     - met
   * - model_agreement
     - ≤ 20%
     - 7.16% (ff, at the chord's code 1), tt 3.62%, ss 1.45%
     - model with the gm charge characteristic against the settling run, at the chord's codes, CI at 9fd5a58
     - met
   * - iq_error
     - ≤ 4°
     - 2.11° (ss), tt 2.04°, ff 2.10°
     - transistors, iq bench, 30 seeds, CI at 9fd5a58
     - met
   * - jitter
     - ≤ 4 ps rms
     - 1.19 ps (ff), tt 1.04 ps, ss 1.08 ps
     - estimate, model bench, CI at 9fd5a58
     - met
   * - bandwidth
     - 5 to 15 MHz
     - 5.60 to 12.25 MHz (ff), tt 8.02 to 13.65 MHz, ss 9.40 to 12.99 MHz
     - model with the loop gain at lock from the top level, at the chord's codes, model bench, CI at 9fd5a58
     - met
   * - peaking
     - ≤ 1.5 dB
     - 0.56 dB (ff), tt 0.30 dB, ss 0.21 dB
     - model, at the chord's codes, model bench, CI at 9fd5a58
     - met
   * - relock
     - ≤ 1000 ns
     - 920 ns (ff), tt 632 ns, ss 648 ns
     - model with logic, worst over first lags of 0.1 to 0.7 ns, model bench, CI at 9fd5a58
     - met
   * - cold_start
     - ≤ 5000 ns
     - 4116 ns (ss), tt 3264 ns, ff 3428 ns
     - model with logic, model bench, CI at 9fd5a58
     - met
   * - logic_bench
     - 0
     - 0 failures
     - model with logic, cocotb in Icarus, CI at 9fd5a58
     - met
   * - logic_reset
     - 0
     - 0 unknown outputs
     - RTL in Icarus (reset test), CI at 9fd5a58
     - met
   * - locked_count
     - 16
     - 16 at every corner
     - transistors, locked run, CI at 9fd5a58
     - met
   * - locked_correction
     - 0.5 to 2.0
     - 0.83 (ff), tt 0.91, ss 0.94
     - transistors, locked run against the block figures, CI at 9fd5a58
     - met
   * - cp_leakage
     - ≤ 10 nA
     - 5.88 nA (ss), tt 1.14 nA, ff 1.55 nA
     - transistors, pump and filter switches in the model bench, CI at 9fd5a58
     - met
   * - acquire_margin
     - ≥ 1.2
     - 1.359 at every corner
     - transistors, pump bench in the model bench, CI at 9fd5a58
     - met
   * - gm_headroom
     - ≥ 0.8
     - 0.92 (ss), tt 0.98, ff 0.99
     - transistors, gm bench, CI at 9fd5a58
     - met
   * - near_locked
     - 10 of 10
     - 10 at every corner
     - transistors, locked run, CI at 9fd5a58
     - met
   * - near_stable
     - 0
     - 0 edges at the stable crossing with near low, every corner
     - transistors, crossing bench, CI at 9fd5a58
     - met
   * - near_unstable
     - 0
     - 0 edges at the unstable crossing with near high, every corner
     - transistors, crossing bench, CI at 9fd5a58
     - met
   * - top_bandwidth_low, top_bandwidth_high
     - 5 to 15 MHz
     - 5.70 to 12.25 MHz (ff), tt 8.25 to 13.65 MHz, ss 8.56 to 12.99 MHz
     - linear loop with the detector's slope and K_VCO at each divide's lock point on the top level's blocks, at the chord's codes, model bench, CI at 9fd5a58
     - met
   * - top_peaking
     - ≤ 1.5 dB
     - 0.55 dB (ff), tt 0.30 dB, ss 0.22 dB
     - the same loop, model bench, CI at 9fd5a58
     - met
   * - bandwidth_16
     - 5 to 15 MHz
     - 13.65 MHz (tt), ss 12.98 MHz, ff 12.25 MHz
     - linear loop with the gain rule's code and the detector's slope and K_VCO at lock measured on the top level, at the chord's codes, gain bench, CI at 9fd5a58
     - met
   * - locked_margin
     - ≥ 1.15
     - 1.758 (ss), tt 1.859, ff 1.864
     - transistors, pump bench in the model bench, CI at 9fd5a58
     - met
   * - blanked_charge
     - ≤ 0.01
     - 0.0009 (ff), tt 0.0007, ss 0.00003
     - transistors, pump bench in the model bench, CI at 9fd5a58
     - met
   * - frac_spur
     - ≤ -50 dBc
     - -53.5 dBc (ss), tt -59.0 dBc, ff -61.9 dBc
     - model with the second DTC's range and peak INL, model bench, CI at 9fd5a58 (-34.9 dBc at ss with the first DTC in the CI at 6e2cfc2)
     - met
   * - frac_handoff
     - < 500 cycles
     - 338 (ss), tt 308, ff 304
     - model, model bench, CI at 9fd5a58
     - met
   * - frac_pulses
     - 0
     - 0 at every corner
     - model, model bench, CI at 9fd5a58
     - met
   * - frac_bandwidth_low, frac_bandwidth_high
     - 5 to 15 MHz
     - 6.85 to 16.57 MHz (tt), ss 10.33 to 13.85 MHz, ff 5.115 to 14.01 MHz
     - model with the logic's codes, model bench, CI at 9fd5a58
     - low met, high missed at tt (16.5 to 17.25 on band 3 with N = 16's code), pending
   * - frac_peaking
     - ≤ 1.5 dB
     - 0.60 dB (ff), tt 0.34 dB, ss 0.19 dB
     - model, model bench, CI at 9fd5a58
     - met
   * - setup_slack
     - ≥ 0 ps
     - 21.6 ps (slow)
     - flow bench, CI at 9fd5a58
     - met
   * - hold_slack
     - ≥ 0 ps
     - 22.4 ps (fast)
     - flow bench, CI at 9fd5a58
     - met
   * - route_violations
     - 0
     - 0
     - flow bench, CI at 9fd5a58
     - met
   * - pull_in (stretch)
     - ≤ 160 ns
     - 2.5 µs at ss, 7.4 µs at tt, no lock within 20 µs at ff, from C1 and vctrl both 10 mV off and 90° of phase error
     - model, model bench, CI at 9fd5a58
     - missed
   * - relock_stretch
     - ≤ 500 ns
     - 920 ns (ff)
     - model with logic, model bench, CI at 9fd5a58
     - missed
   * - jitter_stretch
     - ≤ 3 ps
     - 1.19 ps (ff)
     - estimate, model bench, CI at 9fd5a58
     - met
   * - jitter_goal (stretch)
     - ≤ 1.0 ps
     - 1.19 ps (ff)
     - estimate, model bench, CI at 9fd5a58
     - missed

Beyond the rows, the project's goals of 1.0 ps of jitter at the worst corner, 1.5° of I/Q error, 500 ns of relock and 2 µs of cold start are not reached. ``signoff/pending`` lists every row and part that is not met or not built: the time of CI, the near window's centring, the fractional mode and frac_bandwidth_high.

Pins
----

The analog top level is the subcircuit ``obeliq`` of ``circuits/obeliq.sp``.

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
   * - fll_en
     - input
     - charge pump enable
   * - dz_sel
     - input
     - dead zone, low for the acquire zone and high for the locked zone
   * - boost_en
     - input
     - boost enable, the boost runs only with dz_sel low and boost_en high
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
   * - vco_en
     - input
     - ring enable
   * - rstn
     - input
     - counter reset, active low
   * - upq, dnq
     - output
     - qualified charge-pump pulses for the loss-of-lock flags
   * - near
     - output
     - window comparator, high while the held I difference is inside the window and the held Q difference has the sign of the stable crossing (negative)
   * - pl3..pl0
     - input
     - preset level code k gives vdd·(7 + k)/28, so 8 is vmid, 12 and 4 are vmid ± 0.1 V·vdd/0.7, in steps of 25 mV·vdd/0.7
   * - tp_run
     - input
     - pulse-width timer start, low discharges the timer
   * - tp_trip
     - output
     - pulse-width timer trip, 1280 pulse widths after tp_run rises
   * - vdd, vss
     - supply
     - 0.7 V ±5%

The control logic is ``obeliq_ctrl`` in ``rtl/obeliq_ctrl.sv``. Its analog outputs drive the pins above, band on b3..b0, m on m3..m0, g on g2..g0, ps on s3..s0, pl on pl3..pl0 and each control on the pin of its own name. Its ports are listed below. The divided ring clock is the net ``dclk`` inside ``circuits/obeliq.sp`` (the c2c output) and is not a pin of the analog top level.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - input
     - 250 MHz reference, the refbuf output
   * - dclk
     - input
     - ring clock divided by 2, up to 3.8 GHz, counted on both edges
   * - near, upq, dnq, tp_trip
     - input
     - from the analog pins of the same names, each synchronised to ref_clk
   * - band[3:0], m[3:0], g[2:0], ps[3:0], pl[3:0]
     - output
     - analog settings, registered in the reference domain
   * - preset, vco_en, rstn, fll_en, dz_sel, boost_en, pull, kick, ss_en, tp_run
     - output
     - analog controls, registered in the reference domain
   * - d[7:0], modulus, blank
     - output
     - the fractional mode's DTC code, the counter's M + 1 and the pump blank of the next reference edge, registered on the reference's rising edge, to be taken by the analog side after the falling edge; not yet joined into ``circuits/obeliq.sp``
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - input
     - APB, pclk from 50 to 250 MHz, presetn also resets the whole block
   * - prdata[31:0], pready, pslverr
     - output
     - APB
   * - irq
     - output
     - enabled interrupt status bits, ORed, in the pclk domain

Register map and states
-----------------------

Registers
~~~~~~~~~

Addresses are byte offsets on a 32-bit APB. A read or write of any other address, or a write to a read-only register, answers ``pslverr``. IRQ_STATUS, IRQ_ENABLE and ID live in the pclk domain and answer in the access phase. Every other register lives in the reference domain, and ``pready`` stays low until that domain answers. Reset values are those of ``rtl/obeliq_ref_registers.sv``, ``rtl/obeliq_apb.sv`` and ``rtl/obeliq_sequencer.sv`` after ``presetn``.

.. list-table::
   :header-rows: 1

   * - Offset
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CTRL
     - RW
     - [0] EN, [1] RECAL (write 1, reads 0)
     - 0
   * - 0x04
     - DIVIDE
     - RW
     - [4:0] N, [31:16] α in units of 2^-16; N + α from 12 to 20
     - 16
   * - 0x08
     - STATUS
     - RO
     - [3:0] STATE, [4] NO_BAND, [5] REF_LOST, [6] TABLE_VALID, [7] LOCK, [11:8] BAND, [14:12] G, [20:16] N in use, [27:24] PS
     - 0x0010_0000 (N in use 16, every other field 0)
   * - 0x0C
     - IRQ_STATUS
     - W1C
     - [0] LOCK, [1] LOSS_OF_LOCK, [2] REF_LOST, [3] NO_BAND
     - 0
   * - 0x10
     - IRQ_ENABLE
     - RW
     - [3:0], bits as in IRQ_STATUS
     - 0
   * - 0x18
     - TP_COUNT
     - RO
     - [9:0] reference cycles to the timer's trip, all ones after the 1023-cycle time-out
     - 0
   * - 0x20
     - GAIN_TABLE
     - RO
     - [2:0] N = 12, [6:4] N = 14, [10:8] N = 16, [14:12] N = 18, [18:16] N = 20
     - 0
   * - 0x24
     - COUNT
     - RO
     - [11:0] the last window count
     - 0
   * - 0x28
     - USABLE
     - RO
     - [3:0] highest usable band
     - 0
   * - 0x2C
     - PUMP_TABLE
     - RO
     - [3:0] N = 12, [7:4] N = 14, [11:8] N = 16, [15:12] N = 18, [19:16] N = 20
     - 0
   * - 0x30
     - LEVEL_TABLE
     - RO
     - predicted level codes placed as in PUMP_TABLE, [28:24] valid, bit 24 + i for N = 12 + 2i
     - 0
   * - 0x40 + 4b
     - BAND_COUNT
     - RO
     - [11:0] stored count of band b, 0 to 15
     - 0
   * - 0x80 + 4i
     - GAIN_TARGET
     - RW
     - [23:0] for N = 12 + 2i, i = 0 to 4
     - 28034, 25711, 30125, 22836, 21147
   * - 0xA0 + 4i
     - KCOUNT
     - RO
     - [11:0] for N = 12 + 2i
     - 0
   * - 0xB8
     - DTC_PERIOD
     - RW
     - [11:0] G, the reference period in DTC steps, 1024 to 3024
     - 2100
   * - 0xC0 + 4i
     - PUMP_TARGET
     - RW
     - [15:0] for N = 12 + 2i
     - 197, 264, 302, 339, 326
   * - 0xE0 + 4i
     - LEVEL_COUNT
     - RO
     - [11:0] count at level code 4, [23:12] count at code 12, [27:24] band, for N = 12 + 2i
     - 0
   * - 0xFC
     - ID
     - RO
     - identity
     - 0x0B311C02

The reset targets come from the typical corner's figures (``python3 -m model.gain tests/cases/logic_tt.json --rtl rtl/obeliq_ctrl.sv``) for a design bandwidth at tt of 9.5 MHz (12.3 MHz at N = 16) with the loop gain at lock measured on the top level, and a pump damping of ζ = 1 at tt. N = 16 is set higher because gm's trim steps by (c + 1)/8 and ff sits between codes 0 and 1 there, where one step halves the gain and the settling run with code 0 does not lock within the lock row, while ss takes code 5 and stays under 15 MHz. Writes to CTRL, DIVIDE, DTC_PERIOD, GAIN_TARGET and PUMP_TARGET are refused with ``pslverr`` while the sequencer is busy (start to settle). A DIVIDE value outside 12 to 20 (N under 12 or over 20, or N = 20 with α not 0) and a DTC_PERIOD value outside 1024 to 3024 are refused in every state. A refused write leaves every register as it was. A DIVIDE write in locked starts a divide change, in off it only stores the divide, and in fail it stores it and starts a search with the failure counts cleared. A divide other than an even integer goes through search, and its DTC code, modulus bit and pump blank come from the fraction path of ``doc/logic.rst``, which are not yet joined into the transistor chip. ``CTRL.RECAL`` marks the table invalid, and a running sequencer then goes to start and calibrates. ``CTRL.EN`` written 0 turns the IP off and keeps the table. While the reference is lost, an access that needs the reference domain answers at once with ``pslverr``.

Sequencer states
~~~~~~~~~~~~~~~~

The sequencer (``rtl/obeliq_sequencer.sv``) runs on the reference clock. STATUS.STATE reads the code.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Leaves when
   * - 0
     - off
     - every output low, pl at 8
     - CTRL.EN written 1, to start
   * - 1
     - start
     - vco_en high, preset at vmid, rstn low, band 0, the pulse-width timer runs if the table is not valid
     - after 32 cycles, to calibrate if the table is not valid, else to preset
   * - 2
     - calibrate
     - band scan, then the gain measurement, with preset held
     - table and codes stored, to preset
   * - 3
     - preset
     - the divide's stored band, g and ps, preset at the predicted level, rstn low, one count of 8 cycles after 36 cycles of settling
     - count within 2 of 4N, to acquire, else to search
   * - 4
     - search
     - preset at vmid, rstn low for the first 10 cycles, three search windows
     - band confirmed, to acquire, or target outside the table, a failure
   * - 5
     - acquire
     - after a preset, C1 held at the level while the pump pulls the phase in through vctrl (pull), then the charge pump in the acquire zone with boost
     - hand-off, to settle, or 500 cycles, a failure
   * - 6
     - settle
     - gm on, locked zone, boost off, the gm check unless gm has been shown to work since the last start or failure
     - near high for 256 consecutive cycles after the check, to locked, or a missed check or 512 cycles, a failure
   * - 7
     - locked
     - lock flag, window counts and near checked
     - a count off by more than one or near in fewer than 192 of 256 cycles, a loss of lock counted as a failure
   * - 8
     - fail
     - NO_BAND flag, preset at vmid, ring running
     - CTRL.EN written 0, CTRL.RECAL or a new N

A failure sends the sequencer to search. The second failure in a row starts a new calibration, and a failure after that recalibration ends in fail with the no-band flag and its interrupt. Every state other than off, locked and fail is bounded by a time-out or by the fixed length of its windows. The outputs in each state, the hand-off rule, the gm check and the coders are given in ``doc/logic.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 0.665 to 0.735 V (0.7 V ±5%)
   * - junction temperature
     - -40 to 125 °C
   * - reference at ref_in
     - 250 MHz, CMOS levels, its own phase noise not included in any figure
   * - output load
     - one BUFx4_ASAP7_75t_R and 5 fF on each of clk_i, clk_ib, clk_q and clk_qb
   * - passive spread
     - R and C at ±20% (rfactor and cfactor of 0.8 to 1.2)
   * - APB clock pclk
     - 50 to 250 MHz

The sign-off corners are listed below. The osc bench runs each corner at both -40 and 125 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rfactor, cfactor
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - 1.2
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - 0.8

The corners pair slow transistors with a hot die and high resistance, and fast transistors with a cold die and low resistance. The four crossings of ``doc/crossings.rst`` (ss_cold_low_vdd, ff_hot_low_vdd, ss_passives_low and ff_passives_high) run each block's shortest bench where supply, temperature and passive spread meet the other way round. They sit outside sign-off and CI. In the whole crossings run at 50fb4bc every bench that ran met its limits, and the osc and model benches that stopped at ff_passives_high met them in their reruns at 9c7d51c and 9f5d024.

Oscillator
----------

The ring is two differential stages with cross-coupled slvt PMOS loads, 16 bands chosen by b3..b0 and a fine tune on vctrl from 0.2 to 0.55 V. The osc bench runs the ring with its real loads (a sampler, a div2 and an output buffer with its BUFx4 load on each of I and Q) over the 16 bands at vctrl 0.2, 0.375 and 0.55 V, at every corner and both temperature ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest band at 0.2 V
     - Highest band at 0.55 V
     - Least overlap
     - Source, run
   * - tt
     - -40 °C
     - 1.21 GHz
     - 8.22 GHz
     - 78.9%
     - transistors, osc bench, CI at 6824bc2
   * - tt
     - 125 °C
     - 1.69 GHz
     - 7.65 GHz
     - 50.0%
     - transistors, osc bench, CI at 6824bc2
   * - ss
     - -40 °C
     - 0.80 GHz
     - 5.62 GHz
     - 87.3%
     - transistors, osc bench, CI at 6824bc2
   * - ss
     - 125 °C
     - 1.14 GHz
     - 5.30 GHz
     - 56.6%
     - transistors, osc bench, CI at 6824bc2
   * - ff
     - -40 °C
     - 1.86 GHz
     - 12.02 GHz
     - 68.9%
     - transistors, osc bench, CI at 6824bc2
   * - ff
     - 125 °C
     - 2.54 GHz
     - 10.97 GHz
     - 41.8%
     - transistors, osc bench, CI at 6824bc2

CI at b85baa1 gave the same worst figures (2.54 GHz, 5.30 GHz and 41.8%), and so did CI at c8d858d with the 3.5 kΩ div2 loads of 4ef5292 (2.535 GHz at ff 125 °C, 5.304 GHz at ss 125 °C and 41.75% at ff 125 °C). The osc bench with the new loads at ff_passives_high (rerun at 9c7d51c) gave the figures of the old loads there.

The ring core is sized for phase noise. Every device and capacitor of the first-cut core was scaled by 16 and every resistor divided by 16, with the NMOS pair at twice the minimum length (l = 40 nm) for flicker noise. The load capacitors went up 13-fold, because the longer pair adds gate load. The fixed leg is 800 Ω rather than the scaled 625 Ω, which kept 3.0 GHz in reach at ff 125 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source, run
   * - core current at 4 GHz, tt, band 3
     - 2.61 mA (1.83 mW) at vctrl 0.375 V and 4.08 GHz
     - transistors, osc bench at 061d3c7
   * - core current, tt, band 15
     - 6.96 mA at vctrl 0.375 V, 6.65 to 7.30 mA over the fine tune
     - transistors, osc bench at 061d3c7
   * - fine tune over vctrl 0.2 to 0.55 V, in steps of the band's middle point from the band below
     - 1.71 band steps at tt in band 3, at least 1.51 at tt, 1.41 at ss and 1.53 at ff in bands 1 to 15 (each least in band 1)
     - transistors, osc bench at tt, ss and ff at 061d3c7
   * - K_VCO at 4 GHz, present ring, about the lock voltage
     - 2.90 GHz/V at tt (band 3), 1.27 GHz/V at ss (band 7), 5.86 GHz/V at ff (band 1)
     - transistors, lock search of the loop bench, release check at f3c62cd
   * - K_VCO at 4 GHz, first-cut ring
     - 2.3 to 2.7 GHz/V at tt in band 3, 1.0 GHz/V at ss, 4.5 to 5 GHz/V at ff
     - transistors, osc bench of the first loop (``doc/failures.rst``), run not recorded. This is a historical figure of the ring before its core was scaled by 16, which is no longer in the tree, so it cannot be rerun.
   * - ring common mode and amplitude at 4 GHz, locked
     - 0.538 and 0.280 V at tt, 0.500 and 0.282 V at ss, 0.574 and 0.273 V at ff
     - transistors, lock search of the loop bench, release check at f3c62cd

The band span was set from the osc bench at ss and ff at both temperature ends. The lowest band reaches under 3.0 GHz and the highest over 5.0 GHz at every corner and temperature, and adjacent bands overlap by at least 41.8% of a step. K_VCO moves by more than 10:1 over the bands and corners, which the gain calibration takes up (Loop).

``make ring-op`` prints the operating point of the loaded ring at ss 0.665 V, -40 and 125 °C, in bands 0 and 15 at vctrl 0.2 and 0.55 V (transistors, the command of ``make ring-op`` at 061d3c7). The tail sits at 0.15 to 0.45 V and the ring's common mode at 0.42 to 0.59 V. The pair has 32 to 169 mV above saturation, the least at 125 °C in band 0 with vctrl at 0.2 V. The fine-tune device is in triode at vctrl 0.55 V and in saturation at 0.2 V. Both devices of the pair have the same margin at all eight points, so no DC solution is latched. The latched solution at ss -40 °C, band 15 and vctrl 0.55 V (45 and 242 mV over saturation) belonged to the first-cut ring, which is no longer in the tree.

``make divider`` runs div2, c2c and the counter from a differential source at the ring's amplitude. Before the 3.5 kΩ div2 loads, the chain divided correctly at 4 GHz with M = 8 and at 6.5 and 10 GHz with M = 7 at tt, and at 6.5 GHz with M = 7, 9 and 6 at ss 125 °C. div2 alone divided from 2 to 12 GHz at ss and ff. At ss, M = 8 and 10 failed with a reset shorter than five divided clocks and were not run again. These are historical figures of a divider that is no longer in the tree (transistors, run not recorded), so they cannot be rerun. With the 3.5 kΩ loads the divider bench divides from 2 to 10 GHz with M = 7 and at 6.5 GHz with every M from 6 to 10 at every crossing (transistors, whole crossings run at 50fb4bc). The command of ``make divider`` at 061d3c7 gave the same at tt, ss and ff, with a delay from the input edge to the counter's output at 4 GHz and M = 8 of 96 ps at tt, 128 ps at ss and 72 ps at ff, and div2 drawing 0.18, 0.13 and 0.26 mA (transistors). The counter needs rstn low for at least five divided clocks after power-up and after every change of M.

Loop
----

Loop parameters
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source, run
   * - R1, C1, C2
     - 10 kΩ, 60 pF, 0.5 pF, each times rfactor or cfactor
     - design value, ``circuits/lpf.sp``
   * - gm pulse width Tp
     - 0.498 ns at tt, 0.541 ns at ss, 0.412 ns at ff
     - transistors, pulser bench in the loop bench's block figures, release check at f3c62cd
   * - full-scale gm·Tp at the ring's common mode, vctrl 0.2 to 0.55 V
     - 10.82 to 11.07 fC/V at tt (0.536 V), 9.24 to 10.02 fC/V at ss (0.501 V), 11.37 to 11.48 fC/V at ff (0.572 V)
     - transistors, gm bench in the model bench, release check at f3c62cd
   * - charge-pump current Icp at scale code s
     - (1 + s)·5.74 µA up and (1 + s)·5.71 µA down at tt (5.7 to 91.6 µA), 5.8 to 92.8 µA at ss, 5.9 to 94.5 µA at ff
     - transistors, pump bench (``benches/fll.py``, bn from the bias block) in the model bench outside sign-off at 392780d
   * - boost current
     - 5.0 times Icp
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - idle pump leakage into vctrl and C1, worst over codes and 0.2 to 0.55 V
     - 0.87 nA at tt, 4.95 nA at ss, 1.18 nA at ff (out of the nodes)
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - idle pump leakage at the crossing ff_hot_low_vdd (ff, 125 °C, 0.665 V)
     - 7.79 nA
     - transistors, pump bench, whole crossings run at 50fb4bc
   * - dead zones, acquire and locked
     - 147 and 803 ps at tt, 208 and 760 ps at ss, 105 and 805 ps at ff
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - zones at two crossings, up and down
     - acquire 141 and 138 ps and locked 609 and 606 ps at ff 125 °C 0.665 V, acquire 209 and 206 ps and locked 595 and 591 ps at ss with R and C at -20%
     - transistors, pump bench (``benches/fll.py``) at ff_hot_low_vdd and ss_passives_low at 061d3c7, whose bench biased bn from a resistor and a 21 nm diode of its own and whose pump mirrors were 21 nm, so the chip's pump there is not measured
   * - PFD reset overlap
     - 107 ps at tt, 152 ps at ss, 76 ps at ff
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - acquire zone over the reset overlap (row acquire_margin)
     - 1.358 at tt, 1.358 at ss, 1.357 at ff
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - locked zone over the 431 ps lock skew (row locked_margin)
     - 1.860 at tt, 1.758 at ss, 1.864 at ff
     - transistors, pump bench in the model bench outside sign-off at 392780d
   * - charge of a blanked cycle whose divided edge is a ring period (333 ps) late, over the same cycle left enabled (row blanked_charge)
     - 0.060 fC against 86.5 fC at tt (0.0007), 0.0035 fC against 53.9 fC at ss (0.0001), 0.098 fC against 107.0 fC at ff (0.0009)
     - transistors, pump bench in the model bench outside sign-off at 392780d

The pulse run of the model bench in CI at 074cc59 steps at up to 20 ps between the edges of its sources and writes their times to the femtosecond, where the run at 392780d rounded edges past 100 ns to 10 ps. It gives the same zones, overlap and margins within 0.6 ps and 0.002. The late cycle left enabled, now a whole ring period late, takes 88.1 fC at tt, 56.0 fC at ss and 108.4 fC at ff, against which a blanked cycle takes 0.060, 0.0019 and 0.097 fC.

The lock skew is the plan's budget for the divided edge's largest offset from the reference at the PFD in lock, once the one-period lag of a fractional divide or an odd N is blanked: the parked phase after the counter's release (164 ps), half a ring period at 3.0 GHz (167 ps) and the divider path's drift over temperature (about 100 ps). The pump bench does not measure those three parts. In the cycles that the logic's lag bit marks, the logic holds the pump's enable low, so both legs and the boost stay off. The PFD still makes its qualified flags in those cycles (two flags in the three blanked cycles of the bench at tt), so the logic must leave the flags of a blanked cycle out of its counts.

The acquire zone is a replica of the PFD's reset path, so it follows the overlap and not cfactor. ``make deadzone`` drives the PFD and charge pump, with bn from the bias block, with the divided edge from 20 ps inside to 30 ps outside each zone in 10 ps steps, at tt, ss 125 °C and ff -40 °C (transistors, the command of ``make deadzone`` at 392780d). The zones from one long pulse each way, the mean of up and down, are 147 and 803 ps at tt (acquire and locked), 208 and 760 ps at ss and 105 and 805 ps at ff. A qualified pulse first fires within 20 ps past the zone at every corner, within 10 ps for the acquire zone's down side at tt and the up sides at ff, and never inside it. At zero phase error no qualified pulse fires at any corner, and the charge of a zero-error cycle is at most 0.11 fC at the output (tt, acquire) and 0.63 fC at the boost output (ss, acquire). The first cycle of the grid, 20 ps inside the acquire zone right after the warm-up's long pulses, holds up to 1.03 fC at the output and 3.73 fC at the boost output (ss), with no qualified pulse. The acquire zone lies 40, 56 and 29 ps above the PFD's reset overlap at tt, ss and ff (the pump bench in the model bench at 392780d).

The ring's common mode is 0.50 to 0.57 V at 4 GHz over the corners (release check at f3c62cd), because the cross-coupled PMOS loads are slvt, so gm has an NMOS input pair. Full-scale gm·Tp at tt falls from 13.9 fC/V at 0.37 V common mode to 11.4 fC/V at 0.52 V and 9.3 fC/V at 0.58 V, and at ss it is 6.8 fC/V at 0.58 V, with the output at 0.375 V (transistors, gm charge runs of ``gm_charge`` in ``benches/block_figures.py`` at 061d3c7). No bench or Makefile target sweeps gm's common mode, so these four points were run by calling that function of the model bench's block figures. The benches measure gm at the ring's own common mode. At trim code 4 and 0.52 V common mode gm has an input offset charge of -0.09 fC a pulse with its output at 0.375 V, +0.05 fC at 0.2 V and -0.25 fC at 0.55 V (transistors, gm bench of ``benches/sspd.py`` at tt at 061d3c7). The ring therefore settles a few picoseconds from the zero of the held difference. The loop bench measures this offset and allows for it.

Gain calibration
~~~~~~~~~~~~~~~~

The loop gain at lock is k_d·gm·Tp·R1·K_VCO, with k_d the detector's slope at the stable crossing and K_VCO the ring's gain at the lock point. The model and gain benches measure both on the top level's blocks with vctrl held: k_d as the tangent at the stable crossing of a cubic through the sampling phases within 0.4 rad of it, from nine reference edges that step the sampling phase by 1/40 of a ring cycle across the crossing (1/80 over 18 edges before 138e527, which gave slopes up to 1.3% higher), and K_VCO from two runs 5 mV either side of the lock point. The control logic chooses the gm trim from its own counts: K_VCO of each divide's band, counted on both dclk edges between the preset levels vmid ± 0.1 V, and Tp, counted with the pulse-width timer. The code makes (g + 1)·KCOUNT·TP_COUNT nearest GAIN_TARGET for each divide. The FLL's pump code is set the same way, with (s + 1)·KCOUNT nearest PUMP_TARGET. The model bench takes the code that the RTL chose in its closure. The model and the transistor loop run count K_VCO on the chord of the band table between its tuning points. Between the preset levels the ring's own count is higher, because the tuning curve bends, so a chip can take the code below the one given here where the chord's count lies near a code boundary, as at N = 16 at ff and at tt. The codes, bandwidths and lock figures that this datasheet gives are those at the chord's codes.

Bandwidth and peaking
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - bandwidth over N = 12 to 20, at the chord's codes
     - 8.02 to 13.65 MHz
     - 9.40 to 12.99 MHz
     - 5.60 to 12.25 MHz
     - model with the loop gain at lock from the top level, model bench, CI at 9fd5a58
   * - peaking, worst N, at the chord's codes
     - 0.30 dB
     - 0.21 dB
     - 0.56 dB
     - the same runs
   * - loop gain at lock over the model's, N = 12 to 20
     - 1.169 to 1.416
     - 1.138 to 1.339
     - 1.048 to 1.335
     - transistors, detector runs of the model bench, the same runs
   * - gm trim code, N = 12 to 20, from the chord's counts
     - 1, 1, 2, 1, 1
     - 3, 4, 5, 5, 6
     - 0, 0, 1, 0, 0
     - model with logic, the same runs
   * - bandwidth over N = 12 to 20, fixed pump
     - 8.3 to 10.2 MHz
     - 10.1 to 11.7 MHz
     - 6.2 to 12.0 MHz
     - model, CI at 6824bc2
   * - peaking, worst N, fixed pump
     - 0.29 dB
     - 0.20 dB
     - 0.52 dB
     - model, CI at 6824bc2

With the gain targets before the loop gain at lock was measured, the codes were 1, 2, 2, 2, 2 at tt, 4, 5, 6, 7, 7 at ss and 0, 0, 1, 1, 1 at ff (model with logic, CI at 6824bc2), and the loop with the measured gain ran at up to 16.3 MHz at ss (model bench at ss at b6691d5). At 6824bc2 the trim saturated at code 7 at ss for N = 18 and 20, where the bandwidth was still 10.1 to 11.7 MHz, and sat at code 0 at ff for N = 12 and 14, where it was 6.2 and 6.4 MHz.

Lock on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench takes the lock rows from two runs at each corner, because the whole deck's lock run of 220 ns took about 38 minutes a corner in CI before the pump was scaled, and the whole deck has grown since. Both start from the band and trim code that the logic's rule gives on the chord's counts and from the lock voltage that short open-loop runs of the whole deck find for 4 GHz.

The settling run starts from the lock row's state (C1 at its locked voltage, vctrl 10 mV above it and the reference 90° late) and runs 160 ns. The ring, both div2, the c2c, the counter and the output buffers are B-sources fitted at the corner to the last open-loop run of the lock search: the ring's four outputs as Fourier series of five harmonics in the ring phase, K_VCO about the lock voltage, the phase of dclk's rising edge in the ring cycle and the counter's delay after it. Every other block is transistors. The run steps at up to 5 ps between reference edges and at about 2.5 ps from 50 ps before each edge to 250 ps after it, which two bench nodes that reach nothing in the chip hold (``doc/failures.rst``). The divided clock is held low until 3 ns after the first reference edge, as the counter is held in reset, so its first edge comes on the second reference edge, and the pump is enabled after that pair. lock_ns and model_agreement come from this run.

The locked run takes ten reference cycles of the whole transistor deck from C1 and vctrl at the lock voltage, with the ring 4 ps late (inside the 5 ps lock band), the counter released and the pump armed as after hand-off. It gives the count of ring cycles in each divided period (locked_count), the gm charge of each cycle against its phase error over gm·Tp times the detector's slope at lock (locked_correction, where a negative ratio would be a correction of the wrong sign), and spur, power, the qualified pulses and the pump's charge over its last six whole reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - lock time under 5 ps (lock row)
     - 64 ns
     - 48 ns
     - 68 ns
     - transistors, settling run, CI at b85baa1
   * - lock time under 5 ps (lock row)
     - 64 ns
     - 48 ns
     - 64 ns
     - transistors, settling run, CI at 3b197a3
   * - agreement with the model (gm charge characteristic)
     - 3.40%
     - 0.78%
     - 7.14%
     - model against the settling run, CI at b85baa1
   * - agreement with the model (gm charge characteristic)
     - 3.49%
     - 0.93%
     - 7.97%
     - model against the settling run, CI at 3b197a3
   * - ring cycles per divided period
     - 16
     - 16
     - 16
     - transistors, locked run, CI at 3b197a3 and b85baa1
   * - gm charge per ps of error over the block figures' expectation
     - 0.91
     - 0.96
     - 0.84
     - transistors, locked run, CI at 3b197a3 and b85baa1
   * - reference spur
     - -77.0 dBc
     - -72.8 dBc
     - -71.5 dBc
     - transistors, locked run, CI at b85baa1
   * - reference spur
     - -77.2 dBc
     - -72.8 dBc
     - -71.5 dBc
     - transistors, locked run, CI at 3b197a3
   * - power
     - 2.30 mW
     - 2.65 mW
     - 2.16 mW
     - transistors, locked run, CI at 3b197a3
   * - qualified pump pulses and pump charge over the locked cycles
     - 0, -2.8 zC
     - 0, 1.4 aC
     - 0, -2.8 zC
     - transistors, locked run, CI at 3b197a3

``plots/lock_tt.png`` shows the tt settling run and the model of the loop bench in CI at 3b197a3.

Whole-deck lock at ss
~~~~~~~~~~~~~~~~~~~~~

``make lock-deck CORNER=ss`` runs the lock row's start on the whole transistor deck, which the settling run stands in for. It ran once, at ss (0.665 V, 125 °C, R and C at +20%), at commit 4007a69, beside a loop bench run at ss at the same commit (``python3 benches/loop.py`` with ``OBELIQ_CORNER=ss``). The whole-deck run holds every block as transistors, the ring, the dividers, the counter and the output buffers included, and places its start with the reference delay, because its ring cannot take a start phase. Its lock run of 160 ns took 42 minutes and the bench 60 minutes, with other runs on the machine. Its spur comes from its own last six reference cycles, so it is not the locked run's figure.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - Whole deck
     - Settling and locked runs
     - Source, run
   * - first error
     - -57.3 ps (-82.5°)
     - -61.0 ps (-87.9°)
     - transistors, ``make lock-deck`` and loop bench, both at 4007a69
   * - lock time under 5 ps
     - 48 ns
     - 48 ns
     - transistors, ``make lock-deck`` and loop bench, both at 4007a69
   * - agreement with the model (gm charge characteristic)
     - 1.63%
     - 0.93%
     - model against each run, both at 4007a69
   * - reference spur
     - -70.1 dBc, last six cycles of the lock run
     - -72.8 dBc, locked run
     - transistors, ``make lock-deck`` and loop bench, both at 4007a69
   * - qualified pump pulses at the end
     - 0
     - 0
     - transistors, ``make lock-deck`` and loop bench, both at 4007a69

The whole deck's first error came 5.2 ps short of the -62.5 ps that its placement expected, where the settling run's came 1.4 ps short. The placement reads the error against the model's settled offset, and each run's errors are read against the run's own settled phase, so the shortfall is the difference of the two offsets. The whole deck locked in the same 48 ns from that smaller step, and its error stayed within 0.93 ps of the model's over the run.

Whole-deck lock at tt and ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lock-deck`` ran at tt and at ff at commit 11ce9a1, each beside a loop bench run at the same corner: ``make lock`` at tt on the tree of 11ce9a1, and ``python3 benches/loop.py`` with ``OBELIQ_CORNER=ff`` on the tree of e96c31e, whose loop bench files differ from those of 11ce9a1 only in one log line. The whole-deck run reads ``near`` at every reference edge after lock, and the locked run of the loop bench at every edge of its ten cycles. The whole-deck runs took 76 and 91 minutes with other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, whole deck
     - tt, settling and locked runs
     - ff, whole deck
     - ff, settling and locked runs
   * - first error
     - -58.3 ps (-83.9°)
     - -61.2 ps (-88.1°)
     - -56.5 ps (-81.4°)
     - -58.0 ps (-83.5°)
   * - lock time under 5 ps
     - 64 ns
     - 64 ns
     - 68 ns
     - 68 ns
   * - agreement with the model (gm charge characteristic)
     - 2.86%
     - 3.55%
     - 4.43%
     - 6.34%
   * - reference spur
     - -76.1 dBc, last six cycles of the lock run
     - -77.1 dBc, locked run
     - -68.1 dBc, last six cycles of the lock run
     - -71.5 dBc, locked run
   * - ``near`` high at the reference edges
     - 21 of 21 after lock
     - 10 of 10
     - 20 of 20 after lock
     - 10 of 10
   * - held Q difference with ``near`` high
     - -254 to -259 mV
     - -256 to -261 mV
     - -242 to -246 mV
     - -243 to -247 mV
   * - qualified pump pulses at the end
     - 0
     - 0
     - 0
     - 0

Every figure is transistors, and the agreement compares the model with each run. As at ss, the placement expected -62.4 ps at tt and -64.0 ps at ff from the model's settled offset, and each run's error is read against its own settled phase, so the whole deck's first step came 4 to 8 ps short of -90°. At ff the placement did not settle within its seven runs and the run started from the last, which expected -64.0 ps. ``near`` stays high on every edge after lock with the held Q difference about -0.25 V, the sign that the window now takes.

Lock detection, preset levels and pulse-width timer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window comparator (``circuits/window.sp``) decides on every falling reference edge, after the gm pulse, with three clocked latches: the upper and lower edges of the window on the held I difference and the sign of the held Q difference. A 70 kΩ ladder of 10 µA sets the edges, and the modulus bits select its taps, so the window follows N and the supply.

The preset levels (``circuits/levels.sp``) come from a 28-unit resistor string whose head and foot switches conduct only while preset is high, so the string draws current only in preset. Code k on pl3 to pl0 turns on one of 16 taps, each an slvt NMOS and PMOS pair, and puts vmid at vdd·(7 + k)/28. The decoder is 133 transistors. Preset, pl3 and pl2 pass down a tree of transmission gates to four active-low rows, pl1 and pl0 select one of four columns, and each tap's PMOS gate is a transmission gate from its row with a pull-up, followed by an inverter for its NMOS gate. Every row is high outside preset, so no tap conducts. The tree starts from its own inverter on preset rather than from the head switch's driver, and the tap gates cross mid-supply within 0.26 ns of the preset edge at ss, -40 °C and 0.665 V (transistors, run of the present decoder at 9de89be, not recorded). No bench in the tree prints this timing, so it was not rerun. Outside preset, vmid is held by a 6 µA divider in the bias block.

The pulse-width timer (``circuits/timer.sp``) is a copy of the pulser's ramp on 1280 times its capacitance (18.85 pF), so its trip follows the pulser's width over the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - window half-width at N = 12, 16, 20
     - 76.3, 102.3, 128.3 mV
     - 66.0, 89.5, 112.9 mV
     - 89.1, 120.2, 151.4 mV
     - transistors, ``benches/window.py`` on the tree of 0ef1a9d
   * - window centre
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
     - transistors, ``benches/window.py`` on the tree of 0ef1a9d, no mismatch
   * - preset level steps, up and down
     - +100.4, -101.1 mV
     - not run alone
     - +104.0, -105.6 mV
     - transistors, levels run of ``benches/lpf_preset.py`` at 0ef1a9d
   * - timer, and its ratio to the pulser's Tp
     - 637.3 ns, 1279.9
     - 1272.4
     - 527.3 ns, 1279.5
     - transistors, ``make timer`` at 0ef1a9d

The window bench sweeps ±50 mV about the nominal edge in 40 decisions with 3 ps steps, and the commit after 0ef1a9d holds the same sweep. The model bench measures all of these at its corner, and the logic's closure uses them. The window spreads from 89.5 mV at ss to 120.2 mV at ff at N = 16, so the ±90 mV that the lock detector's false-loss estimate assumed holds at ss with no margin.

Noise
-----

Every jitter and phase-noise figure in this section is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient. The kit's model cards leave their noise and junction sections empty, so flicker noise and junction capacitance are BSIM-CMG defaults. The reference's own phase noise is left out. ``doc/noise.rst`` gives the method, and the parts come from these places:

- ring nodes and ring tail: the impulse sensitivity function comes from one transient of the loaded ring with 32 charge kicks, and the noise currents on each node come from ``.noise`` at 24 points of the cycle with a white and flicker fit.
- reference buffer: ``.noise`` of the buffer's output at its trip point, over its output slope, as edge jitter.
- charge pump: ``.noise`` of the idle pump armed in the locked zone, into both outputs held at vctrl.
- sampler: kT/C of the hold capacitors, worked out from the capacitance in ``circuits/sampler.sp``.
- gm stage: thermal noise 8kT/(gm·Tp) a cycle, worked out from the measured gm and Tp, with no gm flicker noise.

The ring's noise reaches the output through 1 - H and the detector-side sources through H, with H the closed loop of the model at N = 16.

.. list-table::
   :header-rows: 1

   * - Figure at 4 GHz
     - tt
     - ss
     - ff
     - Source, run
   * - integrated jitter, 100 kHz to 100 MHz
     - 1.16 ps rms
     - 1.10 ps rms
     - 1.30 ps rms
     - estimate, all sources, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - L(1 MHz), locked
     - -104.8 dBc/Hz
     - -106.2 dBc/Hz
     - -104.2 dBc/Hz
     - estimate, all sources, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - L(1 MHz), free-running ring
     - -88.1 dBc/Hz
     - -88.7 dBc/Hz
     - -86.3 dBc/Hz
     - estimate, impulse sensitivity function and ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - ring nodes
     - 0.94 ps rms
     - 0.94 ps rms
     - 0.98 ps rms
     - estimate, impulse sensitivity function and ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - ring tail
     - 0.59 ps rms
     - 0.38 ps rms
     - 0.80 ps rms
     - estimate, impulse sensitivity function and ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - reference buffer
     - 0.30 ps rms
     - 0.40 ps rms
     - 0.21 ps rms
     - estimate, ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - gm stage
     - 0.12 ps rms
     - 0.10 ps rms
     - 0.14 ps rms
     - estimate, thermal noise from gm and Tp, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - sampler kT/C
     - 0.07 ps rms
     - 0.08 ps rms
     - 0.07 ps rms
     - estimate, kT/C, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - charge pump
     - 0.00 ps rms
     - 0.00 ps rms
     - 0.00 ps rms
     - estimate, ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - Gamma_rms and Gamma_dc at ip
     - 0.96, +0.33
     - 0.82, +0.27
     - 1.10, +0.38
     - estimate, impulse sensitivity function, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)
   * - 1/f³ corner of the tail
     - 189 kHz
     - 251 kHz
     - 106 kHz
     - estimate, impulse sensitivity function and ``.noise``, model bench, ``make noise-plot`` at 8ddf5cf (tt) and ``make model`` on a266d03 (ss, ff)

The runs are the model bench at each corner, tt from ``make noise-plot`` at commit 8ddf5cf and ss and ff from ``make model`` on the tree of commit a266d03, all with the held decks of dd82ab2, which set one value on each ``alterparam`` line. The estimate before that mend (1.71, 1.31 and 2.36 ps) read three of the four ring nodes at the deck's default bias (``doc/failures.rst``). ``plots/phase_noise_tt.png`` plots the tt run by source. The ring's own noise between the filter zero (265 kHz) and the loop bandwidth sets the figure at every corner. The row (4.0 ps) and its stretch (3.0 ps) are met. The project's goal of 1.0 ps at the worst corner is not met, with 1.30 ps at ff.

I and Q
-------

The iq bench runs the ring with its loads and output buffers near 5 GHz at each corner, for 30 fixed seeds. Every transistor of the ring, the samplers, the dividers and the output buffers gets its own threshold shift (delvtrand), drawn with σ = 20 mV over the square root of its fins, untrimmed. The error is the spacing of clk_q against clk_i from their zero crossings, less 90°, on the worse of the rising and falling edges. The output buffers' second stage is AC-coupled and self-biased, so their threshold mismatch does not turn into duty-cycle skew (``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - I/Q error, worst of 30 seeds
     - 2.04° (seed 30)
     - 2.11° (seed 30)
     - 2.10° (seed 6)
     - transistors, iq bench, at c29c9fe (tt, ff) and 0ef1a9d (ss)
   * - I/Q error, worst of 30 seeds
     - 2.04°
     - 2.11°
     - 2.10°
     - transistors, iq bench, CI at b85baa1
   * - output buffer edge into BUFx4 and 5 fF, rise and fall (20 to 80%)
     - 13.7, 11.0 ps
     - 19.9, 15.0 ps
     - 10.0, 8.4 ps
     - transistors, iq bench, at c29c9fe (tt, ff) and 0ef1a9d (ss)
   * - reference buffer edge into its load, rise and fall
     - 5.0, 4.2 ps
     - 6.7, 5.5 ps
     - 4.1, 3.5 ps
     - transistors, iq bench, at c29c9fe (tt, ff) and 0ef1a9d (ss)

The iq bench at ff with its runs three at a time (43f6d6f) gave 2.103° at seed 6, the figure of the serial bench. The row (4°) is met at every corner. The project's goal of 1.5° is not met.

Power by block
--------------

The whole IP draws 2.30 mW at tt and 4 GHz (transistors, locked run of the loop bench, CI at 6824bc2 and CI at b85baa1). That figure includes the output buffers' drive into their loads, while the BUFx4 loads themselves run from a separate bench supply. Power is given at the typical corner only, as the specification asks. The locked run gives 2.65 mW at ss and 2.16 mW at ff (CI at 3b197a3).

``make power`` (``benches/power.py``, ``doc/power.rst``) gives each instance of the top level its own supply net and ammeter in a copy of the top, runs the whole deck locked at 4 GHz and averages each block's power from 28 to 60 ns. The run at tt at commit 5324fd3 found band 3, trim code 2 and C1 at 0.34912 V, and the ring ran at 3.9996 GHz. The blocks add up to 2.295 mW, equal to the vdd source of the same run.

.. list-table::
   :header-rows: 1

   * - Instance
     - Block
     - Power at tt (µW)
     - Share
     - Source, run
   * - xvco
     - ring oscillator
     - 1776
     - 77.4%
     - transistors, ``make power`` at 5324fd3
   * - xdiv2_i
     - divide-by-2, I
     - 141.1
     - 6.1%
     - transistors, ``make power`` at 5324fd3
   * - xdiv2_q
     - divide-by-2, Q
     - 141.1
     - 6.1%
     - transistors, ``make power`` at 5324fd3
   * - xoutbuf_i
     - output buffer, I
     - 71.59
     - 3.1%
     - transistors, ``make power`` at 5324fd3
   * - xoutbuf_q
     - output buffer, Q
     - 71.58
     - 3.1%
     - transistors, ``make power`` at 5324fd3
   * - xcp
     - charge pump
     - 21.66
     - 0.9%
     - transistors, ``make power`` at 5324fd3
   * - xcounter
     - counter
     - 15.26
     - 0.7%
     - transistors, ``make power`` at 5324fd3
   * - xbias
     - bias
     - 15.03
     - 0.7%
     - transistors, ``make power`` at 5324fd3
   * - xc2c
     - level converter
     - 13.90
     - 0.6%
     - transistors, ``make power`` at 5324fd3
   * - xgm
     - transconductor
     - 10.41
     - 0.5%
     - transistors, ``make power`` at 5324fd3
   * - xwindow
     - window comparator
     - 7.952
     - 0.3%
     - transistors, ``make power`` at 5324fd3
   * - xpulser
     - pulser
     - 3.592
     - 0.2%
     - transistors, ``make power`` at 5324fd3
   * - xpfd
     - PFD
     - 2.635
     - 0.1%
     - transistors, ``make power`` at 5324fd3
   * - xsampler_q, xsampler_i
     - samplers, Q and I
     - 0.983, 0.973
     - < 0.1% each
     - transistors, ``make power`` at 5324fd3
   * - xrefbuf
     - reference buffer
     - 0.680
     - < 0.1%
     - transistors, ``make power`` at 5324fd3
   * - xgate
     - pulse gate (kit AND2)
     - 0.333
     - < 0.1%
     - transistors, ``make power`` at 5324fd3
   * - xlevels
     - preset levels
     - 0.074
     - < 0.1%
     - transistors, ``make power`` at 5324fd3
   * - xtimer
     - pulse-width timer
     - 0.009
     - < 0.1%
     - transistors, ``make power`` at 5324fd3
   * - xlpf
     - loop filter
     - 0.003
     - < 0.1%
     - transistors, ``make power`` at 5324fd3
   * - total
     -
     - 2295
     - 100%
     - transistors, ``make power`` at 5324fd3

The string of the preset levels draws 1171 µA at tt only while preset is high (transistors, levels run of ``benches/lpf_preset.py`` at 061d3c7), so it does not appear in the locked figure. The ring's 1.78 mW is close to the 1.83 mW that the osc bench measures for the core in band 3.

Fractional mode
---------------

The fractional mode multiplies by N + α, with α a 16-bit fraction, so the output moves in steps of 3.8 kHz. The logic and the model carry it, and the transistor chip does not yet: the DTC, its trim, the counter's modulus bit and the pump blank are not joined into ``circuits/obeliq.sp``, and the DTC's gain G is not calibrated on chip (it stays at its reset value of 2100 or what the host writes). Every figure below is marked with its source and run.

The logic keeps an accumulator of N + α and gives, for each reference edge, the DTC code d = u·G/(N + α) through a dithered first-order error-feedback quantiser, the counter's modulus bit (M or M + 1) and the pump blank of the cycles whose divided edge lags by one ring period (``doc/logic.rst``). The PFD still raises its qualified flags in a blanked cycle, so the sequencer leaves them out of its counts. At a divide other than an even integer the logic searches for the band from vmid and takes the codes of the even divide calibrated on the band it found.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
     - Row
   * - latest hand-off over N = 13 to 19 and α of 2^-8, 1/4, 1/2 and 1 - 2^-8
     - 308 cycles
     - 338 cycles
     - 304 cycles
     - under 500 (frac_handoff)
   * - qualified pulses in 100 µs of lock, worst case
     - 0
     - 0
     - 0
     - 0 (frac_pulses)
   * - worst spur over α from 2^-8 to 1/2, G exact
     - -59.1 dBc
     - -53.5 dBc
     - -62.1 dBc
     - ≤ -50 dBc (frac_spur)
   * - the same with G 0.3% off
     - -48.0 dBc
     - -45.8 dBc
     - -48.2 dBc
     -
   * - bandwidth at the fractional divides
     - 7.97 to 12.14 MHz
     - 9.80 to 12.37 MHz
     - 6.22 to 11.98 MHz
     - 5 to 15 MHz
   * - peaking at the fractional divides
     - 0.30 dB
     - 0.20 dB
     - 0.52 dB
     - ≤ 1.5 dB

The figures come from ``python3 -m model.dtc --figures`` with the corner's block figures (tt and ss from ``tests/cases``, ff from a model bench run), on the tree of 6e2cfc2 with the second DTC's line in the model, and the model bench prints the same at every corner. The spur takes a bow of the second DTC's peak INL (the worst of five seeds) over its range at each corner. With the first DTC's line the spur was -40.9, -34.9 and -46.0 dBc (CI at 6e2cfc2). Away from G exact the spur grows, so it needs the calibration of G within 0.3% and better. The hand-off at tt was 310 cycles with the first DTC. The DTC of the chip is the second design of ``doc/dtc.rst``, a constant-slope ramp whose start the code sets, with a two-bit current trim chosen from G:

.. list-table::
   :header-rows: 1

   * - Figure (transistors, dtc bench)
     - tt
     - ss
     - ff
     - Requirement
   * - range at the chosen trim
     - 477.2 ps (trim 1)
     - 503.5 ps (trim 2)
     - 436.2 ps (trim 0)
     - ≥ 400 ps
   * - step
     - 1.871 ps
     - 1.975 ps
     - 1.710 ps
     - 1.3 to 2 ps
   * - INL, worst of five seeds of 32 codes
     - 0.26 ps
     - 0.41 ps
     - 0.18 ps
     - ≤ 1.0 ps over 30 seeds
   * - jitter at full delay (estimate, BSIM-CMG default noise)
     - 656 fs
     - 815 fs
     - 571 fs
     - ≤ 150 fs, missed
   * - output edge
     - 8.6 ps
     - 13.7 ps
     - 5.6 ps
     - ≤ 15 ps
   * - power, worst cycle
     - 220 µW
     - 232 µW
     - 216 µW
     - ≤ 300 µW at tt

The runs are ``make dtc CORNER=c`` at ded7c46 (tt and ss) and a268728 (ff), at the sign-off temperatures. No trim fits at ss -40 °C or ff 125 °C, and the 30 seeds over every code were not run.

Start-up and relock timing
--------------------------

Cold start
~~~~~~~~~~

After ``CTRL.EN`` is written, the sequencer raises vco_en, presets the filter to vmid and holds the counter in reset for 32 reference cycles, then calibrates, presets to the divide's predicted level and acquires. ``make ring-start`` raises vco_en 3 ns after the supply with no initial condition on the ring, in bands 0 and 15 at vctrl 0.375 V. The ring started in every case, at tt, ss and ff within 0.14 to 1.64 ns, and at the four crossings within 0.18 to 1.00 ns (transistors, ring of commit ee7e92f). In the whole crossings run at 50fb4bc the starts took 0.19 to 0.98 ns.

``make lpf-preset`` starts the filter with C1 at 0 V and at 0.55 V and presets it to vmid at code 8 (transistors, the command of ``make lpf-preset`` at 061d3c7). C1 comes within 5 mV of vmid after 78 to 83 ns at tt, 127 to 129 ns at ss and 44 to 50 ns at ff. That is longer than the 40 ns start state of the plan, so the preset is held through the band search. The open preset switches leak 0.93 nA at ss with vctrl at 0.55 V, 0.0037 fC a reference cycle.

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

Calibration runs in this order, with preset held throughout:

1. The pulse-width timer starts with the start state, and the reference cycles to its trip are stored as TP_COUNT (about 160 at tt). A timer that does not trip within 1023 cycles reads as all ones and counts as a failure of calibration.
2. The band scan counts rising dclk edges over 8 reference cycles a band, upward from band 0 at vmid, with 3 cycles before each window. It stops at the first band whose count exceeds the N = 20 target of 80 and marks the bands above it unusable.
3. For each divide, the band nearest 4N is counted on both dclk edges for 32 cycles at level code 12 and at code 4, with 8 cycles after each change of level. The difference is KCOUNT, and the counts and band go to LEVEL_COUNT.
4. The gain, pump and level coders write GAIN_TABLE, PUMP_TABLE and LEVEL_TABLE, and the sequencer enters preset.

A preset and its count take 44 cycles (176 ns). The cold-start figures below cover the whole sequence to a phase error under 10 ps, worst over N = 12 to 20.

Relock
~~~~~~

A DIVIDE write in locked sets the new M with rstn low and presets the filter to the level predicted from the cold-start counts. A count within 2 of 4N confirms the band, and preset and rstn are released on one reference edge. A miss falls back to the search at vmid. C1 is held at the level through the pull-in, the boost then runs to the hand-off, and settle follows with no gm check, since the lock before the change proved gm. In CI at aeba323 the model bench entered preset 28 ns, acquire 204 ns and settle 472 ns after the divide write (model with logic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - cold start to 10 ps, worst N
     - 3260 ns
     - 3984 ns
     - 3448 ns
     - model with logic, CI at b85baa1
   * - relock 16 to 20 and 20 to 16 to 10 ps, worst over first lags of 0.1 to 0.7 ns
     - 632 ns
     - 648 ns
     - 732 ns
     - model with logic, CI at b85baa1
   * - cold start to 10 ps, worst N, fixed pump
     - 3.48 µs
     - 4.36 µs
     - 2.98 µs
     - model with logic, CI at 6824bc2
   * - relock, worse direction, fixed pump
     - 964 ns
     - 1316 ns
     - 788 ns
     - model with logic, CI at 6824bc2

With the fixed pump of 6824bc2, relock at ss missed the specification's 1.0 µs (1316 ns from N = 20 to 16), because that FLL was underdamped on the slow bands at ss (``doc/failures.rst``). The pump is now scaled by the logic's code, and CI at b85baa1 meets the relock row at every corner. The stretch of 500 ns is missed at every corner, and the goal of 2 µs of cold start is not met. The model bench at ff on 0e95ea6 gave a cold start of 3444 ns and a relock of 732 ns. The transistor loop run holds the charge pump armed in its locked zone, as the logic leaves it after hand-off.

Wire-load sensitivity
---------------------

Every figure in this manual carries the specification's estimate of 0.15 fF of wire load on each local net. With 0.30 fF on every local net, every gating row is still met at every corner (``make wireload`` at 91109bc, the loop bench at ss at d7dc45b, against the clean-clone CI at c8d858d). The table gives each row's worst corner at both loads. ``doc/wireload.rst`` holds every corner with its margins. The largest losses of margin are in relock at ff (124 ns left) and cold start at ss (768 ns left).

.. list-table::
   :header-rows: 1

   * - Row
     - At 0.15 fF
     - At 0.30 fF
     - Source
   * - range_low
     - 2.535 GHz (ff, 125 °C)
     - 2.534 GHz (ff, 125 °C)
     - transistors, osc bench
   * - range_high
     - 5.304 GHz (ss, 125 °C)
     - 5.301 GHz (ss, 125 °C)
     - transistors, osc bench
   * - band_overlap
     - 41.75% (ff, 125 °C)
     - 41.74% (ff, 125 °C)
     - transistors, osc bench
   * - lock
     - 68 ns (ff)
     - 68 ns (ff)
     - transistors (settling run), loop bench
   * - spur
     - -71.5 dBc (ff)
     - -66.8 dBc (ss)
     - transistors, locked run
   * - power
     - 2.285 mW (tt)
     - 2.292 mW (tt)
     - transistors, locked run
   * - model_agreement
     - 6.54% (ff)
     - 7.11% (ff)
     - model against the settling run
   * - iq_error
     - 2.11° (ss)
     - 2.37° (ss)
     - transistors, iq bench, 30 seeds
   * - jitter
     - 2.37 ps (ff)
     - 2.34 ps (ff)
     - estimate, model bench
   * - bandwidth
     - 6.18 to 11.96 MHz
     - 6.27 to 12.14 MHz
     - model
   * - peaking
     - 0.52 dB (ff)
     - 0.51 dB (ff)
     - model
   * - relock
     - 732 ns (ff)
     - 876 ns (ff)
     - model with logic
   * - cold_start
     - 3932 ns (ss)
     - 4232 ns (ss)
     - model with logic
   * - locked_count
     - 16
     - 16
     - transistors, locked run
   * - locked_correction
     - 0.843 (ff)
     - 0.825 (ff)
     - transistors, locked run
   * - cp_leakage
     - 4.95 nA (ss)
     - 4.95 nA (ss)
     - transistors, pump bench
   * - acquire_margin
     - 1.355 (tt)
     - 1.380 (ff)
     - transistors, pump bench
   * - gm_headroom
     - 0.92 (ss)
     - 0.92 (ss)
     - transistors, gm bench

Logic area and slack
--------------------

The control logic is taken through the kit's OpenROAD flow scripts and timed on the routed block at the slow and fast corners of the kit's Liberty with a 5% derate, at the required clock rates (dclk at 327 ps, the reference, pclk and the pump pulses at 4000 ps) and with bounds on every crossing (``doc/flow.rst``). The figures come from the flow bench (``make flow``) at commit 8119d99, and not from transistors or the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Source, run
   * - setup slack (row setup_slack, at least 0 ps)
     - 17.8 ps
     - 170.9 ps
     - flow bench, make flow at 8119d99
   * - hold slack (row hold_slack, at least 0 ps)
     - 47.0 ps
     - 19.4 ps
     - flow bench, make flow at 8119d99
   * - routing DRC and antenna violations (row route_violations, 0)
     - 0
     -
     - flow bench, make flow at 8119d99
   * - design area of the standard cells
     - 1580 µm² at 49% utilization
     -
     - flow bench, make flow at 8119d99

The worst setup path is the dclk counter at the slow corner. ``plots/logic_layout.png`` shows the routed block.

Bring-up API
------------

``bringup/obeliq.c`` with ``bringup/obeliq.h`` is the host's driver. ``make bringup`` builds it with g++ (``bringup/build.sh``) into ``build/bringup/libobeliq_bringup.so``, and ``bringup/obeliq_ctypes.py`` declares it for Python. Register access goes through two callbacks in an ``obeliq_bus`` (read and write, each returning non-zero for ``pslverr``), so the library has no bus of its own. Every entry returns 0 or a negative error code, and every wait is bounded by ``poll_limit``, a count of STATUS reads. A limit of 0 times out without a read. The header also gives the register offsets, the STATUS fields, the interrupt bits and the state codes.

A normal bring-up is one call of ``obeliq_power_up`` with the wanted divide, followed by ``obeliq_set_divide`` for each later change. A divide is N + α as a double, rounded to 2^-16, from 12 to 20. The logic's self-checking testbench drives the bus through this library in Icarus (``make logic``).

.. list-table::
   :header-rows: 1

   * - Entry
     - Function
   * - obeliq_divide_word(divide, word)
     - the DIVIDE word of N + α, or the invalid-divide error outside 12 to 20
   * - obeliq_power_up(bus, divide, polls)
     - checks the divide before any access, checks ID, writes DIVIDE, clears and enables every interrupt, sets CTRL.EN unless it is set, and waits for lock
   * - obeliq_wait_lock(bus, polls)
     - waits for LOCK at any N, fail or NO_BAND gives the no-band error, a lost reference its own error, and off returns at once
   * - obeliq_set_divide(bus, divide, polls)
     - divide change, an invalid divide is refused before any access, a refused write is reported busy, and a lock is awaited (in off the write only stores the divide); STATUS holds N alone, so the wait compares N
   * - obeliq_read_divide(bus, divide)
     - N + α from DIVIDE
   * - obeliq_set_dtc_period(bus, G), obeliq_read_dtc_period(bus, G)
     - writes or reads DTC_PERIOD; a G outside 1024 to 3024 is refused before any access with the invalid-period error
   * - obeliq_band_search(bus, polls)
     - writes CTRL.RECAL with EN kept, then waits for lock
   * - obeliq_recover_reference(bus, polls)
     - waits for REF_LOST to clear, clears its interrupt and waits for lock
   * - obeliq_read_status(bus, status)
     - decodes STATUS into an ``obeliq_status`` struct, the pump scale included
   * - obeliq_error_text(code)
     - a short text for each code

A register of the reference domain answers ``pslverr`` while the reference is lost, but IRQ_STATUS stays readable, so the library reads its REF_LOST bit to tell a lost reference from a bus fault.

.. list-table::
   :header-rows: 1

   * - Code
     - Name
     - Meaning
   * - 0
     - OBELIQ_OK
     - success
   * - -1
     - OBELIQ_ERROR_ARGUMENT
     - a null bus, callback or pointer
   * - -2
     - OBELIQ_ERROR_BUS
     - bus error, a ``pslverr`` that is neither busy nor a lost reference
   * - -3
     - OBELIQ_ERROR_ID
     - ID does not read 0x0B311C02
   * - -4
     - OBELIQ_ERROR_INVALID_DIVIDE
     - the divide lies outside 12 to 20
   * - -5
     - OBELIQ_ERROR_BUSY
     - write refused because the sequencer is busy
   * - -6
     - OBELIQ_ERROR_TIMEOUT
     - poll limit reached
   * - -7
     - OBELIQ_ERROR_NO_BAND
     - no band (fail state or NO_BAND)
   * - -8
     - OBELIQ_ERROR_REFERENCE_LOST
     - reference lost
   * - -9
     - OBELIQ_ERROR_OFF
     - the sequencer is off
   * - -10
     - OBELIQ_ERROR_INVALID_PERIOD
     - G lies outside 1024 to 3024
