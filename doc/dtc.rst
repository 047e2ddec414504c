Fractional divide with a DTC
============================

This is a plan. No circuit, RTL or transistor figure of the fractional mode exists, and every figure below is an estimate from ``model/dtc.py``.

Design
------

A fractional divide N + α (0 < α < 1) puts a digital-to-time converter (DTC) between the reference buffer and the sampler. At reference edge k the ring has run k(N + α) turns, so its next rising zero crossing lies u_k = (-kα mod 1) output periods after the edge. The DTC delays the sampling edge by u_k·T_out, and the sampler then sees the ring at its zero crossing at every edge, as it does at an integer divide. The pulser takes the delayed edge as well, so that the gm pulse keeps its place after the sample. The control logic holds α in a new register, adds it to a phase accumulator once a reference cycle and scales the accumulator by the DTC's gain, in codes per output period, to give the code.

Any error in the delay is a time error at the sampler. The loop passes it to the output through the closed loop H, as it passes the reference's own phase, so the loop filters nothing that lies inside its bandwidth. The DTC's errors that matter are these:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Error
     - Effect at the output
   * - rounding to the nearest code
     - white, Δ/√12 rms a reference cycle once the fraction is dithered, so the output jitter is Δ/√12 · √(2·B_n/f_ref), with B_n the integral of \|H\|² up to f_ref/2
   * - gain error γ (the period calibration)
     - a sawtooth of γ·T_out along u_k, whose fundamental is γ·T_out/π at the spur offset, giving 20·log10(γ·\|H\|) dBc at every N
   * - bow INL of peak p over the range R
     - with r = T_out/R, a fundamental of 4p·√((r(1 - r)/π)² + (r²/π²)²), which is 4p/π² when the period fills the range
   * - any periodic error along u_k
     - a spur at min(α, 1 - α)·f_ref, of 20·log10(π·f_out·a·\|H\|) dBc for a fundamental of a seconds

The spur offset is small for a fraction close to an integer, where \|H\| is close to 1, so those channels set the limits on INL and gain error.

Range and resolution
--------------------

The DTC has to span one period of the slowest output, 333 ps at 3.0 GHz, and 20% more for the spread of its delay over the corners, so 400 ps. Eight bits then give a step of 1.56 ps and 451 fs rms of rounding error.

Estimates
---------

The figures come from ``python3 -m model.dtc`` (400 ps, 8 bits, a bow INL of 1 ps and a gain error of 1%) at commit 48e76cc, with the nominal loop of ``model/params.py`` scaled in gm to 7.9 MHz (about its own bandwidth) and to 12.0 MHz (near the widest figure of the bandwidth row, 11.96 MHz at ff). They are estimates from the model, and not from transistors. The fraction is 1/64, a spur offset of 3.91 MHz.

.. list-table::
   :header-rows: 1

   * - Loop bandwidth
     - B_n
     - \|H\| at 3.91 MHz
     - Rounding jitter at the output
     - INL spur, 3.0 / 4.0 / 5.0 GHz
     - Gain-error spur
   * - 7.9 MHz
     - 10.3 MHz
     - 0.928
     - 129 fs rms
     - -50.7 / -48.1 / -46.2 dBc
     - -40.6 dBc
   * - 12.0 MHz
     - 14.5 MHz
     - 0.986
     - 154 fs rms
     - -50.2 / -47.6 / -45.7 dBc
     - -40.1 dBc

The rounding jitter adds in quadrature to the 2.37 ps of the integer loop's estimate at ff, so it takes less than 0.01 ps of the jitter row's margin. The spurs are the concern. The row's -33 dBc is met with 1 ps of INL and 1% of gain error, but the gain-error spur does not fall with N, so a calibration to 0.3% (-50 dBc) is the aim. With ``--gain-error 0.003 --inl-ps 0.5`` the same run gives -50.6 dBc for the gain error and -51.7 dBc for the INL at 5.0 GHz in the 12 MHz loop.

Steps
-----

1. A DTC circuit of 400 ps and 8 bits ahead of the sampler and the pulser, and a bench for its delay, INL and jitter at every corner. The DTC's own jitter grows with its delay and is not in ``model/dtc.py``.
2. Background calibration of the DTC's gain from the sign of the held I difference against u_k, to within 0.3%.
3. Dither of the fraction below the LSB, so that rounding turns into noise rather than spurs.
4. The FLL at a fractional divide. The counter would alternate M and M + 1 with the accumulator's carries, and the divided edge would then wander by up to two ring periods (667 ps at 3.0 GHz), which lies inside the locked zone of 700 to 880 ps with little margin. This has to be settled before the counter changes.
5. A fraction register and the accumulator in ``rtl/``, with the sequencer's counts and the gain calibration taken at N + α.
6. The fraction in ``model/chip.py`` and in the behavioural model of ``doc/behavioural.rst``, and the logic bench and ``make svmodel`` at fractional divides.

``tests/test_dtc.py`` checks the closed forms against the delay sequence itself, the known spur of a 1 ps bow over one period (-45.86 dBc at 4 GHz in band) and its 6.02 dB rise when the INL doubles, the noise bandwidth of a first-order loop, and that a garbled design, fraction or frequency is refused.
