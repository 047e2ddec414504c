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

``benches/ring_op.py`` and ``benches/fll_deadzone.py`` set their own corner, so the crossings script calls their functions under the crossing's settings instead of running them whole. Both runs of the dead-zone bench start with nineteen cycles: the fll bench's twelve quiet cycles, in which the pump's mirror references settle on the bias block's bn, one more at zero error, then 1.5 ns pulses each way at the three output levels, because the pump's bias mirrors start from an initial condition and the zones come out wider over the first cycles. The operating point of the ring needs a DC path to the sampler's hold nodes, which the ring bench adds as 1 GΩ across each sampler switch. The product's sampler holds only its transistors and hold capacitors.

Whole run at 50fb4bc
--------------------

``make crossings JOBS=4`` (``benches/crossings.py build/crossings --jobs 4 --run "make crossings"``) ran whole at commit 50fb4bc, with four benches at a time, and took 86 minutes (5150 s, from 14:29 UTC) on a machine that other runs also loaded. It holds the div2 loads of 3.5 kΩ, the pump bench's static runs that take the first of their shunt pairs to converge, the window bench's gear rerun and the timer run past the logic's time-out. At a crossing the osc, ring start and lpf_preset benches took 2 to 4 minutes, ring_op a few seconds, fll 6 to 27 minutes, fll_deadzone 18 to 23, sspd 8 or 9, the model bench 6 (stopped) and 11 minutes, and the divider 26 to 28. Every figure is from transistors, except the model bench's, which are the model with the logic. A value without a mark meets its limit or has none, and "failure" marks a bench that stopped. The run's whole table is ``build/crossings/results.txt``, with 17 failed rows, every one from the two benches that stopped at ff_passives_high.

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
     - failure in the whole run; rerun at 9c7d51c: 1.08, 8.11 GHz, 93.1%
   * - ring_start, bands 0 and 15
     - start in 0.98 and 0.32 ns
     - start in 0.71 and 0.23 ns
     - start in 0.72 and 0.25 ns
     - start in 0.59 and 0.19 ns
   * - ring_op: pair margin, least of four
     - 125.1 mV
     - 21.5 mV
     - 40.2 mV
     - 112.2 mV
   * - lpf_preset: vmid, settling from 0 and 0.55 V, leakage
     - 356.2 mV, 132 and 150 ns, -189 pA
     - 356.1 mV, 55 and 53 ns, -1507 pA
     - 355.5 mV, 74 and 74 ns, -928 pA
     - 394.0 mV, 93 and 80 ns, -370 pA
   * - fll: acquire zones, overlap, margin
     - 186 and 183 ps, 135.5 ps, 1.35
     - 141 and 138 ps, 101.5 ps, 1.36
     - 209 and 206 ps, 151.6 ps, 1.36
     - 106 and 104 ps, 76.4 ps, 1.36
   * - fll: cp_leakage, kick ratio
     - 0.606 nA, 0.89
     - 7.79 nA, 0.91
     - 4.95 nA, 0.90
     - 1.18 nA, 0.91
   * - fll: pulses at zero error
     - 0
     - 0
     - 0
     - 0
   * - fll_deadzone: firing edges, acquire and locked
     - 201 and 198 ps, 908 and 905 ps
     - 156 and 153 ps, 624 and 611 ps
     - 224 and 221 ps, 610 and 606 ps
     - 111 and 109 ps, 990 and 996 ps
   * - fll_deadzone: pulses at zero error
     - 0
     - 0
     - 0
     - 0
   * - sspd: Tp, pulse after the window
     - 0.872 ns, 70.1 ps
     - 0.245 ns, 37.7 ps
     - 0.256 ns, 59.8 ps
     - 1.008 ns, 40.2 ps
   * - sspd: window, gm
     - 50.9 ps, 11.3 µS
     - 33.7 ps, 15.7 µS
     - 48.5 ps, 14.8 µS
     - 32.8 ps, 12.6 µS
   * - divider: at 4 GHz, failures at 6.5 GHz (M = 6 to 10), fmax, delay
     - divides, 0, 10 GHz, 116.5 ps
     - divides, 0, 10 GHz, 89.8 ps
     - divides, 0, 10 GHz, 128.6 ps
     - divides, 0, 10 GHz, 76.4 ps
   * - model: bandwidth, peaking
     - not run at this crossing
     - not run at this crossing
     - 5.98 to 8.29 MHz, at most 0.53 dB
     - failure in the whole run; rerun at 9f5d024: 9.24 to 11.97 MHz, at most 0.21 dB
   * - model: relock, cold start
     - not run at this crossing
     - not run at this crossing
     - 612 ns, 3152 ns
     - failure in the whole run; rerun at 9f5d024: 948 ns, 3652 ns

The divider now divides at every crossing, from 2 to 10 GHz with M = 7 and at 6.5 GHz with every M from 6 to 10, where at 3abd478 it divided nothing at ss_passives_low (``doc/failures.rst``, divider at ss 125 °C with R and C at -20%). No qualified pulse fires at zero error in the fll and fll_deadzone runs, and every bench that ran met its limits at every crossing.

The new div2 loads left two stops at ff_passives_high. The osc bench stopped on its time step at the fastest vctrl point of band 4 (2.43 ns into the run, naming the ring's node in), and the model bench, whose band runs are the osc bench's, stopped at the same run. A band run that stops now runs again with gear (commit 9c7d51c, ``doc/failures.rst``). After the whole run both benches ran alone under the crossing's settings (``OBELIQ_CORNER=ff``, ``OBELIQ_RFACTOR=1.2`` and ``OBELIQ_CFACTOR=1.2``): the osc bench at 9c7d51c, where bands 4 and 6 took the gear rerun and gave the figures of the old loads, and the model bench at 9f5d024, whose benches match 9c7d51c's, where bands 4 and 6 and the window bench took gear. The model bench's relock is 948 ns, against 876 ns in its rerun at f7e2d0e, and its cold start 3652 ns against 3464 ns, both within their rows. Those two reruns are not part of the whole run, and no whole run has been made with the gear rerun in place.

The sections below record the earlier runs and the mends that they led to.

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
    The probe measured the zones in the first cycles after the supply ramp, where the pump's bias mirrors are still settling from their initial condition and the zones are wider (270 and 228 ps at ss_cold_low_vdd, against 184 and 188 ps from the fll bench). The grid started at that zone and fired at its first step, so the edge was not bracketed (nan). Both runs then started with the seven warm-up cycles that the fll bench ran ahead of its zones (nineteen cycles in the tree now), and the grid reaches 20 ps below the zone. No qualified pulse fired at zero error in either run.

model at ss_passives_low (circuit limit)
    The model refuses the corner because the FLL's acquire zone (113 and 116 ps) is shorter than the PFD's reset overlap (152 ps). The zone comes from a ramp capacitor that scales with cfactor, while the overlap comes from the kit flip-flops and does not. At ff_hot_low_vdd the zone (97 and 100 ps) also sits at the overlap (102 ps). The proposed fix is an acquire zone that follows the PFD's own reset delay, for example a ramp started by a copy of the reset path, or a ramp capacitor that leaves 1.3 times the overlap at cfactor 0.8, with a matching locked zone.

model at ff_passives_high after the pulser mend (bench convergence)
    The preset-levels run of the model bench stops with a time step too small at node ``xlevels_up.xdown.n_m2_g`` after 15 ps, at ff -40 °C. Bandwidth, peaking, relock and cold start were not reached. The levels run belongs to ``benches/loop.py``, which was not changed here.

ring_op and lpf_preset at ss_cold_low_vdd and ff_passives_high (bench convergence)
    Both crossings are at -40 °C. The ring's operating point finds a singular matrix at internal nodes of the sampler's dummy devices, and the filter's leakage run (``leak_200mv``), which now holds the preset-levels block, fails its operating point through gmin and source stepping. Both passed on the ring before its rescale. The proposed fix is a transient from rest in place of the operating point, as ``benches/lpf_preset.py`` already does for its level runs, in ``benches/ring_op.py`` and in the leakage run.

divider at ss_passives_low and ff_passives_high
    Stopped at its start to free the slots for the reruns, so it was not run there. It divided correctly at the other two crossings up to 10 GHz.

Whole run at 3abd478
--------------------

``make crossings JOBS=4`` (``benches/crossings.py build/crossings --jobs 4 --run "make crossings"``) ran whole at commit 3abd478, with four benches at a time, and took 67 minutes (4044 s, from 07:48 UTC). Against the partial run at cd4d595 it holds the gm check's repeated kick, the pump bench's static runs with shunts of 0.5 and 0.25 GΩ, the window bench's rerun with gear after a stopped run, and the bench mends made on main after that run (the kick ratio from the static up current and the ring's operating points at the hot die). At a crossing the osc, ring start and lpf_preset benches took 2 to 4 minutes, ring_op a few seconds, fll 5 to 12 minutes, fll_deadzone 14 to 17, sspd 7 to 8, the model bench 8 (stopped) and 13 minutes, and the divider 20 to 22. Every figure is from transistors, except the model bench's, which are the model with the logic. A value without a mark meets its limit or has none, "fail" marks a figure outside its limit, and "failure" a bench that stopped. The run's whole table is ``build/crossings/results.txt``, with 16 failed rows (13 from the stopped model bench, 3 from the divider).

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
     - start in 0.94 and 0.34 ns
     - start in 0.63 and 0.23 ns
     - start in 0.72 and 0.25 ns
     - start in 0.56 and 0.18 ns
   * - ring_op: pair margin, least of four
     - 125.1 mV
     - 21.5 mV
     - 40.2 mV
     - 112.2 mV
   * - lpf_preset: vmid, settling from 0 and 0.55 V, leakage
     - 356.2 mV, 132 and 150 ns, -189 pA
     - 356.1 mV, 55 and 53 ns, -1507 pA
     - 355.5 mV, 74 and 74 ns, -928 pA
     - 394.0 mV, 93 and 80 ns, -370 pA
   * - fll: acquire zones, overlap, margin
     - 186 and 183 ps, 135.5 ps, 1.35
     - 141 and 138 ps, 101.5 ps, 1.36
     - 209 and 206 ps, 151.6 ps, 1.36
     - 106 and 104 ps, 76.4 ps, 1.36
   * - fll: cp_leakage, kick ratio
     - 0.603 nA, 0.89
     - 7.78 nA, 0.91
     - 4.95 nA, 0.90
     - 1.18 nA, 0.91
   * - fll: no pulse at zero error
     - pass
     - pass
     - pass
     - pass
   * - fll_deadzone: firing edges, acquire and locked
     - 201 and 198 ps, 908 and 905 ps
     - 156 and 153 ps, 624 and 611 ps
     - 224 and 221 ps, 610 and 606 ps
     - 111 and 109 ps, 990 and 996 ps
   * - fll_deadzone: no pulse at zero error
     - pass
     - pass
     - pass
     - pass
   * - sspd: Tp, pulse after the window
     - 0.872 ns, 70.1 ps
     - 0.245 ns, 37.7 ps
     - 0.256 ns, 59.8 ps
     - 1.008 ns, 40.2 ps
   * - sspd: window, gm
     - 50.9 ps, 11.3 µS
     - 33.7 ps, 15.7 µS
     - 48.5 ps, 14.8 µS
     - 32.8 ps, 12.6 µS
   * - divider: at 4 GHz, failures at 6.5 GHz (M = 6 to 10), fmax, delay
     - divides, 0, 10 GHz, 116.7 ps
     - divides, 0, 10 GHz, 92.9 ps
     - no division at 4 GHz (fail), 5 failures at 6.5 GHz (fail), divides at 8 GHz only, no delay (failure), see below
     - divides, 0, 10 GHz, 74.3 ps
   * - model: bandwidth, peaking
     - not run at this crossing
     - not run at this crossing
     - 5.98 to 8.29 MHz, at most 0.53 dB
     - failure, see below
   * - model: relock, cold start
     - not run at this crossing
     - not run at this crossing
     - 612 ns, 3152 ns
     - failure, see below

At ss_passives_low the model bench's cold start is now 3152 ns at worst (3092 ns at N = 12, where the gm check kicks twice), against 6932 ns in the partial run, and relock is 612 ns. The pump bench runs at every crossing, and no qualified pulse fires at zero error in the fll and fll_deadzone runs. Every other bench met its limits at every crossing, apart from the two failures below.

Failures of the run at 3abd478
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

divider at ss_passives_low (circuit, not traced)
    The divider chain divided correctly only at 8 GHz of its sweep (2, 4, 6.5, 8 and 10 GHz with M = 7), and at 6.5 GHz it failed with every M from 6 to 10, so divides_at_4p0ghz is 0, top_failures 5 and fmax_ok_ghz 0 (no delay). In the last run (6.5 GHz, M = 10) the differential output of div2 stays between -38 and +4 mV over the whole run, so div2 does not toggle. div2 is a resistor-loaded latch pair whose loads and tails scale with rfactor and whose input coupling scales with cfactor, and the same chain divides up to 10 GHz at ss_cold_low_vdd, with R and C at +20%. The cause was not traced and no circuit was changed. The model bench at this crossing assumes a working divider, so its cold start and relock hold only once the divider is mended. The cause was the latches' loop gain, and the loads of 3.5 kΩ mend it (whole run at 50fb4bc above).

model at ff_passives_high (bench, mended after the run)
    The pump's static runs and the window comparator now run there, and the bench stopped at the pulse-width timer. Tp is 1.01 ns at this crossing, so the timer (1280 Tp) trips after about 1.3 µs, past the end of the timer run at 1 µs. The timer run now lasts past the logic's time-out of 1023 reference cycles (commit f7e2d0e, ``doc/failures.rst``). After the whole run the model bench ran alone at f7e2d0e under the crossing's settings (``benches/model_bench.py`` with ``OBELIQ_CORNER=ff``, ``OBELIQ_RFACTOR=1.2`` and ``OBELIQ_CFACTOR=1.2``, two ngspice at a time). The timer gave 1340 ns, and the bench gave bandwidths of 9.24 to 11.97 MHz, peaking of at most 0.21 dB, a relock of 876 ns and a cold start of 3464 ns, each within its row. That rerun is not part of the whole run, and no whole run has been made since the mend.

Mended since the partial run at cd4d595
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of these is described in ``doc/failures.rst``.

- The cold start at ss_passives_low took 6932 ns because the gm check's kick, whose step goes as Tp·R1, landed inside the near window again at N = 12. The check now kicks up to three times while ``near`` stays high.
- The pump bench's static runs at ss_cold_low_vdd failed from code 1 with the 10 GΩ shunt. The run above used 0.5 and 0.25 GΩ, since 1 GΩ left code 0 without an operating point at ff_passives_high. After it the static runs take the first of the pairs 10 and 5, 1 and 0.5, and 0.5 and 0.25 GΩ that converges, because 1 GΩ also failed at the ff sign-off corner, so the crossings' pump figures come from a pair that the tree may not pick first; no crossing has been rerun with that rule.
- The window bench stopped on its time step at ff_passives_high and now repeats a stopped run with gear.
- The fll and model benches at ff_passives_high and ring_op at the 125 °C crossings were mended on main before this run, and ran here.
