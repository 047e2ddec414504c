Layout flow of the control logic
================================

The control logic (``rtl/obeliq_ctrl.sv`` and the modules below it) is taken from RTL to a routed block by the kit's stock OpenROAD flow scripts (ORFS, ``$FLOW_HOME``) on the asap7 platform. The design's own files are ``flow/config.mk`` and ``flow/constraint.sdc``, and every build output goes under ``build/``. The flow bench (``benches/flow.py``) runs the flow and then times the routed block against the required clock rates in a separate OpenSTA session for each corner.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog, read by Yosys's built-in ``read_slang``
   * - ``CORNER``
     - WC
     - synthesis maps against the slow Liberty (the platform's default is the fast one)
   * - ``CORNERS``
     - slow fast
     - the repair sees both corners, with ``$(WC_NLDM_LIB_FILES)`` and ``$(BC_NLDM_LIB_FILES)``
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 327
     - the flow would read abc's period from the SDC's first ``-period``, which is a variable there
   * - ``ADDER_MAP_FILE``
     - empty
     - the kit's half adders build the dclk counters as a ripple chain that misses 327 ps
   * - ``ASAP7_USE_VT``
     - RVT LVT
     - the dclk counters need low-threshold cells at the slow corner
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 20 ps, 10 ps
     - margin for the differences between the flow's timing and the bench's
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45%, 0.60
     - a square core with a 2 µm margin

The slow corner is the kit's SS Liberty (0.63 V, 100 °C) and the fast corner its FF Liberty (0.77 V, 25 °C), both NLDM, with the regular- and low-threshold libraries of each.

Constraints
-----------

The SDC is in ps and fF. Every clock is asynchronous to the others.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Source
   * - ref_clk
     - 4000 ps
     - the 250 MHz reference
   * - pclk
     - 4000 ps
     - the fastest APB clock, 250 MHz (``doc/logic.rst``)
   * - dclk
     - 327 ps
     - half the top of band 2 at ff, 6.114 GHz at 125 °C and 6.095 GHz at -40 °C
   * - upq, dnq
     - 4000 ps
     - the pump fires at most once a reference cycle, and each pulse clocks a toggle flip-flop

Calibration keeps no band above the first one whose count at vmid passes the N = 20 target, that is 5 GHz of ring frequency. At ff that band is band 2 at both temperatures (5.196 GHz at -40 °C and 5.481 GHz at 125 °C at vmid). The figures come from the osc bench of the sign-off run at commit d5a7c83 (``spec/osc/ff_temp_-40`` and ``ff_temp_125``), whose top column is the highest control voltage of the bench (0.55 V). ``doc/logic.rst`` gives dclk as up to 3.8 GHz, which is above this figure.

A timing derate of 5% is set on cells and nets, early and late, on clock and data paths.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Ports or paths
     - Bound
     - Treatment
   * - dclk to ref_clk
     - 327 ps
     - ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold``; the Gray codes reach the first sampling stage within one dclk cycle, so a sample is at most one count off
   * - ref_clk and pclk, both ways
     - 4000 ps
     - as above, for the toggle handshake, the read data and the reference watchdog
   * - upq, dnq and ref_clk, both ways
     - 4000 ps
     - as above, for the toggles and the reset of the toggle flip-flops
   * - near, tp_trip
     - 400 ps
     - as above, so that the timer count and the near run move by at most a tenth of a reference cycle
   * - presetn
     - 4000 ps
     - as above; its release reaches each clock domain through a two-stage synchroniser
   * - APB inputs and outputs
     - 800 ps
     - input and output delay of 20% of the pclk period, against pclk, with a minimum of 0
   * - analog outputs
     - 2000 ps
     - output delay of half the reference period against ref_clk, so that ``kick`` settles well before the next gm pulse

Inputs are driven by BUFx2 and outputs carry 4 fF. Every port budget counts from the edge at the clock port, because the analog blocks around the logic see the reference at that net, so the SDC is not sourced again after clock tree synthesis.

Flow bench
----------

``python3 benches/flow.py FOLDER`` (or ``make flow``, into ``build/flow``) runs the whole flow with eight threads (six from 8ff883a, three before) into ``FOLDER/orfs``, at nice 10 and with ``OMP_WAIT_POLICY=PASSIVE``, so that beside sign-off's ngspice runs the router takes only the cores that they leave and its waiting threads sleep. It then reads ``6_final.odb`` and ``6_final.spef`` in one OpenROAD session for each corner, with that corner's Liberty alone, and sources ``flow/timing.tcl``. That script reads the flow's SDC for the ports, budgets and exceptions, and then sets the required clock rates, the 5% derate and the bounds of the table above in place of the flow's own. A slip in the flow's constraints therefore shows as negative slack. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - setup_slack_ps
     - worst setup slack over the slow and fast corners, recovery and the bounds included
   * - hold_slack_ps
     - worst hold slack over both corners, removal included
   * - violations
     - violations in the detailed router's DRC report (``5_route_drc.rpt``) plus the nets that fail the antenna check after routing (``5_2_route.log``)

A missing report or log, a missing figure or a line it cannot read ends the bench with an error. The parsing is tested in ``tests/test_flow.py`` on short report texts in ``tests/cases/flow_*``.

Results
-------

The flow bench at commit 8119d99 (``benches/flow.py``, run outside sign-off on a machine that other runs loaded) took 34 minutes, 25 of them in detailed routing. The routed block meets every required rate at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Slow (SS)
     - Fast (FF)
   * - worst setup slack, bounds and recovery included
     - 17.8 ps
     - 170.9 ps
   * - worst hold slack, removal included
     - 47.0 ps
     - 19.4 ps
   * - setup tns
     - 0
     - 0
   * - DRC violations after routing
     - 0
     -
   * - antenna violations after routing
     - 0
     -
   * - design area (standard cells)
     - 1580 µm² at 49% utilization
     -

With the fractional path (``rtl/obeliq_fraction.sv``, the flag masking and the codes by searched band), the flow bench in CI at 6e2cfc2 ran on six threads beside the other benches and took 33 minutes. It gave a worst setup slack of 25.8 ps at the slow corner and 171.9 ps at the fast corner, a worst hold slack of 45.3 and 19.8 ps, no setup tns, no DRC or antenna violation and a design area of 2046 µm². The table above and the layout plot are of 8119d99, before the fractional path. On the RTL of 886b5d0, a run with six threads (commit 8ff883a, 19 minutes on a loaded machine) gave exactly the slacks, the area and the router's violations after each pass of the runs with three threads.

The worst setup path is the dclk counter's ripple to ``rise_counter.count[7]`` at the slow corner (354 ps of arrival against 372 ps required, with the clock tree's latency). The worst crossing bound is the Gray code into ``rise_increment.gray_sync`` at 135 ps against the 327 ps bound. ``check_setup`` reports nothing at either corner. The detailed router needed four iterations, from 3188 violations to none. ``plots/logic_layout.png`` shows the routed block (routing layers M2 to M6), drawn by ``benches/plot_layout.py`` in KLayout from the GDS of this run.

Run time
--------

Three flow bench runs outside sign-off on an uncommitted tree, with other runs loading the machine, each with three threads, compare the floorplan settings. Run 1 had the settings above, run 2 35% utilization, density 0.50 and one site of padding either side of each cell in global and detailed placement, and run 3 those of run 2 with ``MAX_ROUTING_LAYER`` set to M6.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Run 1
     - Run 2
     - Run 3
   * - wall time of the bench
     - 22 min 4 s
     - 19 min 47 s
     - 20 min 39 s
   * - global routing (``5_1_grt``)
     - 113 s
     - 71 s
     - 58 s
   * - detailed routing (``5_2_route``)
     - 865 s
     - 715 s
     - 783 s
   * - all other flow stages
     - 296 s
     - 345 s
     - 342 s
   * - detailed router's violations after passes 0 to 3
     - 3188, 315, 201, 5
     - 2885, 299, 152, 5
     - 2837, 266, 107, 2
   * - setup slack, slow and fast
     - 17.8 ps, 170.9 ps
     - 19.7 ps, 171.7 ps
     - 18.1 ps, 170.6 ps
   * - hold slack, slow and fast
     - 47.0 ps, 19.4 ps
     - 46.2 ps, 20.4 ps
     - 52.2 ps, 21.7 ps
   * - DRC and antenna violations
     - 0
     - 0
     - 0

Every run needed five passes of the detailed router, the fifth ending with no violation. The padding cut pin access from 64 s to 12 s in global routing and from 65 s to 10 s in detailed routing, and the later passes had fewer violations to repair, but passes 0 and 1 route the whole block and took 4.3 to 4.9 minutes each in every run. The other stages took about 50 s longer, most of it in placement on the larger core. The block grows from 61.1 µm to 68.7 µm square, with 1596 µm² of cells at 38% utilization. With M6 as the top routing layer the detailed router used as much memory and its passes were no shorter, so that setting is not kept. No run separated the padding from the larger core, and no run was repeated, so differences of a few tens of seconds lie within the spread that the machine's load gives. The settings above stay, because the larger core costs about a quarter more area for two minutes of the flow.

Fault
-----

``tests/faults/dclk_at_reference_period.patch`` creates dclk with the reference period (4000 ps) in place of 327 ps, a line copied from ref_clk's. Synthesis still maps against the 327 ps of ``ABC_CLOCK_PERIOD_IN_PS``, but the repair sees no dclk path near its period and leaves the counters on regular-threshold cells. The flow bench on a copy with the patch (commit 8119d99, three threads, 38 minutes) gave a setup slack of -106.9 ps at the slow corner, a hold slack of 21.6 ps and no violation, so sign-off's fault check sees spec:setup_slack fail. In CI at 6e2cfc2, with the fractional path and six threads, the patched flow gave -101.46 ps in 1202 s.
