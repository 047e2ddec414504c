Crossings of the operating range
================================

The sign-off corners pair slow transistors with a hot die and high resistance, and fast transistors with a cold die and low resistance. The crossings run each block's shortest bench where the supply, the temperature and the passive spread meet the other way round. They sit outside sign-off and CI, and no limit of ``signoff/obeliq.limits.toml`` is changed by them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - rfactor
     - cfactor
   * - ss_cold_low_vdd
     - ss
     - -40 °C
     - 0.665 V
     - 1.2
     - 1.2
   * - ff_hot_low_vdd
     - ff
     - 125 °C
     - 0.665 V
     - 0.8
     - 0.8
   * - ss_passives_low
     - ss
     - 125 °C
     - 0.665 V
     - 0.8
     - 0.8
   * - ff_passives_high
     - ff
     - -40 °C
     - 0.735 V
     - 1.2
     - 1.2

Running
-------

``make crossings`` runs ``benches/crossings.py build/crossings``, which sets ``OBELIQ_CORNER``, ``OBELIQ_TEMP``, ``OBELIQ_VDD``, ``OBELIQ_RFACTOR`` and ``OBELIQ_CFACTOR`` for each crossing and runs every bench in its own folder ``build/crossings/<crossing>/<bench>``. The table is printed and written to ``build/crossings/results.txt`` after every bench, so a stopped run keeps what it measured. ``JOBS`` (default 1) sets how many benches run at once, each with one ngspice. ``--bench`` and ``--crossing`` (each repeatable) limit a run to some benches and crossings, for example to rerun one bench at one crossing into a folder of its own.

A bench that exits with an error, runs past its time-out (3600 s), prints a figure that cannot be read or leaves a figure out is a failure, as is a bench that is not in the tree. A figure with a limit is marked pass or fail. A figure without one is marked measured.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run as
     - Figures and limits
   * - osc
     - ``benches/osc.py``
     - fmin_ghz, fmax_ghz and overlap_pct against the rows range_low, range_high and band_overlap
   * - ring_start
     - ``benches/ring_start.py``
     - started_band0 and started_band15 must be 1, with the start times
   * - model
     - ``benches/model_bench.py``, at the two passive crossings only
     - bandwidth_mhz and peaking_db at each N, relock_ns and cold_start_ns against their rows
   * - ring_op
     - ``benches/crossings.py ring-op``, the operating points of ``benches/ring_op.py`` at the crossing
     - vds less vdsat of the pair (smaller device) must be positive in bands 0 and 15 at vctrl 0.2 and 0.55 V, with the tail voltage
   * - lpf_preset
     - ``benches/lpf_preset.py``
     - vmid, preset settling from 0 and 0.55 V, leakage at 0.55 V
   * - fll
     - ``benches/fll.py``
     - pump currents, dead zones, PFD reset overlap, reference buffer delay, and no qualified pulse at zero error
   * - fll_deadzone
     - ``benches/crossings.py deadzone``, the runs of ``benches/fll_deadzone.py`` at the crossing
     - firing edges of each zone on a grid from 20 ps below to 30 ps above the zone, and no qualified pulse at zero error
   * - sspd
     - ``benches/sspd.py``
     - sampler window, offset and droop, pulse width Tp, pulse start after the window's close (must be positive), gm and its compression
   * - divider
     - ``benches/divider.py``
     - correct division at 4 GHz with M = 7, no failure at 6.5 GHz with M = 6 to 10, highest passing frequency and delay

``benches/ring_op.py`` and ``benches/fll_deadzone.py`` set their own corner, so the crossings script calls their functions under the crossing's settings instead of running them whole. Both runs of the dead-zone bench start with the seven cycles that the fll bench runs ahead of its zones (zero error, then 1.5 ns pulses each way at the three output levels), because the pump's bias mirrors start from an initial condition and the zones come out wider over the first cycles. The operating point of the ring needs a DC path to the sampler's hold nodes, which the ring bench adds as 1 GΩ across each sampler switch. The product's sampler holds only its transistors and hold capacitors.

Results
-------

The figures below come from one run of ``make crossings JOBS=2`` (``benches/crossings.py build/crossings --jobs 2``) at commit 3ccd197, on the rescaled ring, with two ngspice at a time. It took 79 minutes. At a crossing the osc, ring start, fll and dead-zone benches took 2 to 6 minutes (the fll bench 12 minutes at ff_passives_high), sspd 7 minutes where it finished, the model bench 5 to 10 minutes up to its failure and the divider 29 minutes. The divider at the two passive crossings was stopped as it started, to free the two slots for the reruns below, so it has no figure there. Every figure is from transistors. A value without a mark meets its limit or has none, "fail" marks a figure outside its limit, and "failure" a bench that stopped or a figure that it did not print. No measured figure with a limit failed it.

.. rubric:: osc

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - fmin_ghz
     - <= 3
     - 0.8023
     - 2.35
     - 1.836
     - 1.079
   * - fmax_ghz
     - >= 5
     - 5.619
     - 10.09
     - 7.647
     - 8.111
   * - overlap_pct
     - >= 30
     - 87.32
     - 57.09
     - 38.1
     - 93.08

.. rubric:: ring_start

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - started_band0
     - = 1
     - 1
     - 1
     - 1
     - 1
   * - start_ns_band0
     - 
     - 0.9363
     - 0.6311
     - 0.7237
     - 0.5585
   * - started_band15
     - = 1
     - 1
     - 1
     - 1
     - 1
   * - start_ns_band15
     - 
     - 0.3388
     - 0.2333
     - 0.2531
     - 0.1841

.. rubric:: ring_op

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - failure, see below
     - finished
     - finished
     - failure, see below
   * - pair_margin_band0_low_mv
     - >= 0
     - failure
     - 21.5
     - 40.2
     - failure
   * - pair_margin_band0_high_mv
     - >= 0
     - failure
     - 49
     - 64.4
     - failure
   * - pair_margin_band15_low_mv
     - >= 0
     - failure
     - 94
     - 108.1
     - failure
   * - pair_margin_band15_high_mv
     - >= 0
     - failure
     - 96.8
     - 110.4
     - failure
   * - tail_band0_low_v
     - 
     - failure
     - 0.4628
     - 0.4336
     - failure
   * - tail_band0_high_v
     - 
     - failure
     - 0.3952
     - 0.3693
     - failure
   * - tail_band15_low_v
     - 
     - failure
     - 0.2552
     - 0.2197
     - failure
   * - tail_band15_high_v
     - 
     - failure
     - 0.2447
     - 0.2103
     - failure

.. rubric:: lpf_preset

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - failure, see below
     - finished
     - finished
     - failure, see below
   * - lpf.vmid_mv
     - 
     - failure
     - 355.5
     - 338.6
     - failure
   * - lpf.settle_0mv_ns
     - 
     - failure
     - 121.7
     - 166.8
     - failure
   * - lpf.settle_550mv_ns
     - 
     - failure
     - 111.5
     - 162.4
     - failure
   * - lpf.leak_550mv_pa
     - 
     - failure
     - -7743
     - -4779
     - failure

.. rubric:: fll

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - icp_up_ua_375
     - 
     - 37.53
     - 51.56
     - 45.93
     - 44.56
   * - icp_dn_ua_375
     - 
     - 38.07
     - 53.28
     - 45.83
     - 45.81
   * - zone_acquire_up_ps
     - 
     - 183.6
     - 97.09
     - 113.1
     - 161.8
   * - zone_acquire_dn_ps
     - 
     - 187.5
     - 100.2
     - 115.6
     - 168
   * - zone_locked_up_ps
     - 
     - 1035
     - 561.7
     - 625.1
     - 976
   * - zone_locked_dn_ps
     - 
     - 1025
     - 561.4
     - 621.6
     - 973.1
   * - overlap_ps
     - 
     - 135.5
     - 101.5
     - 151.6
     - 76.35
   * - quiet_pulses
     - <= 0
     - 0
     - 0
     - 0
     - 0
   * - refbuf_delay_rise_ps
     - 
     - 20.31
     - 17.19
     - 22.29
     - 14.14

.. rubric:: fll_deadzone

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - firing_acquire_up_ps
     - 
     - 274.8
     - 100.7
     - 121.3
     - 190.2
   * - firing_acquire_dn_ps
     - 
     - nan, failure
     - 101.5
     - 127.7
     - 182.5
   * - firing_locked_up_ps
     - 
     - nan, failure
     - 563
     - 625.4
     - nan, failure
   * - firing_locked_dn_ps
     - 
     - nan, failure
     - 565.1
     - 624.4
     - 982.6
   * - acquire_zero_upq
     - <= 0
     - 0
     - 0
     - 0
     - 0
   * - acquire_zero_dnq
     - <= 0
     - 0
     - 0
     - 0
     - 0
   * - locked_zero_upq
     - <= 0
     - 0
     - 0
     - 0
     - 0
   * - locked_zero_dnq
     - <= 0
     - 0
     - 0
     - 0
     - 0

.. rubric:: sspd

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - failure, see below
     - finished
     - finished
     - failure, see below
   * - sampler.window_ps
     - 
     - failure
     - 33.72
     - 48.46
     - failure
   * - sampler.offset_ps
     - 
     - failure
     - -8.267
     - -12.42
     - failure
   * - sampler.droop_mv
     - 
     - failure
     - -0.6037
     - -4.398
     - failure
   * - pulser.tp_ns
     - 
     - failure
     - 0.2453
     - 0.2564
     - failure
   * - pulser.margin_ps
     - >= 0
     - failure
     - 37.7
     - 59.75
     - failure
   * - gm.gm_us
     - 
     - failure
     - 15.69
     - 14.83
     - failure
   * - gm.compression_mid_pct
     - 
     - failure
     - 8.558
     - 7.11
     - failure

.. rubric:: divider

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - finished
     - finished
     - stopped, see below
     - stopped, see below
   * - divides_at_4p0ghz
     - = 1
     - 1
     - 1
     - not run
     - not run
   * - top_failures
     - <= 0
     - 0
     - 0
     - not run
     - not run
   * - fmax_ok_ghz
     - 
     - 10
     - 10
     - not run
     - not run
   * - delay_ps
     - 
     - 116.7
     - 92.9
     - not run
     - not run

.. rubric:: model

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - not run
     - not run
     - failure, see below
     - failure, see below
   * - bandwidth_mhz N=12
     - 5 to 15
     - not run
     - not run
     - failure
     - failure
   * - bandwidth_mhz N=14
     - 5 to 15
     - not run
     - not run
     - failure
     - failure
   * - bandwidth_mhz N=16
     - 5 to 15
     - not run
     - not run
     - failure
     - failure
   * - bandwidth_mhz N=18
     - 5 to 15
     - not run
     - not run
     - failure
     - failure
   * - bandwidth_mhz N=20
     - 5 to 15
     - not run
     - not run
     - failure
     - failure
   * - peaking_db N=12
     - <= 1.5
     - not run
     - not run
     - failure
     - failure
   * - peaking_db N=14
     - <= 1.5
     - not run
     - not run
     - failure
     - failure
   * - peaking_db N=16
     - <= 1.5
     - not run
     - not run
     - failure
     - failure
   * - peaking_db N=18
     - <= 1.5
     - not run
     - not run
     - failure
     - failure
   * - peaking_db N=20
     - <= 1.5
     - not run
     - not run
     - failure
     - failure
   * - relock_ns
     - <= 1000
     - not run
     - not run
     - failure
     - failure
   * - cold_start_ns
     - <= 5000
     - not run
     - not run
     - failure
     - failure

Reruns after the bench mends
----------------------------

The failing sspd, dead-zone and model benches were rerun at commit 160a94b, which holds the mends below, with ``benches/crossings.py build/crossings_mended --jobs 2 --bench model --bench fll_deadzone --bench sspd --crossing ss_cold_low_vdd --crossing ff_passives_high`` (23 minutes). The dead-zone figures at ss_cold_low_vdd and ff_passives_high and the sspd figures at both crossings are now complete. The model bench at ff_passives_high passes the pulser and stops at a later run.

.. rubric:: fll_deadzone

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - firing_acquire_up_ps
     - 
     - 188.6
     - not run
     - not run
     - 166.8
   * - firing_acquire_dn_ps
     - 
     - 192.5
     - not run
     - not run
     - 173
   * - firing_locked_up_ps
     - 
     - 1020
     - not run
     - not run
     - 961
   * - firing_locked_dn_ps
     - 
     - 1020
     - not run
     - not run
     - 968.2
   * - acquire_zero_upq
     - <= 0
     - 0
     - not run
     - not run
     - 0
   * - acquire_zero_dnq
     - <= 0
     - 0
     - not run
     - not run
     - 0
   * - locked_zero_upq
     - <= 0
     - 0
     - not run
     - not run
     - 0
   * - locked_zero_dnq
     - <= 0
     - 0
     - not run
     - not run
     - 0

.. rubric:: sspd

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - sampler.window_ps
     - 
     - 50.89
     - not run
     - not run
     - 32.84
   * - sampler.offset_ps
     - 
     - -13.51
     - not run
     - not run
     - -7.832
   * - sampler.droop_mv
     - 
     - -0.003352
     - not run
     - not run
     - 0.0001833
   * - pulser.tp_ns
     - 
     - 0.8721
     - not run
     - not run
     - 1.008
   * - pulser.margin_ps
     - >= 0
     - 70.11
     - not run
     - not run
     - 40.17
   * - gm.gm_us
     - 
     - 11.31
     - not run
     - not run
     - 12.63
   * - gm.compression_mid_pct
     - 
     - 15
     - not run
     - not run
     - 5.426

.. rubric:: model

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - (run)
     - 
     - not run
     - not run
     - not run
     - failure, see below
   * - bandwidth_mhz N=12
     - 5 to 15
     - not run
     - not run
     - not run
     - failure
   * - bandwidth_mhz N=14
     - 5 to 15
     - not run
     - not run
     - not run
     - failure
   * - bandwidth_mhz N=16
     - 5 to 15
     - not run
     - not run
     - not run
     - failure
   * - bandwidth_mhz N=18
     - 5 to 15
     - not run
     - not run
     - not run
     - failure
   * - bandwidth_mhz N=20
     - 5 to 15
     - not run
     - not run
     - not run
     - failure
   * - peaking_db N=12
     - <= 1.5
     - not run
     - not run
     - not run
     - failure
   * - peaking_db N=14
     - <= 1.5
     - not run
     - not run
     - not run
     - failure
   * - peaking_db N=16
     - <= 1.5
     - not run
     - not run
     - not run
     - failure
   * - peaking_db N=18
     - <= 1.5
     - not run
     - not run
     - not run
     - failure
   * - peaking_db N=20
     - <= 1.5
     - not run
     - not run
     - not run
     - failure
   * - relock_ns
     - <= 1000
     - not run
     - not run
     - not run
     - failure
   * - cold_start_ns
     - <= 5000
     - not run
     - not run
     - not run
     - failure

Failures
--------

The failures of the run at 3ccd197 with their causes. No circuit was changed for them.

sspd at ss_cold_low_vdd and ff_passives_high, model at ff_passives_high (mended)
    The pulse width Tp grows with rfactor and cfactor, because the pulser's ramp capacitor scales with cfactor and its bias current falls as the bias resistor grows. Tp is 0.87 ns at ss_cold_low_vdd and 1.01 ns at ff_passives_high, against 0.25 ns at the other crossings. The pulser run ended 1.0 ns after the second clock edge, so the pulse had no falling edge inside it. The run now holds the whole second reference cycle, and a pulse that outlasts the cycle is refused. The doubled Tp also doubles gm·Tp (19.5 fC/V at ff_passives_high against 5.9 fC/V at ss_passives_low), which the gain trim must take up through the pulse-width timer.

fll_deadzone at ss_cold_low_vdd and ff_passives_high (mended)
    The probe measured the zones in the first cycles after the supply ramp, where the pump's bias mirrors are still settling from their initial condition and the zones are wider (270 and 228 ps at ss_cold_low_vdd, against 184 and 188 ps from the fll bench). The grid started at that zone and fired at its first step, so the edge was not bracketed (nan). Both runs now start with the fll bench's seven warm-up cycles, and the grid reaches 20 ps below the zone. No qualified pulse fired at zero error in either run.

model at ss_passives_low (circuit limit)
    The model refuses the corner because the FLL's acquire zone (113 and 116 ps) is shorter than the PFD's reset overlap (152 ps). The zone comes from a ramp capacitor that scales with cfactor, while the overlap comes from the kit flip-flops and does not. At ff_hot_low_vdd the zone (97 and 100 ps) also sits at the overlap (102 ps). The proposed fix is an acquire zone that follows the PFD's own reset delay, for example a ramp started by a copy of the reset path, or a ramp capacitor that leaves 1.3 times the overlap at cfactor 0.8, with a matching locked zone.

model at ff_passives_high after the pulser mend (bench convergence)
    The preset-levels run of the model bench stops with a time step too small at node ``xlevels_up.xdown.n_m2_g`` after 15 ps, at ff -40 °C. Bandwidth, peaking, relock and cold start were not reached. The levels run belongs to ``benches/loop.py``, which was not changed here.

ring_op and lpf_preset at ss_cold_low_vdd and ff_passives_high (bench convergence)
    Both crossings are at -40 °C. The ring's operating point finds a singular matrix at internal nodes of the sampler's dummy devices, and the filter's leakage run (``leak_200mv``), which now holds the preset-levels block, fails its operating point through gmin and source stepping. Both passed on the ring before its rescale. The proposed fix is a transient from rest in place of the operating point, as ``benches/lpf_preset.py`` already does for its level runs, in ``benches/ring_op.py`` and in the leakage run.

divider at ss_passives_low and ff_passives_high
    Stopped at its start to free the slots for the reruns, so it was not run there. It divided correctly at the other two crossings up to 10 GHz.

Partial run at cd4d595
----------------------

``benches/crossings.py <folder> --jobs 4`` ran at commit cd4d595 (the rebuilt pump with its kick input, the levels decoder of the project's own devices, the filter's C1 hold and the pump bench's shunted static runs). It was stopped after 37 minutes, while the sign-off run of ``.ci/run`` needed the cores, so the divider did not run at any crossing, and sspd and fll_deadzone did not finish at ss_passives_low and ff_passives_high. Every figure is from transistors, except the model bench's, which are the model with the logic.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - osc: fmin, fmax, overlap
     - 0.80, 5.62 GHz, 87.3%
     - 2.35, 10.09 GHz, 57.1%
     - 1.84, 7.65 GHz, 38.1%
     - 1.08, 8.11 GHz, 93.1%
   * - ring_start, bands 0 and 15
     - start
     - start
     - start
     - start
   * - ring_op
     - pair in saturation
     - failure (bench)
     - failure (bench)
     - pair in saturation
   * - lpf_preset
     - ran
     - ran
     - ran
     - ran
   * - fll: acquire zones, overlap, margin
     - failure (static runs)
     - 141 and 138 ps, 101.5 ps, 1.36
     - 209 and 206 ps, 151.6 ps, 1.36
     - failure (bench)
   * - fll: cp_leakage, kick ratio
     - failure (static runs)
     - 7.79 nA, 0.90
     - 4.95 nA, 0.92
     - failure (bench)
   * - fll_deadzone, no pulse at zero error
     - pass
     - pass
     - stopped
     - stopped
   * - sspd, pulse after the window
     - 70.1 ps
     - 37.7 ps
     - stopped
     - stopped
   * - model: bandwidth, peaking
     - not run at this crossing
     - not run at this crossing
     - 5.98 to 8.29 MHz, at most 0.53 dB
     - failure (bench)
   * - model: relock, cold start
     - not run at this crossing
     - not run at this crossing
     - 612 ns, 6932 ns (fail, limit 5000)
     - failure (bench)
   * - divider
     - stopped
     - stopped
     - stopped
     - stopped

The acquire zone at ss_passives_low now follows the PFD's reset overlap (margin 1.36), so the model bench runs there, and its bandwidth, peaking and relock meet their rows.

Failures of the run at cd4d595
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cold start at ss_passives_low (circuit and logic)
    At N = 12 the gm check failed twice in settle (settle entered at 2920 and 3696 ns, a search between), and only the recalibration locked, at 6932 ns. The other divides locked at 3056 to 3152 ns. The kick's phase step falls with R1, so with R and C at -20% and the low pump code of N = 12 (code 2) it seems too small to leave the near window; this is not yet traced.

fll at ss_cold_low_vdd (bench convergence)
    The static runs' operating point converged at code 0 and failed from code 1 on at ss -40 °C 0.665 V with the 10 GΩ shunt. A copy of the deck with a 1 GΩ shunt converged at every code, with code 0 within 0.02% of the 10 GΩ figure; that change is not made yet.

fll and model at ff_passives_high (bench, mended after the run)
    The kick's ratio took its current from the locked zone's long up pulse, which at cfactor 1.2 is too short for a steady current, so the bench stopped. The ratio now takes the static up current at full scale.

ring_op at ff_hot_low_vdd and ss_passives_low (bench, mended after the run)
    At 125 °C the ring's operating point leaves scalars, which the probes indexed as the temperature sweep's vectors. The probes now read the operating point's scalars at the hot die; the four points of ss_passives_low then give pair margins of 40 to 110 mV.
