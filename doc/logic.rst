Control logic
=============

The control logic is ``rtl/obeliq_ctrl.sv`` and the modules below it, one module a file. The sequencer runs on the reference clock. The divided ring clock (``dclk``, the div2 output after c2c) is counted in its own domain, and the register block talks APB on ``pclk``. Every analog setting of the IP (band, modulus, gain trim, pump scale, preset level and the enables) is a registered output of the reference domain, and so are the DTC code, the counter's modulus bit and the pump blank of a fractional divide.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 250 MHz reference (the refbuf output)
   * - dclk
     - in
     - ring clock divided by 2, up to 3.8 GHz
   * - near
     - in
     - window comparator, high while the held I difference is inside its window and the held Q difference has the sign of the stable crossing (negative)
   * - upq, dnq
     - in
     - qualified charge-pump pulses, 30 ps and longer
   * - tp_trip
     - in
     - pulse-width timer comparator, rises once the timer ramp reaches its threshold
   * - band[3:0]
     - out
     - ring band, 0 slowest
   * - m[3:0]
     - out
     - counter modulus M = ⌊N/2⌋
   * - modulus
     - out
     - high for a divided cycle of M + 1 ring clocks, low for M; low at an even integer divide
   * - d[7:0]
     - out
     - DTC code, the delay of the next reference edge in DTC steps; 1 at an even integer divide
   * - blank
     - out
     - blanks both pump legs at the next reference edge, whose divided edge lags the DTC's by one ring period
   * - g[2:0]
     - out
     - gm trim, code c gives (1 + c)/8 of full scale
   * - pl[3:0]
     - out
     - preset level code: vmid + (pl - 8) · 25 mV, so 8 is vmid and 12 and 4 are vmid ± 0.1 V
   * - ps[3:0]
     - out
     - FLL pump scale: code c gives (1 + c) pump units, and the boost (eight times the pump) follows the pump
   * - preset
     - out
     - holds vctrl and C1 at the level ``pl``, and powers the level divider
   * - vco_en
     - out
     - ring enable
   * - rstn
     - out
     - counter reset, active low
   * - fll_en
     - out
     - charge pump enable
   * - dz_sel
     - out
     - dead zone: low selects the acquire zone, high the locked zone
   * - boost_en
     - out
     - boost enable: the pump's boost into C1 runs while ``boost_en`` is high and ``dz_sel`` is low
   * - pull
     - out
     - with ``preset`` high, opens the filter's vctrl switch alone, so C1 stays at the level ``pl`` while vctrl is free
   * - kick
     - out
     - one reference cycle high: one up pulse of the pump (``KICK_WIDTH`` = 400 ps at the scale ``ps``) into vctrl
   * - ss_en
     - out
     - gates the gm pulse
   * - tp_run
     - out
     - releases the pulse-width timer; low discharges it
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready, pslverr
     - APB
     - register access; ``presetn`` also resets the whole block
   * - irq
     - out
     - enabled interrupt status bits, ORed (pclk domain)

Clock domains
-------------

``dclk`` drives an 8-bit binary counter and its Gray copy, on both edges (two counters). The reference domain samples both Gray codes through two flip-flops every cycle and adds the per-cycle increment to its window counts. An increment of 128 or more in one reference cycle is not possible below 8 GHz of ``dclk``, so the modulo-256 difference is always exact. A window count of ``W`` cycles therefore has a quantisation of one count. The dclk counters have an asynchronous reset from ``presetn`` that is released through a two-stage synchroniser on ``dclk``, so they stay reset while the ring is off.

``upq`` and ``dnq`` each clock a toggle flip-flop. The reference domain synchronises both toggles through two flip-flops and reads a change as one qualified pulse of that polarity in the cycle (``up_seen``, ``down_seen``). The pump fires at most once a reference cycle, so no pulse is lost. A flag that rises in the cycle after reference edge j is seen in the cycle between edges j + 2 and j + 3, and the sequencer's registers take it on edge j + 3. ``near`` and ``tp_trip`` are synchronised through two flip-flops.

The register block is in the pclk domain. A write, or a read of a reference-domain register, is passed to the reference domain by a toggle handshake and ``pready`` stays low until the reference domain answers. The reference domain decides whether a write is accepted, so a refused write leaves every register as it was. The interrupt status, interrupt enable and identity registers are local to pclk and answer in the access phase.

A free-running toggle on the reference clock, divided by 16, is watched from pclk. If it does not change for 64 pclk cycles, ``REF_LOST`` is set, the interrupt is raised, and the sequencer is held in start by an asynchronous hold with a synchronised release. While the reference is lost, an access that needs the reference domain answers at once with ``pslverr``. Once four changes of the toggle have been seen, ``REF_LOST`` clears and the sequencer leaves start. pclk must run between 50 and 250 MHz.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - State
     - Action
     - Leaves when
   * - off (0)
     - every output low (``pl`` at 8)
     - ``CTRL.EN`` written 1: start
   * - start (1)
     - ``vco_en``, preset at vmid, ``rstn`` low, band 0; the pulse-width timer runs if the table is not valid
     - 32 cycles: calibrate if the table is not valid, else preset
   * - calibrate (2)
     - band scan, then the gain measurement, with preset held
     - table and codes stored: preset
   * - preset (3)
     - the divide's stored band, g and ps, preset at the predicted level, ``rstn`` low; one count of ``WS`` cycles after ``PRESET_SETTLE`` = 36 cycles
     - count within ``PRESET_TOLERANCE`` = 2 of 4N: acquire; a miss: search
   * - search (4)
     - preset at vmid, ``rstn`` low for the first 10 cycles, three search windows, the first after ``PRESET_SETTLE`` cycles
     - band confirmed: acquire; target outside the table: failure
   * - acquire (5)
     - after a preset, C1 held at the level and vctrl free (``pull``) through the pull-in (the hold, below); then preset released, charge pump on with the acquire zone, boost on
     - hand-off (below): settle; 500 cycles: failure
   * - settle (6)
     - gm on, locked zone, boost off; the gm check (below) unless a working gm has been shown since the last start or failure
     - ``near`` high for 256 consecutive cycles after the check: locked; a missed step of the check or 512 cycles: failure
   * - locked (7)
     - lock flag; window counts and ``near`` checked
     - a count off by more than one, or ``near`` in fewer than 192 of 256 cycles: loss of lock, counted as a failure
   * - fail (8)
     - ``NO_BAND`` flag, preset at vmid, ring running
     - ``CTRL.EN`` written 0, ``CTRL.RECAL`` or a new N

The sequencer enters preset after calibration, at a start with a valid table and at a divide change from locked. A divide whose prediction lies outside the level codes goes to search instead. A failure sends the sequencer back to search. The second failure in a row starts a new calibration, and a failure after that recalibration ends in fail with the no-band flag and its interrupt. A loss of lock is a failure too, and the counts clear only once a whole block of 256 locked cycles has passed its ``near`` check. A loop that only drifts through the window (a dead gm, for example) therefore ends in fail instead of cycling through search for ever. Every state other than off, locked and fail is bounded by a time-out or by the fixed length of its windows, so no state can hang. The pulse-width timer has a time-out of 1023 cycles, and a timer that never trips counts as a failure of calibration.

Outputs by state:

.. list-table::
   :header-rows: 1

   * - State
     - vco_en
     - preset
     - pl
     - rstn
     - fll_en
     - dz_sel
     - boost_en
     - ss_en
   * - off
     - 0
     - 0
     - 8
     - 0
     - 0
     - 0
     - 0
     - 0
   * - start
     - 1
     - 1
     - 8
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibrate
     - 1
     - 1
     - by step (8, 12, 4)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - preset
     - 1
     - 1
     - predicted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - search
     - 1
     - 1
     - 8
     - 0 for 10 cycles, then 1
     - 0
     - 0
     - 0
     - 0
   * - acquire
     - 1
     - 1 while ``pull``, then 0
     - predicted while ``pull``, then 8
     - 1
     - 1
     - 0
     - 0 for the hold after the release, then 1
     - 0
   * - settle, locked
     - 1
     - 0
     - 8
     - 1
     - 1
     - 1
     - 0
     - 1
   * - fail
     - 1
     - 1
     - 8
     - 1
     - 0
     - 0
     - 0
     - 0

``pull`` rises with ``rstn`` on the edge that ends a confirmed preset and falls with ``preset`` when ``boost_en`` rises. The hold ends ``BOOST_HOLD`` = 24 cycles after the release of ``rstn``, or earlier at the first qualified pulse that follows ``PULL_QUIET`` = 4 cycles without one. Quiet cycles are counted only from ``PULL_WAIT`` = 4 cycles after the release, because the pull-in's first pulses reach the reference domain two cycles late through the synchroniser. Once the pull-in has gone quiet, the next pulse comes from the ring's own frequency error, which only the boost and C1 can remove. ``kick`` is high for one cycle of the gm check in settle and low in every other state. While ``pull`` is high the filter's vctrl switch is open and its C1 switch stays closed, with ``pl`` kept at the predicted code. The divided edge's first phase against the reference is random (0.1 to 0.7 ns late), and the pump alone pulls it in through vctrl, whose charge would otherwise end on C1 through R1 and leave C1 3 to 5 MHz off, which the sampling loop removes only with its R1·C1 time constant. With C1 held, that charge flows back into the level divider, and C1 starts the FLL's settling at the prediction. With a prediction 50 MHz off the divided edge crosses the acquire zone in about 10 cycles, and the early end gains up to 14 cycles. After a search the release lies more than 24 cycles back, so there is no hold and the boost runs from the start of acquire.

``ps`` is 0 in off and while the table is not valid, and otherwise holds the pump code of the divide in use, so it is set long before ``fll_en`` rises. A lost reference resets the held registers, which leaves ``pl`` at 8 while the hold raises the preset.

Counts
------

A lock window is ``W`` = 16 reference cycles of rising ``dclk`` edges, so the target count for a divide N is ``W·N/2`` = 8N (96 to 160). The band scan and the search use shorter windows of ``WS`` = 8 cycles, whose target is 4N. A new band or level is given 3 cycles (``BAND_GAP``) before its window opens, to clear the synchroniser. The preset count and the first search window wait ``PRESET_SETTLE`` cycles instead, for the preset to bring the filter to its level.

Calibration scans upward from band 0 at vmid, one window a band, and stops at the first band whose count exceeds the N = 20 target (80). The bands above it are marked unusable, because a divider that fails above the first band past 5 GHz could otherwise return a plausible count. If even band 15 stays under 80 the whole table is usable.

Band choice
-----------

For a divide N the band is the usable band whose count is nearest 4N. In search the stored table is first scaled by the ratio of a fresh count of the band in use (at vmid) to its stored count, and the band nearest 4N in the scaled table is counted. Its nearer neighbour (the next band up when the count is under 4N, else the next band down) is counted too, and of the two the one whose count is nearer 4N is kept. The target lies outside the table when 4N is below the scaled count of band 0 less half the step to band 1, or above the scaled count of the highest usable band plus half the step below it.

Gain calibration
----------------

The loop gain at lock is k_d·gm·Tp·R1·K_VCO, where k_d is the detector's slope at the stable crossing (held volts a radian, as gm's charge sees them) and K_VCO the ring's gain at the lock point. gm follows the constant-gm bias as 1/R and R1 follows R, so gm·R1 is held by the design. The pulse width Tp is set by a ramp capacitor charged by a bias unit to an inverter threshold, and across the corners it moves by -17 to +9%, which neither R·C nor the corner factors predict. K_VCO moves by more than 10:1 over the bands and corners. The chip therefore measures K_VCO for each divide, as the chord between two preset levels, and Tp. The rest is taken from the design by divide through ``GAIN_TARGET``: the ring's amplitude A, which grows with the band, the detector's slope over A (1.04 to 1.22 over the divides and corners, because the ring's crossings are steeper than a sine of its amplitude) and the ring's gain at the lock point over the chord (1.01 to 1.18), both measured on the top level's blocks at each divide's lock point (``benches/detector_gain.py``).

- Tp: the pulse-width timer is a copy of the pulser's ramp (the same bias unit, threshold and capacitor type) with 1280 times its capacitor. ``tp_run`` rises at the start of calibration, and the number of reference cycles to the synchronised ``tp_trip`` is ``TP_COUNT``, about 160 at tt.
- K_VCO: for each divide the band is chosen from the table and counted on both ``dclk`` edges for ``WK`` = 32 cycles at level code 12 and at code 4 (vmid ± 0.1 V). The levels alternate from one divide to the next, so each divide needs one change of level, after which 8 cycles pass before its window. The difference of the two counts is ``KCOUNT`` of that divide. The band and both counts are kept for the predicted preset (``LEVEL_COUNT``).
- Code: for each divide the trim code g is the one whose (g + 1)·KCOUNT·TP_COUNT is nearest ``GAIN_TARGET`` of that divide, so g is the number of codes c in 0 to 6 with (2c + 3)·KCOUNT·TP_COUNT ≤ 2·GAIN_TARGET.

The codes of the five divides are kept in ``GAIN_TABLE`` and ``g`` is set from it in preset and in search.

Pump scale
----------

The FLL's loop gain goes as Icp·K_VCO/N, and the pump current of code c is (1 + c) units, so the pump is scaled against the same ``KCOUNT``. For each divide the pump code is the one whose (c + 1)·KCOUNT is nearest ``PUMP_TARGET`` of that divide, that is the number of codes c in 0 to 14 with (2c + 3)·KCOUNT ≤ 2·PUMP_TARGET. The reset targets come from the design corner (``python3 -m model.gain tests/cases/logic_tt.json --rtl rtl/obeliq_ctrl.sv`` writes both kinds). The gain, pump and level coders run together after calibration and after every write of a target, and an access that needs the reference domain waits until they are done. The codes are kept in ``PUMP_TABLE``.

Predicted preset
----------------

The two level counts of a divide give the control voltage at which its band runs at N·f_ref. The target both-edge count over ``WK`` cycles is T = WK·N, and with L and H the counts at codes 4 and 12 the predicted code is the one nearest 4 + 8·(T - L)/(H - L), rounded half up. In integers, with D = H - L,

  code = floor((9·D + 16·(T - L)) / (2·D)),

and the prediction is valid only when D > 0 and 0 ≤ 9·D + 16·(T - L) < 32·D, which is the rounded code lying in 0 to 15. The level coder finds the code by a four-step restoring division, one divide at a time, and the result equals ``model.gain.predicted_code``. Codes and valid bits are kept in ``LEVEL_TABLE``.

On entry to preset the divide's stored band, its gain code and its pump code are set with the level, preset high and ``rstn`` low. The new M is set on the same edge. After ``PRESET_SETTLE`` cycles the ring is counted on rising edges for ``WS`` = 8 cycles. A count within ``PRESET_TOLERANCE`` = 2 of 4N confirms the band, and preset and ``rstn`` are released together on the reference edge that ends the preset, so the divided edge starts at a known phase of the reference. Acquire then opens its first window after the 3-cycle gap, so the hand-off windows count only edges after the release. The count taken during the preset confirms the band and is never used for the hand-off, because a hand-off taken while the FLL is still pulling in can leave C1 beyond the sampling loop's pull of about 6 MHz.

One count of the short window is 2/(WS·T_ref) = 62.5 MHz of ring frequency. On the right band the count differs from 4N by the window's quantisation (one count), half a level step times K_VCO (12.5 mV at up to 4.5 GHz/V, under one count) and what C1 has not yet settled, so a correct prediction stays within two counts. The neighbouring bands lie 380 to 810 MHz away at tt (6 to 13 counts), so a wrong band, or a drift since calibration of more than about 2.5%, misses and falls back to the search at vmid, whose first window waits ``PRESET_SETTLE`` cycles for the filter to return to vmid.

Fractional divide
-----------------

A divide is N + α, with N from 12 to 20 and α a fraction of 16 bits, so the output runs at (N + α)·f_ref in steps of f_ref/65536 (3.8 kHz). DIVIDE holds N in bits 4:0 and α in bits 31:16, and one write sets both, so a bare N written as before is an integer divide. Odd N with α = 0 are divides like any other. The even integer divides are the case in which the code, the modulus bit and the blank stay constant, and every other part of the logic behaves at them exactly as it did before the fractional mode.

At reference edge k the locked ring has run k(N + α) periods, so its next stable crossing lies u_k = (-k(N + α) mod 1) output periods after the edge, and the divided edge, which the counter places on an even crossing, lies 2⌈k(N + α)/2⌉ - k(N + α) periods after it. ``rtl/obeliq_fraction.sv`` keeps that second delay in one 17-bit accumulator, in units of 2^-16 output periods, which steps down by (N + α) mod 2 once a reference cycle:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part of the accumulator
     - Use
   * - bits 15:0
     - u_k, the delay to the next stable crossing: the phase accumulator of N + α
   * - borrow
     - a divided cycle of M + 1 ring clocks (``modulus`` high), so the accumulator as a whole steps the counter by (N + α)/2
   * - bit 16
     - the lag of the divided edge behind the DTC's edge, 2⌈x/2⌉ - ⌈x⌉ ring periods with x = k(N + α), always 0 or 1: ``blank``

The code is d_k = u_k·K, where K = G/(N + α) is the number of DTC steps in an output period and G (``DTC_PERIOD``) the number in a reference period. K is found by a restoring division, one quotient bit a cycle for 20 cycles, with 12 fraction bits, whenever the divide in use changes or G is written, so the path itself needs one 16 by 20-bit multiply a cycle. The product, in steps with 12 fraction bits, goes to a first-order error-feedback quantiser. The error left in the last cycle and a dither of 12 bits, uniform over one step, are added, the sum is floored to the code, and the error kept is the sum without the dither less the code. The code is therefore d_k plus the first difference of an error under one step, so its rounding noise is shaped out of the loop's band, and the dither breaks up the idle tones that error feedback alone leaves. The dither is 12 new bits a cycle of the maximal-length sequence x^23 + x^18 + 1 from a fixed seed (0x1D2C3B). The code is offset by one step (``CODE_OFFSET``) to keep it at 0 or above when the error is negative, so an even integer divide holds ``d`` at 1. The offset delays every edge alike and moves only the loop's settled phase.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Quantity
     - Bits
     - Value
   * - accumulator step
     - 17
     - (N mod 2)·2^16 + α
   * - K
     - 8.12
     - ⌊G·2^28 / ((N + α)·2^16)⌋ / 2^12
   * - delay
     - 8.12
     - ⌊u_k·2^16 · K·2^12 / 2^16⌋ / 2^12
   * - error
     - 14, signed
     - from -(1 - 2^-12) to 1 - 2^-12 steps
   * - d
     - 8
     - 1 + ⌊delay + error + dither⌋, 0 to ⌈K⌉ + 2

G resets to 2100: the reference period of 4 ns in steps of 1.9 ps, the design value of a DTC whose 256 steps span 400 ps at its fastest corner and about 480 ps at tt. DTC_PERIOD takes 1024 to 3024, and the top of that range keeps the largest code at N + α = 12 to 254. The DTC block built so far measured 2.06 ps a step at tt (``doc/dtc.rst``), about 1940 steps a reference period. The calibration of G is not built, so G stays at its reset value or at what the host writes.

``model/fraction.py`` is a bit-exact reference of this path (``FractionPath(word, gain).step()`` gives the code, the modulus, the lag and u of each cycle), and ``divide_word`` rounds N + α to the register's word.

The path starts again with every new divide in use: at start and at every entry to preset or search the accumulator and the error clear and the dither returns to its seed, and ``d``, ``modulus`` and ``blank`` stay low until K is ready, 20 cycles later, and the first step has passed the pipeline, 23 cycles after the change. A write of G swaps the new K in once its division is done, without a restart, so a running loop keeps its phase. In off and while the reference is lost the path is stopped and its outputs are low. ``d``, ``modulus`` and ``blank`` of one step appear together on one rising edge of the reference, two cycles after the accumulator's step, and belong to the next reference edge. The DTC takes the code after the falling edge, and the counter must take the modulus bit and the pump the blank the same way, never at the divided edge. The flow gives the three the output budget of the other settings, half a reference period.

At a divide other than an even integer, the accumulator spends exactly half of every turn at or above one output period, so ``blank`` is high in half the cycles and the FLL's mean pump charge halves. The pump current of code c is (1 + c) units, so at such a divide ``ps`` is 2c + 1, twice the current, and 15 where c is 8 or more. The pump's gain then falls short by a factor of (1 + c)/8, at most 1.9 at c = 14. An even integer divide keeps the table's code.

The PFD still raises its qualified flags in a blanked cycle, because the blank turns off only the pump's legs. The pump bench (``benches/fll.py`` at 4a20ddb, row ``blanked_flags``) stepped the divided edge a ring period late at 3.0 GHz with the pump's enable low, and at tt two of its three blanked cycles raised a flag while each moved under 0.07 fC. Such a flag carries no charge and says nothing about the loop, so the sequencer leaves it out. ``blank`` set on reference edge k belongs to the comparison at edge k + 1, whose flag rises after that edge and is seen between edges k + 3 and k + 4 (Clock domains). The sequencer therefore delays ``blank`` by ``BLANK_DELAY`` = 3 reference cycles, and in a cycle whose delayed blank is high it counts no pulse, leaves the last polarity as it was, and holds the steady count, the quiet count and the pull-in's quiet count, which neither count nor clear. A blanked cycle is thus neither steady nor quiet. At 16 + 2^-8, whose comparisons are blanked in runs of 256, the chip model at 30beb81 showed that counting blanked cycles as quiet lets the hand-off pass on the counts alone before the pump has acted, after which the divided edge at ss stayed past the locked zone and never locked. The delay holds for a flag that rises after the reference edge of its own comparison, as the flag of a divided edge a ring period late does. The pull-in follows only a preset, which a blanking divide never enters, so that hold has no effect on any divide the logic accepts. At an even integer divide ``blank`` stays low and the flags count exactly as before.

``fractional_run`` in ``model/chip.py`` follows the same rules at a blanking divide: the search from vmid with the path started at its entry, the codes of the even divide that ``code_divide`` gives for the searched band, and the flags of blanked comparisons left out three comparisons late. The search lasts PRESET_SETTLE + WS + 4 + U cycles, with U the highest usable band, and BAND_GAP + WS more for each of the chosen band's window and its neighbour's, 76 cycles at tt where U is 6. The fraction_divide_change case checks that length against the model.

The gain, pump and level tables hold the even divides. A divide other than an even integer enters search with the gain and pump codes of the nearest even divide, the higher one at an odd N (slot ⌊(N + α - 11)/2⌋). On the edge that ends the search in a band, ``g`` and ``ps`` change to the codes of the even divide whose band stored by the calibration (``LEVEL_COUNT``) is that band, because its codes were worked out from the KCOUNT of that band. Where several even divides hold the band the one nearest N + α is taken, the higher one on a tie, and where none holds it the codes of the nearest even divide stay. On the typical table, for example, 15 + 2^-8 searches band 2, which N = 14 holds, and takes the codes of 14 instead of 16. KCOUNT is not interpolated between bands, and the pump code is not worked out again from a doubled target, so ``ps`` is the chosen divide's code doubled as above. An even integer divide keeps its own codes whatever band its search ends in. Only an even integer divide has a predicted level, so a change to any other divide goes to search. Every count target is (W/2)·(N + α) or (WS/2)·(N + α) rounded to the nearest count, so it is within half a count of the exact value, and at an even integer divide it is 8N or 4N exactly.

``OPENBLAS_NUM_THREADS=1 python3 -m model.dtc --figures tests/cases/logic_tt.json --process tt`` at f5a51de, the same for ss, and for ff with the model bench's ff figures (``build/model/ff/chip_figures.json``), gave these worst figures over 13 to 19 with α of 2^-8, 1/4, 1/2 and 1 - 2^-8 (spurs over 12 to 19 with G exact):

.. list-table::
   :header-rows: 1

   * - Figures
     - frac_handoff_cycles
     - frac_qualified_pulses
     - frac_spur_dbc
     - frac_bandwidth_min / max
     - frac_peaking
   * - tt
     - 310
     - 0
     - -40.9 dBc
     - 7.97 / 12.14 MHz
     - 0.30 dB
   * - ss
     - 338
     - 0
     - -34.9 dBc
     - 9.80 / 12.37 MHz
     - 0.20 dB
   * - ff
     - 304
     - 0
     - -46.0 dBc
     - 6.22 / 11.98 MHz
     - 0.52 dB

At ff the calibration stores band 0 for 12 and 14, band 1 for 16 and 18 and band 2 for 20. With the codes of the nearest even divide (c1f3e6c), 14 + 255/256 took gain code 0 of 14 in band 1 and gave 4.51 MHz. It now takes gain code 1 of 16 and gives 9.29 MHz, and the lowest bandwidth is 6.22 MHz at 13 + 2^-8 in band 0. At ss the bands lie closer than the even divides, so many searched bands are held by no even divide and keep the nearest even divide's codes.

Lock detection
--------------

In acquire, windows run back to back. Hand-off needs the last window's count within ±1 of 8N, the sum of the last four windows (64 cycles) within ±1 of 32N, no change of flag polarity (an up pulse after a down pulse, or the reverse, or both in one cycle) in the last 16 cycles, and no pulse in the last ``HANDOFF_QUIET`` = 1 cycle. At a blanking divide these cycles are unblanked ones (Fractional divide). A lag that is only passing through the acquire zone also leaves the flags quiet, for up to 20 cycles with 20 MHz of error at 5 GHz, and the SSPD cannot capture that. The 64-cycle count resolves 8 MHz at 5 GHz, which closes that case. In settle, the lock flag rises after the gm check and then ``near`` high for ``LOCK_CYCLES`` = 256 consecutive cycles. The I sample alone is also small at the unstable zero crossing half a ring period away, where a slow drift kept it inside the window for more than 16 cycles, so the comparator also requires the Q sample, taken by the Q sampler at the same edge, to have the sign that it has at the stable crossing. The transistor ring leads I by Q, so at the stable (falling) crossing of the I difference the held Q difference is negative (-0.26 V at tt), and the comparator raises ``near`` only with ``hqn`` above ``hqp``. The osc bench prints the crossing that the loop holds, from the signs of gm and K_VCO, and the Q difference there, the window bench prints the sign with which ``near`` can rise, and the crossing bench drives the window from the loaded ring's own samplers and requires ``near`` high at the stable crossing and low at the unstable one. The model takes both signs. The comparator's threshold follows the modulus (±104 mV at N = 16, so ±78 mV at N = 12 and ±130 mV at N = 20), because the held difference for a given jitter grows with the output frequency and the ring's amplitude. That keeps the window near ±3.5 σ of the held difference at 4 ps rms at every divide, or ±15 to ±21 ps of phase. In locked, every window is checked against 8N ± 1, and ``near`` is counted over blocks of 256 cycles.

Near at lock
~~~~~~~~~~~~

The window is centred at 0 V of held I difference, while the loop settles where gm's charge per pulse is zero, which is gm's input offset. Without mismatch the offset is +12.7 mV at tt (gain code 2), inside a window of ±102.5 mV. With threshold mismatch the settled held difference and both window edges move by more than the window can absorb, so the window cannot stay centred at 0 V as built, and its centring on each chip's settled held difference is open (``signoff/pending``).

``benches/near_margin.py`` (``make near-margin CORNER=...``) draws a threshold shift for every device of gm and the window comparators (σ = 20 mV over the square root of the fins, seeds 1 to 30). For each seed at N = 16 it measures both window edges, as the window bench does, and the held difference at which gm's charge per pulse is zero, at the corner's gain code. The margin is the distance of that held difference from the nearer edge. It is compared with the held difference's noise at lock, which is the jitter estimate times the detector slope 2π·f·A with the sampler's kT/C added. This noise is an estimate with BSIM-CMG default noise parameters. 256 cycles of ``near`` need 6 σ, for a chance of a missed cycle under 3·10⁻⁷.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - held-difference noise at lock (estimate)
     - 8.3 mV
     - 8.0 mV
     - 9.0 mV
   * - worst margin (seed 3)
     - -215.1 mV, -25.9 σ
     - -217.8 mV, -27.4 σ
     - -234.9 mV, -26.0 σ
   * - seeds with the settled difference outside the window
     - 11 of 30
     - 18 of 30
     - 12 of 30
   * - gm input offset, σ over the seeds
     - 128 mV
     - 128 mV
     - 141 mV
   * - window half-width, mean and σ
     - 101.4, 34 mV
     - 90.8, 34 mV
     - 118.2, 34 mV
   * - result
     - fail
     - fail
     - fail

Every figure except the noise is transistors, from ``python3 benches/near_margin.py`` with ``OBELIQ_CORNER`` at tt and ss at cdfb234 and at ff at 3587e64, whose tt and ss decks are the same. At ss seed 4 the window is about 20 mV wide and lies at -45 to -25 mV, narrower than the bench's 40 mV coarse step, and the bench gives no figure there. A 10 mV sweep placed the window, and gm's offset of -87 mV lies outside it. gm's offset comes from current mismatch in its tails, diode loads, mirror and output slices, each of which reaches the input through the 0.2 V ratio of current to transconductance of the degenerated pair. The window edges move with the comparators' input devices and their latch pair. The window must follow each chip's settled held I difference, stored once the gm check has passed and taken off ahead of comparators whose own offset is cancelled. Sizing alone would need about 40 times the area in gm's current devices. N = 12 and 20, the doubled wire load and kickback onto the hold capacitors were not run.

gm check
--------

With C1 held through the pull-in, the FLL can leave the ring within a few kHz of N·f_ref, and a ring without a working gm then drifts by less than 0.01 ps a cycle. If the hand-off leaves its phase inside the window, ``near`` stays high as in a lock. Settle therefore moves the phase by a known step and requires the sampling loop to bring it back before lock is flagged.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Step
     - Action
     - Leaves when
   * - hold (0)
     - ``near`` counted
     - ``near`` high for ``CONFIRM_HOLD`` consecutive cycles: ``kick`` for one cycle, kicked; ``SETTLE_TIMEOUT`` cycles from the entry: failure
   * - kicked (1)
     - waits for the step to leave the window
     - ``near`` low: return; ``KICK_WATCH`` cycles from the kick: ``kick`` again for one cycle, up to ``KICK_TRIES`` kicks in all, and after the last a failure
   * - return (2)
     - waits for the loop to bring the phase back
     - ``near`` high: final, and the check is passed; ``RETURN_LIMIT`` cycles from the last kick: failure
   * - final (3)
     - the lock count
     - ``near`` high for ``LOCK_CYCLES`` consecutive cycles: locked; ``SETTLE_TIMEOUT`` cycles from the return: failure

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter or register
     - Value
     - Function
   * - ``CONFIRM_HOLD``
     - 16
     - cycles of ``near`` before the kick, so that the phase is inside the window when it is moved
   * - ``KICK_WATCH``
     - 8
     - cycles for the synchronised ``near`` to fall after the kick (it falls within 1 to 2 in the model)
   * - ``KICK_TRIES``
     - 3
     - kicks before the check fails, each ``KICK_WATCH`` cycles after the one before
   * - ``RETURN_LIMIT``
     - 64
     - cycles from the kick for ``near`` to return (10 to 14 in the model at tt and ss)
   * - kick width
     - Tp
     - the pump gates its up legs with ``kick`` and the gm pulse, so the kick is one gm pulse wide (about 0.5 ns)
   * - ``proven``
     - register
     - set when the check passes, cleared at every start, every failure and in off; a settle entered with it set goes straight to the lock count

The kick is an up pulse of the pump at the divide's own scale code, into vctrl alone. The logic holds ``kick`` for one reference cycle, and ``circuits/cp.sp`` raises ``upq`` while both ``kick`` and the gm pulse are high, so the pulse is one gm pulse wide, whatever the logic's clock-to-output delay, as long as it stays under a reference period. The kick enters after the pump's zone filter, so it passes in the locked zone, and the boost stays off because ``dz_sel`` is high in settle. The pump code holds Icp·K_VCO/N near its target, so with the 400 ps pulse first modelled the step came out at 43 to 61 ps on the tt and ss figures, against a window of ±11 to ±16 ps, and the gm pulse of about 0.5 ns gives a quarter more. A ring at any point inside the window therefore leaves it by at least 11 ps, and without gm it does not come back, because 64 cycles of drift under 0.1 ps a cycle move it at most 6.4 ps. Faster drifts are caught as before by the 256-cycle count.

The step scales with Tp·R1, while the window is fixed in volts. At the crossing ss_passives_low (R and C at -20%) Tp is 0.26 ns, and at N = 12 with pump code 2 the step is 24 to 27 ps against a window of ±17.6 ps. The phase at the kick can sit up to 12 ps late while C1 still settles, and a step that starts there ends inside the window on the early side. The check therefore kicks again when ``near`` has not fallen ``KICK_WATCH`` cycles after a kick. By then the loop has brought the phase back from the early side, so the next step starts further from the late edge. Without gm the phase does not come back between kicks, so the steps add up, and three leave the window from any point inside it with a step of more than a third of its width. Once ``near`` has fallen no further kick is given, so the phase of a ring without gm ends at most one step outside the window, as with a single kick. The kick also puts a fraction of a millivolt on C1, which drives a ring without gm further out. The kick shows on the ``upq`` flag in its cycle. The pump bench (``benches/fll.py``) gives the kick's charge against the static up current at full scale times its gm pulse (``kick_ratio``).

Each check costs 70 to 110 ns of settling at ss, so it runs once after each start and each failure, that is at every cold start and after every failed attempt, and a divide change from locked keeps the proof of the lock before it. A gm that dies while the loop is locked is not seen by the check, and the ``near`` blocks of locked find it only once it drifts out.

Registers
---------

Addresses are byte offsets on a 32-bit APB. A read or write of any other address, or a write to a read-only register, answers ``pslverr``.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 64

   * - Offset
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - RW
     - [0] EN, [1] RECAL (write 1, reads 0)
   * - 0x04
     - DIVIDE
     - RW
     - [4:0] N, [31:16] α in units of 2^-16; N + α from 12 to 20; reset 16
   * - 0x08
     - STATUS
     - RO
     - [3:0] STATE, [4] NO_BAND, [5] REF_LOST, [6] TABLE_VALID, [7] LOCK, [11:8] BAND, [14:12] G, [20:16] N in use, [27:24] PS
   * - 0x0C
     - IRQ_STATUS
     - W1C
     - [0] LOCK, [1] LOSS_OF_LOCK, [2] REF_LOST, [3] NO_BAND
   * - 0x10
     - IRQ_ENABLE
     - RW
     - [3:0], as IRQ_STATUS; reset 0
   * - 0x18
     - TP_COUNT
     - RO
     - [9:0]
   * - 0x20
     - GAIN_TABLE
     - RO
     - [2:0] N = 12, [6:4] N = 14, [10:8] N = 16, [14:12] N = 18, [18:16] N = 20
   * - 0x24
     - COUNT
     - RO
     - [11:0] the last window count
   * - 0x28
     - USABLE
     - RO
     - [3:0] highest usable band
   * - 0x2C
     - PUMP_TABLE
     - RO
     - [3:0] N = 12, [7:4] N = 14, [11:8] N = 16, [15:12] N = 18, [19:16] N = 20
   * - 0x30
     - LEVEL_TABLE
     - RO
     - predicted level codes as in PUMP_TABLE; [28:24] valid, bit 24 + i for N = 12 + 2i
   * - 0x40 + 4b
     - BAND_COUNT
     - RO
     - [11:0] stored count of band b, 0 to 15
   * - 0x80 + 4i
     - GAIN_TARGET
     - RW
     - [23:0] for N = 12 + 2i, i = 0 to 4; reset values from the design
   * - 0xA0 + 4i
     - KCOUNT
     - RO
     - [11:0] for N = 12 + 2i, i = 0 to 4
   * - 0xB8
     - DTC_PERIOD
     - RW
     - [11:0] G, the reference period in DTC steps, 1024 to 3024; reset 2100
   * - 0xC0 + 4i
     - PUMP_TARGET
     - RW
     - [15:0] for N = 12 + 2i, i = 0 to 4; reset values from the design
   * - 0xE0 + 4i
     - LEVEL_COUNT
     - RO
     - [11:0] count at code 4, [23:12] count at code 12, [27:24] band, for N = 12 + 2i
   * - 0xFC
     - ID
     - RO
     - 0x0B311C02

Writes to CTRL, DIVIDE, DTC_PERIOD and the GAIN_TARGET and PUMP_TARGET registers are refused with ``pslverr`` while the sequencer is busy (start, calibrate, preset, search, acquire and settle). A DIVIDE value outside 12 to 20 (N under 12 or over 20, or N = 20 with α not 0) and a DTC_PERIOD value outside 1024 to 3024 are refused in every state. Bits 15:5 of DIVIDE are ignored and read 0. A DIVIDE write in locked starts a divide change: the new M is set with ``rstn`` low and the sequencer enters preset, or search if the divide has no prediction. In off it only stores the divide, and in fail it stores it and starts search again with the failure counts cleared. A DTC_PERIOD write in locked changes K without disturbing the loop (Fractional divide, below). ``CTRL.RECAL`` marks the table invalid, and a running sequencer goes to start and calibrates. ``CTRL.EN`` written 0 turns the IP off and keeps the table.

Bring-up library
----------------

``bringup/obeliq.c`` with ``bringup/obeliq.h`` is the host's driver, built with g++ into ``build/bringup/libobeliq_bringup.so`` by ``make bringup``. Register access goes through two callbacks in an ``obeliq_bus`` (read and write, each returning non-zero for ``pslverr``), so the library has no bus of its own. Every entry returns 0 or a negative error code, and every wait is bounded by ``poll_limit``, a count of STATUS reads.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Entry
     - Function
   * - obeliq_divide_word(divide, word)
     - rounds N + α to 2^-16 and gives the DIVIDE word; a value outside 12 to 20, or not a number, gives the invalid-divide error
   * - obeliq_power_up(bus, divide, polls)
     - checks N + α before any access, checks ID, writes DIVIDE, clears and enables the interrupts, sets ``CTRL.EN`` and waits for lock at N
   * - obeliq_wait_lock(bus, polls)
     - waits for LOCK; fail or NO_BAND gives the no-band error, a lost reference its own error, and off returns at once
   * - obeliq_band_search(bus, polls)
     - writes ``CTRL.RECAL`` with EN kept, then waits for lock
   * - obeliq_set_divide(bus, divide, polls)
     - divide change to N + α: a value outside 12 to 20 is refused before any access, a write refused by the logic is reported busy (or as a bus error in locked, fail or off), and a lock is awaited at the new N
   * - obeliq_read_divide(bus, divide)
     - DIVIDE as N + α
   * - obeliq_set_dtc_period(bus, G)
     - writes DTC_PERIOD; a value outside 1024 to 3024 is refused before any access, and a refused write is reported as for a divide
   * - obeliq_read_dtc_period(bus, G)
     - DTC_PERIOD
   * - obeliq_recover_reference(bus, polls)
     - waits for ``REF_LOST`` to clear, clears its interrupt and waits for lock
   * - obeliq_read_status(bus, status)
     - decodes STATUS into a struct, the pump scale included
   * - obeliq_error_text(code)
     - a short text for each code

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - success
   * - -1
     - a null bus, callback or pointer
   * - -2
     - bus error (``pslverr`` that is neither busy nor a lost reference)
   * - -3
     - ID does not read 0x0B311C02
   * - -4
     - N + α is outside 12 to 20
   * - -5
     - write refused because the sequencer is busy
   * - -6
     - poll limit reached
   * - -7
     - no band (fail state or NO_BAND)
   * - -8
     - reference lost
   * - -9
     - the sequencer is off
   * - -10
     - G is outside 1024 to 3024

The divide is passed as a double. STATUS holds N without α, so the wait for lock after a divide change compares N alone.

Verification
------------

``make logic`` runs the self-checking testbench and the reset test and prints ``failures`` and ``reset_unknowns``. The testbench (``benches/logic/``) runs the RTL in Icarus through cocotb, closed once a reference cycle around ``model/chip.py`` with the typical corner's block figures (``tests/cases/logic_tt.json``), and drives the bus from the bring-up library through ctypes. Its monitors fail a case on a counter reset shorter than 5 divided-clock periods of the slowest band, on a lock flag raised while the true phase error exceeds 20 ps, on ``boost_en`` high outside acquire, and on an unknown output. The runner splits the cases over three simulators, run side by side, or fewer with ``OBELIQ_LOGIC_SIMULATORS`` set to 1 or 2. The bound on the time to fail is drawn from the parameters of ``rtl/obeliq_ctrl.sv`` by ``benches/logic/sequence.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - cold_start
     - lock at each N from off through the bring-up library, with one kick before the lock flag
   * - relock
     - 16 to 20, 20 to 16, 12 to 20 and 20 to 12 from lock points 80 mV either side of vmid, with the target half a band step from vmid
   * - relock_predicted
     - 12 to 20 and 20 to 12 on the typical table: preset, acquire, settle and locked in that order, preset and ``rstn`` released on one edge, ``pull`` and ``preset`` high and ``boost_en`` low for the hold after the release (its length worked out from the pump's flags by the rule above), then ``boost_en`` high to the hand-off, no kick, hand-off no earlier than four windows after the release and with C1 within 6 MHz
   * - relock_phases
     - at tt and ss, with the band of each divide scaled after calibration so that its prediction leaves the ring 12 or 50 MHz above or below N·f_ref: 40 relocks in a row alternating 16 to 20 and 20 to 16, the counter's first lag spread over ±0.4 ns and the ring's phase spread over the cycle; the checks of relock_predicted at every relock, and every relock within 1000 ns
   * - prediction_outside
     - a band at N = 20 whose level lies 0.2 V above vmid, past the top code: no prediction, search (where a write is refused), lock
   * - band_sweep
     - band tables scaled from 0.70 to 1.30 in 0.5% steps at every N
   * - supply_step
     - every band 22 to 41% faster while locked: loss of lock, relock, then a divide change
   * - supply_step_at_relock
     - the same step at the start of a divide change's preset: the count misses and the search locks
   * - divider_limit
     - a divider that drops alternate edges above the first band past 5 GHz
   * - no_band, dead_gm
     - fail with the no-band flag within the bound, never a lock flag
   * - cold_start_short_kick
     - cold start at N = 12 on the model bench's figures of the crossing ss_passives_low (``tests/cases/logic_ss_passives_low.json``), whose first kick lands inside the window: a repeated kick, settle entered once, lock
   * - dead_gm_weak_kick
     - the dead_gm_exact case inside the window at N = 12 and 20 with the pump at 0.3 of its typical current, so that one kick does not leave the window: fail within the bound, never a lock flag
   * - dead_gm_exact
     - a dead gm at N = 12, 16 and 20 with the ring placed exactly on frequency at every hand-off, no leakage, and its phase inside or outside the window: fail within the bound, never a lock flag
   * - reference_loss
     - the reference lost for 2 µs
   * - jitter_lock
     - 100 µs locked with 4 ps rms at the sampling instant
   * - exact_handoff
     - an exactly locked FLL hands off within four windows
   * - divide_during_acquire, apb_*
     - refused accesses leave every register as it was; the refused divides are N of 0, 10, 11, 21, 22, 24 and 31 and the words of 11.99, 20.01, 20 + 2^-16 and 11 + 1 - 2^-16, in off and in locked
   * - fraction_sequence
     - 12 + 2^-16 (G 3024), 16 + 2^-8 (G 2100), 19 + 1/3 rounded (G 1024), 13.5 (G 2100) and 20 - 2^-16 (G 2100), each written through the library and run without the model (the ring clock still, so the sequencer ends in fail): ``d``, ``modulus`` and ``blank`` of every start of the path against ``model.fraction`` bit for bit, 2^17 cycles of the last, the moduli of its first 2^16 cycles summing to ⌈2^15·(N + α)⌉ (exactly 2^15·(N + α) for an even α), of all 2^17 cycles to exactly 2^16·(N + α), codes within 0 to ⌈K⌉ + 2 and half the cycles blanked
   * - odd_divide
     - N = 13, 15, 17 and 19 with α = 0: the code fixed at 1, ``modulus`` and ``blank`` alternating from the first step, against ``model.fraction``
   * - refused_fraction_writes
     - 11.99 and 20.01 refused by the library before any access and by the logic on the bus, and DTC_PERIOD of 1023 and 3025 likewise, each leaving the register as it was
   * - blanked_flags
     - 16 + 2^-8 without the model, with an up flag, a down flag or both in every blanked comparison: each flag on ``up_seen`` or ``down_seen`` three cycles after its blank, no pulse counted, steady, quiet and the last polarity unchanged by those flags, and steady held at 31 through a blanked run
   * - unblanked_flags
     - flags in the last and the first comparison of every blanked and unblanked run at 16 + 2^-8, and an up flag in every blanked and a down flag in every unblanked comparison at 13: every unblanked flag counted in its own cycle, whether it follows a blanked comparison or precedes one, no blanked flag counted, and the counts of every cycle as the rule gives them
   * - fraction_searched_band
     - cold start without a poll at 15 + 2^-8 on the typical table (band 2, stored for 14, nearest 16), at 14.875 with every band 5% slower (band 3, stored for 16, nearest 14), at 14.875 with every band 25% slower (band 5, stored for none, so the nearest, 14) and at 17 with bands 3 and 4 slowed to 0.88 and 0.934 (band 4, stored for 16 and 18, a tie, so 18): the searched and stored bands as given, ``model.chip.code_divide`` giving that even divide, whose codes differ from the other candidate's, and ``g`` and ``ps`` in acquire and settle equal to its gain code and doubled pump code
   * - fraction_divide_change
     - lock at 16, a change to 16.25 and back through the library: the path at 16.25 against ``model.fraction`` at each of its starts, g of 16 and ps twice its current in acquire and settle, and at 16 again lock, the code at 1, the modulus bit and the blank low and the table's pump code, and the search at 16.25 exactly as long as ``model.chip.search_cycles`` gives it. ``model/chip.py`` runs here at an integer divide, so 16.25 ends in fail

At commit f5a51de the runner of ``make logic`` (``python3 benches/logic/runner.py logic`` with ``OBELIQ_LOGIC_SIMULATORS=2``) gave ``failures = 0``, ``reset_unknowns = 0`` and ``listed_misses = 0`` over 74 cases, ``benches/svmodel.py`` gave ``svmodel_misses = 0`` and ``benches/logic/synth.py`` 12111 cells, against 11811 at f88491d before the codes followed the searched band, 11752 at dc59434 before the flag masking and 8830 at 886b5d0 before the fractional path. The fraction_sequence cases gave codes of 0 to 254 at 12 + 2^-16 with G = 3024, 0 to 133 at 16 + 2^-8, 0 to 55 at 19 + 1/3 with G = 1024, 0 to 80 at 13.5 and 0 to 107 at 20 - 2^-16, each with half its cycles blanked. Cold start and relock at a divide other than an even integer, closed around the model, are not run by this bench.

The relocks from spread start phases gave these times from the DIVIDE write to a true error under 10 ps, over 40 relocks each, with no kick at a divide change:

.. list-table::
   :header-rows: 1

   * - Figures
     - Prediction error
     - Relock
     - C1 at hand-off, worst
   * - tt
     - +12 / -12 MHz
     - 404 to 696 / 424 to 628 ns
     - 0.52 / 0.69 MHz
   * - tt
     - +50 / -50 MHz
     - 468 to 736 / 480 to 704 ns
     - 0.51 / 0.67 MHz
   * - ss
     - +12 / -12 MHz
     - 524 to 872 / 428 to 876 ns
     - 0.86 / 0.85 MHz
   * - ss
     - +50 / -50 MHz
     - 592 to 916 / 564 to 880 ns
     - 0.85 / 0.84 MHz

The cold-start predictions of the corner runs leave the ring 2.1 to 7.8 MHz off at ss and 4.1 to 42.7 MHz off at tt (at the level of the predicted code on each divide's band), because half a level step is 9 to 21 MHz of ring frequency at ss and 26 to 46 MHz at tt. The ±12 MHz runs therefore cover the prediction at ss, and the ±50 MHz runs cover it at tt.

The preset and its count take 44 cycles (176 ns) of each relock, and the corner runs reach acquire 204 ns after the write. The rest is the FLL's acquisition and the sampling loop's pull-in. A prediction off by Δf leaves the divided edge drifting through the acquire zone (0.41 ns wide at ss, about 40 cycles at 12 MHz) before the pump fires, and the pump and boost then bring C1 to the ring's frequency with R1·C1/(1 + b), 144 ns at ss. The hand-off at the first quiet cycle leaves C1 within 0.9 MHz, and the sampling loop then takes 40 to 165 ns, the longest when the hand-off leaves the phase near the unstable zero crossing (``doc/failures.rst``).

``tests/test_fraction.py`` checks ``model.fraction`` against the ceilings of k(N + α) and k(N + α)/2 in exact fractions, known short sequences (16.5 with G = 2112, where K is 128, and 13), the mean modulus, the code range at both ends of G, the sum of the codes against the ideal delays (within one step, which a wrong sign of the error feedback breaks) and bad inputs. ``tests/test_fraction_rtl.py`` runs ``rtl/obeliq_fraction.sv`` alone in Icarus against it for 20000 cycles at seven divides, and a write of G in mid-run, after which the modulus and the blank go on unchanged and the codes follow the new K from one step 20 to 26 cycles after the write.

``tests/test_logic_coders.py`` runs the level and pump coders in Icarus against ``model.gain`` on counts placed exactly on each half code and on random counts. The model bench runs the same logic around each corner's own figures for the relock and cold start rows, and prints each divide's pump and level codes. Each relock (16 to 20 and 20 to 16) is run from its own cold start at first lags of 0.1, 0.3, 0.5 and 0.7 ns, while the cold starts keep the figures' own lag (0.3 ns in ``tests/cases``). ``relock_ns`` is the worst of the eight, each is printed as ``relock_16_20_lag100_ns`` and so on, and for the slowest lag of each direction (``relock_16_20_lag_ps``) the time from the divide write to each step is printed (``relock_16_20_preset_ns`` and so on, the run's length where a step was not reached). The model bench at tt and ss at af84d8f gave:

.. list-table::
   :header-rows: 1

   * - Figures
     - 16 to 20, lag 0.1 / 0.3 / 0.5 / 0.7 ns
     - 20 to 16, lag 0.1 / 0.3 / 0.5 / 0.7 ns
   * - tt
     - 572 / 568 / 572 / 576 ns
     - 604 / 612 / 492 / 628 ns
   * - ss
     - 480 / 568 / 576 / 596 ns
     - 652 / 592 / 568 / 564 ns

A dead gm is caught by the gm check, which the ``dead_gm_exact`` cases test with the ring left exactly on frequency, no leakage and the hand-off phase at 0.8 of the window's edge on the late side (inside) or 1.5 times it on the early side (outside).
