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

``make crossings`` runs ``benches/crossings.py build/crossings``, which sets ``OBELIQ_CORNER``, ``OBELIQ_TEMP``, ``OBELIQ_VDD``, ``OBELIQ_RFACTOR`` and ``OBELIQ_CFACTOR`` for each crossing and runs every bench in its own folder ``build/crossings/<crossing>/<bench>``. The table is printed and written to ``build/crossings/results.txt`` after every bench, so a stopped run keeps what it measured. ``JOBS`` (default 1) sets how many benches run at once, each with one ngspice.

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
     - ``benches/loop.py model``, at the two passive crossings only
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
     - firing edges of each zone, and no qualified pulse at zero error
   * - sspd
     - ``benches/sspd.py``
     - sampler window, offset and droop, pulse width Tp, pulse start after the window's close (must be positive), gm and its compression
   * - divider
     - ``benches/divider.py``
     - correct division at 4 GHz with M = 7, no failure at 6.5 GHz with M = 6 to 10, highest passing frequency and delay

``benches/ring_op.py`` and ``benches/fll_deadzone.py`` set their own corner, so the crossings script calls their functions under the crossing's settings instead of running them whole. The operating point of the ring needs a DC path to the sampler's hold nodes, which the ring bench adds as 1 GΩ across each sampler switch. The product's sampler holds only its transistors and hold capacitors.

Results
-------

The figures below come from one run of ``make crossings`` (``benches/crossings.py build/crossings --jobs 1``) at commit 1cea130, with one ngspice at a time. The table was last written after 78 minutes, with every bench but the divider finished at every crossing, and the run was stopped 14 minutes later. The divider had run for 14 minutes at ss_cold_low_vdd, ten of its twelve simulations, and was not run at the other crossings, so it has no figure here. At a crossing the osc, fll and dead-zone benches took 2 to 5 minutes (the fll bench 11 minutes at ff_passives_high), sspd 7 minutes where it finished, the model bench 4 to 7 minutes up to its failure, and the operating points and the filter preset a few seconds. Every figure is from transistors, except the model rows, which were not reached. A value without a mark meets its limit or has none, "fail" marks a figure outside its limit, and "failure" a bench that stopped or a figure that it did not print. Every figure with a limit that was measured met it: the osc rows, the pair margins, the pulse start after the window and the quiet pump at zero error.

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
     - 0.921
     - 2.267
     - 1.828
     - 1.114
   * - fmax_ghz
     - >= 5
     - 5.326
     - 10.08
     - 7.696
     - 7.571
   * - overlap_pct
     - >= 30
     - 88.55
     - 57.31
     - 38.63
     - 95.54

.. rubric:: ring_start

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
     - not built
     - not built
     - not built
     - not built

.. rubric:: ring_op

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - pair_margin_band0_low_mv
     - >= 0
     - 124.8
     - 19.8
     - 41
     - 110.4
   * - pair_margin_band0_high_mv
     - >= 0
     - 145.2
     - 44.2
     - 21.3
     - 132.8
   * - pair_margin_band15_low_mv
     - >= 0
     - 167.6
     - 91
     - 109.2
     - 157.6
   * - pair_margin_band15_high_mv
     - >= 0
     - 169.9
     - 94.1
     - 111.8
     - 160.5
   * - tail_band0_low_v
     - 
     - 0.3016
     - 0.4681
     - 0.4377
     - 0.3891
   * - tail_band0_high_v
     - 
     - 0.2489
     - 0.4095
     - 0.3943
     - 0.334
   * - tail_band15_low_v
     - 
     - 0.1758
     - 0.2743
     - 0.2382
     - 0.2574
   * - tail_band15_high_v
     - 
     - 0.167
     - 0.2638
     - 0.2288
     - 0.2469

.. rubric:: lpf_preset

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - lpf.vmid_mv
     - 
     - 358.5
     - 357.2
     - 357.3
     - 395
   * - lpf.settle_0mv_ns
     - 
     - 267.9
     - 118.9
     - 159.7
     - 194.1
   * - lpf.settle_550mv_ns
     - 
     - 257.7
     - 108.9
     - 150.5
     - 161.7
   * - lpf.leak_550mv_pa
     - 
     - -72.81
     - -9308
     - -5981
     - -141.9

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
     - not run
     - not run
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

Rescaled ring
-------------

The ring core was rescaled sixteenfold after the run above (commit ee7e92f), so the osc, ring operating point and model figures above belong to the first-cut ring and have not been rerun on the present one. The start of the rescaled ring from vco_en was run with ``benches/ring_start.py`` at each crossing and corner (transistors, commit ee7e92f), and it started in every case.

.. list-table::
   :header-rows: 1

   * - Case
     - Band 0 start
     - Band 15 start
   * - tt, ss, ff
     - 0.71, 1.64, 0.38 ns
     - 0.24, 0.51, 0.14 ns
   * - ss_cold_low_vdd
     - 0.82 ns
     - 0.28 ns
   * - ff_hot_low_vdd
     - 0.78 ns
     - 0.28 ns
   * - ss_passives_low
     - 1.00 ns
     - 0.35 ns
   * - ff_passives_high
     - 0.57 ns
     - 0.18 ns

Failures
--------

The failures of the run below, with their causes as far as the logs show them and a proposed fix. No circuit was changed for them.

ring_start at every crossing
    ``benches/ring_start.py`` is not in this tree, so the start of the ring from vco_en in bands 0 and 15 was not checked.

model at ss_passives_low
    The model refuses the corner's figures because the FLL's acquire zone (113 and 116 ps from the fll bench) is shorter than the PFD's reset overlap (152 ps). The zone comes from a bias ramp whose capacitor scales with cfactor, while the overlap comes from the kit flip-flops and does not, so a cfactor of 0.8 on slow transistors puts the zone under the overlap. The dead-zone bench saw no qualified pulse at zero error at this crossing, but the margin is gone. At ff_hot_low_vdd the zone (97 and 100 ps) also lies under the overlap (102 ps), where the model was not run. The proposed fix is an acquire zone that follows the PFD's own reset delay, for example a ramp started by a copy of the reset path, or a ramp capacitor that leaves 1.3 times the overlap at cfactor 0.8 with a matching locked zone. Bandwidth, peaking, relock and cold start were not reached.

model at ff_passives_high, sspd at ss_cold_low_vdd and ff_passives_high
    The pulse width Tp grows with rfactor and cfactor, because the pulser's ramp capacitor scales with cfactor and its bias current falls as the bias resistor grows. The first pulse of the pulser bench is 0.87 ns wide at ss_cold_low_vdd and 1.01 ns at ff_passives_high, against 0.50 ns at tt. The pulser bench in ``benches/sspd.py`` ends its run 1.0 ns after the second clock edge, so the second pulse has no falling edge inside it and the bench stops (``no fall edge through vdd/2``). The sampler figures of these runs are lost with it, because the bench prints at its end. The pulse still ends inside the reference cycle. The proposed fix is a pulser run of half a reference period after the second edge. The doubled Tp also doubles gm·Tp, which the gain trim must take up through the pulse-width timer (not built).

fll_deadzone at ss_cold_low_vdd and ff_passives_high
    The firing edge is not bracketed (printed as nan) for three edges at ss_cold_low_vdd and the locked up edge at ff_passives_high. The qualified pulse already fires at the zone that the bench's probe measured, because the probe's long pulses come in the first cycles after the supply ramp, where the zones are wider than later on (270 and 228 ps in the probe against 184 and 188 ps from the fll bench at ss_cold_low_vdd). No pulse appeared at zero error. The proposed fix is a few warm-up cycles before the probe, or a grid that also reaches below the probe's zone.
