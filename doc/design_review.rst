Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it by hand and with small per-cycle models. Cases R1 to R10 came from that review. Cases S1 to S6 came from a second reading of the plan and were not simulated by the reviewers. Each case keeps the test or run that covers it and the state of that test in this tree.

Status is one of: met (the test runs in CI and passes), run (the bench exists and was run outside CI, with the result given), or open (the part that covers it is not built yet, and the case is listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The ring's tail sits at VDD less a PMOS and an NMOS gate voltage. With rvt devices the fine-tune NMOS crosses its threshold inside the tuning range, so K_VCO varies about 18:1 and the bandwidth falls to 1.1 MHz with 3.1 dB peaking.
     - serious
     - slvt pair and load, a degenerated fine-tune device in strong inversion over the tuning range, the band puts vctrl mid-range, and a 3-bit gm trim.
     - The osc bench prints the tail voltage and K_VCO of every band at every corner and both temperature ends. Bandwidth and peaking rows over all five N. Status: see the results table of the README.
   * - R2
     - The ring's common mode is about 0.3 V at ss, so DC-coupled dividers and buffers, NMOS gm pairs and an NMOS sampler have no headroom.
     - serious
     - div2 and outbuf AC-coupled and self-biased, a PMOS gm pair, a transmission-gate sampler.
     - ``make ring-op``: loaded ring at ss 0.665 V, -40 and 125 C. Status: run.
   * - R3
     - The PFD's reset overlap is longer than a 20 ps dead zone, so the qualified pulses fire every cycle at zero error and acquisition never ends.
     - serious
     - The dead zone acts on the exclusive parts of up and dn, the acquire zone is set above the overlap, and the qualified pulses set flags that the reference domain reads through two flip-flops.
     - ``make deadzone``: pfd and cp at ss 125 C and ff -40 C with the divided edge 5 ps either side of each zone. Status: run. The cocotb case of an exactly locked FLL is open (logic).
   * - R4
     - The ring locks to the sampler's opening, tens of picoseconds after the reference edge, so an error measured from the edge never drops under 5 ps.
     - serious
     - Phase error is measured from the settled phase, the circular mean of the last 12 reference cycles.
     - ``tests/test_measure.py`` with a 40 ps static skew, and the TT loop run. Status: met.
   * - R5
     - A divide change from 16 to 20 moves the ring 2.5 to 4.6 band steps, so a search around the stored band ends with a false no-band flag.
     - serious
     - Cold start stores every band's count, and a divide change picks the nearest predicted band and confirms it.
     - cocotb relock cases on scaled band tables. Status: open (logic).
   * - R6
     - A successive-approximation search leaves the band up to a full step low, beyond the fine-tune reach.
     - serious
     - The band whose count is nearest W·N/2 is chosen, then its nearer neighbour is confirmed.
     - cocotb sweep of scaled band tables at every N. Status: open (logic).
   * - R7
     - The preset held only vctrl, so C1 followed through R1 with a 300 ns time constant and the search counted at a stale vctrl.
     - serious
     - Preset switches of about 500 Ω on both vctrl and the R1-C1 node, held through the search.
     - ``make lpf-preset``: C1 started at 0 V and at 0.55 V. Status: run.
   * - R8
     - With the whole filter 10 mV high the ring is 10 MHz off, beyond the proportional pull of any passive filter that meets the bandwidth and peaking rows.
     - serious
     - The lock row starts from the state after hand-off (C1 locked, vctrl 10 mV high, 90 degrees late). The whole-filter case is the stretch figure ``model.pullin_ns``.
     - The transistor loop at every corner, and ``model.pullin_ns``. Status: see the results table of the README.
   * - R9
     - The supply and resistor spreads move the tail current by far more than the plan's ±30%, so a span sized for it misses 3.0 GHz at ff or 5.0 GHz at ss.
     - serious
     - The band span at TT is set from the osc bench at ss and ff at both temperature ends.
     - Range and overlap rows at every corner and both temperature ends. Status: see the results table of the README.
   * - R10
     - With a 300 ns filter zero and hand-off after 8 quiet cycles, relock exceeded 3.5 µs and cold start 5.1 µs.
     - serious
     - Hand-off after 16 quiet cycles, Icp about 50 µA and C1 preset.
     - Model relock and cold start at every corner. Status: open (logic and model runs through cocotb).
