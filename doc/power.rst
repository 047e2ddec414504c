Power by block
==============

The IP runs from one supply, vdd. The power bench splits that supply into one net for each instance of the top level, so that each block's current is measured on its own while the whole transistor deck runs locked at 4 GHz. The figures below come from the schematic on transistors, with the 0.15 fF wire load of each local net and nothing extracted.

Results at tt
-------------

The run was ``make power`` at commit 5324fd3 (tt, 0.7 V, 25 °C). It found band 3, trim code 2 and C1 at 0.34912 V, ran the closed loop for 60 ns and averaged each block's power from 28 to 60 ns, over which the ring ran at 3.9996 GHz. Every instance has its own ammeter, so no instances are grouped.

.. list-table::
   :header-rows: 1

   * - Instance
     - Block
     - Power (µW)
     - Share
   * - xvco
     - ring oscillator
     - 1776
     - 77.4%
   * - xdiv2_i
     - divide-by-2, I
     - 141.1
     - 6.1%
   * - xdiv2_q
     - divide-by-2, Q
     - 141.1
     - 6.1%
   * - xoutbuf_i
     - output buffer, I
     - 71.59
     - 3.1%
   * - xoutbuf_q
     - output buffer, Q
     - 71.58
     - 3.1%
   * - xcp
     - charge pump
     - 21.66
     - 0.9%
   * - xcounter
     - counter
     - 15.26
     - 0.7%
   * - xbias
     - bias
     - 15.03
     - 0.7%
   * - xc2c
     - level converter
     - 13.90
     - 0.6%
   * - xgm
     - transconductor
     - 10.41
     - 0.5%
   * - xwindow
     - window comparator
     - 7.952
     - 0.3%
   * - xpulser
     - pulser
     - 3.592
     - 0.2%
   * - xpfd
     - PFD
     - 2.635
     - 0.1%
   * - xsampler_q
     - sampler, Q
     - 0.983
     - < 0.1%
   * - xsampler_i
     - sampler, I
     - 0.973
     - < 0.1%
   * - xrefbuf
     - reference buffer
     - 0.680
     - < 0.1%
   * - xgate
     - pulse gate (kit AND2)
     - 0.333
     - < 0.1%
   * - xlevels
     - preset levels
     - 0.074
     - < 0.1%
   * - xtimer
     - pulse-width timer
     - 0.009
     - < 0.1%
   * - xlpf
     - loop filter
     - 0.003
     - < 0.1%
   * - total
     -
     - 2295
     - 100%

The blocks add up to the 2.295 mW drawn from the vdd source of the same run. The loop bench gives 2.30 mW for the whole deck at tt in the CI run at commit 6824bc2, over the last 12 reference cycles of its 220 ns lock run, and the circuits have not changed since. The ring's 1.78 mW is close to the 1.83 mW that the osc bench measures for the core in band 3. The preset divider of xlevels draws nothing here, because preset is low in the locked state. The four output loads of the bench run from a separate supply and are not counted. Only the power that the output buffers spend driving them is included.

Running
-------

``make power`` (``CORNER`` defaults to tt) runs ``benches/power.py build/power/<corner>``. It is not part of sign-off or CI and took 25 minutes on one core. The bench finds the lock point as the loop bench does, with the band search on the osc bench, the trim code from the logic's rule, the lock voltage from open-loop runs of the whole deck, and the counter release and pump enable from one open-loop run. It then writes a copy of ``circuits/obeliq.sp`` into its run folder in which each instance's vdd pin is on a net ``vdd_<instance>``, tied to vdd through a 0 V source ``v<instance>`` placed before ``.ends``. The wire-load capacitors are kept. The run starts from the same filter state and ring start as the lock run. The lock run shifts the reference to give a 90° first error, and this run does not.

The bench prints ``power_<instance>_mw`` for every instance, then ``power_total_mw`` (the sum of the blocks) and ``power_supply_mw`` (the vdd source). It fails if the two differ by more than 1%, if a block's average power is negative, or if an element of the top level other than an instance's vdd pin touches vdd.
