Jitter estimate
===============

The jitter row (``model.jitter_ps``, at most 4.0 ps rms from 100 kHz to 100 MHz at 4 GHz) is an estimate. ngspice has no periodic steady-state noise analysis and its devices are silent in a transient, so the ring's phase noise is built from an impulse sensitivity function and from ``.noise`` at points of the cycle, after Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998). The kit's model cards leave the noise parameters empty, so thermal and flicker noise are BSIM-CMG defaults, and every figure below carries that caveat. The reference's own phase noise is left out.

The model bench (``benches/model_bench.py``) runs the estimate after the loop figures, at the corner of its header, with the band and control voltage that the logic chose for N = 16 and the loop parameters of that point. It prints ``jitter_ps`` and logs the free-running L(1 MHz), the locked L(1 MHz) and the jitter of each source. The decks are in ``benches/noise.py``, the measurement in ``obeliq/noise.py`` and the loop shaping in ``model/noise.py``.

Ring
----

Every ring deck is the ring with the loads of the osc bench (two samplers, two div2, two outbuf into BUFx4 and 5 fF). A free run gives the period, the swing and one cycle of node voltages. If the ring runs more than 0.5% away from 4 GHz, the control voltage is moved by one step of the model's K_VCO and the run is repeated.

The impulse sensitivity function comes from one transient with 32 triangular charge kicks of 2 ps, each 1.5% of q_max. They alternate between ip and the shared tail node, five cycles and a fraction apart, so that each node is kicked at 16 phases spread over the cycle. One least-squares fit of the rising crossings of ip - in gives the period and the lasting shift of every kick, leaving out the two crossings after each kick while the amplitude settles. Gamma is the phase advance scaled from the kick charge to q_max, and a Fourier series of four harmonics is fitted over the cycle. q_max is the ip capacitance at the oscillation frequency (from an ``.ac`` of the held ring) times the peak-to-peak swing of ip. The tail's Gamma is referred to the same q_max, which cancels from L(f).

The noise sources come from 24 points evenly spread over the cycle. At each point the four ring nodes are held at their voltages through inductors. A short inductor shorts a node at the noise frequencies and a long one (1 MH) leaves it free, so each ``.noise`` run leaves only the node under study free and gives the noise current that the devices on it put into it (the input-referred noise of a current source on that node). The tail is shorted by 1 F while ip is studied. A fit of white + K/f over 1 kHz to 10 GHz gives the white and the flicker part at each point.

L(f) of one node kind is

.. math::

   L(f) = n \frac{\overline{\Gamma^2 i_w^2} + \overline{\Gamma\, i_f}^{\,2} / f}{2 q_{max}^2 (2 \pi f)^2}

where the bars are means over the cycle, i_w² the white density and i_f² f the flicker density at each point. The first term is Gamma_eff,rms² times the peak density of the cyclostationary white noise. The second is the flicker noise folded down by the dc term of Gamma_eff, which puts the 1/f³ corner at f_1/f (Gamma_dc / Gamma_rms)². The four ring nodes differ only in phase (in half a cycle from ip, q a quarter cycle from i), so ip is kicked and studied and counted with n = 4. The tail is counted once. The input pair's channel noise sits on both ip and the tail and is counted at both, which makes the estimate somewhat pessimistic.

Loop
----

The detector samples the ring's phase directly, so the ring's own noise reaches the output through 1 - H and the detector-side sources through H, with H the closed loop of ``model.linear`` at N = 16. The continuous loop stands in for the sampled one, which is fair well below the 250 MHz reference.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Source
     - Spectrum at the detector
   * - ring nodes, ring tail
     - L(f) above, shaped by \|1 - H\|²
   * - sampler kT/C
     - 2kT/C_hold on the held difference each cycle, over the detector's slope at the stable crossing (V/rad, measured on the top level's blocks at N = 16), white at L = σ²/f_ref; C_hold is read from ``circuits/sampler.sp`` at the corner's cfactor
   * - gm stage
     - thermal noise of the gm output over one pulse, 4kT·4·gm integrated over Tp and referred to the held voltage, so 8kT/(gm Tp) a cycle; the factor 4 takes the input pair and mirror load alike with gamma = 1, and gm flicker noise is not included
   * - refbuf
     - output noise of the refbuf at its trip point, integrated from 1 MHz to 1 THz, over its output slope at that point, as edge jitter of every reference cycle; the buffer's full gain is applied over its whole band, so this is pessimistic
   * - charge pump
     - noise current of the idle pump (armed in the locked zone, up and down low) into both outputs held at vctrl, over the detector gain in A/rad
   * - reference
     - left out

Each source gives a spectrum on a log grid of 121 points from 100 kHz to 100 MHz. The spectra are summed as independent, and the jitter is sqrt(2 ∫ L df) / (2π f_out), integrated in log f.

Figures
-------

The figures below come from the model bench at each corner, on the schematic with 0.15 fF of wire load on each local net: tt from ``make noise-plot`` at commit 8ddf5cf, ss and ff from ``make model CORNER=ss`` and ``CORNER=ff`` on the tree of commit a266d03. Their noise decks are those of dd82ab2, which set one held value on each ``alterparam`` line. They are estimates with BSIM-CMG default noise parameters and without the reference's noise. The row (4.0 ps) and its stretch (3.0 ps) are met at every corner, and the project's goal of 1.0 ps is not.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - jitter, 100 kHz to 100 MHz (ps rms)
     - 1.16
     - 1.10
     - 1.30
   * - L(1 MHz), locked (dBc/Hz)
     - -104.8
     - -106.2
     - -104.2
   * - L(1 MHz), free-running ring (dBc/Hz)
     - -88.1
     - -88.7
     - -86.3
   * - ring nodes (fs rms)
     - 942
     - 943
     - 983
   * - ring tail (fs rms)
     - 591
     - 384
     - 803
   * - refbuf (fs rms)
     - 302
     - 403
     - 213
   * - gm stage (fs rms)
     - 122
     - 103
     - 139
   * - sampler kT/C (fs rms)
     - 67
     - 75
     - 71
   * - charge pump (fs rms)
     - 1
     - 1
     - 1
   * - Gamma_rms and Gamma_dc at ip
     - 0.96, +0.33
     - 0.82, +0.27
     - 1.10, +0.38
   * - Gamma_rms and Gamma_dc at the tail
     - 0.55, -0.54
     - 0.35, -0.34
     - 0.74, -0.71
   * - 1/f³ corner at the tail
     - 189 kHz
     - 251 kHz
     - 106 kHz

The ring nodes set the figure at every corner, with the tail second at tt and ff and the reference buffer second at ss. The node fits find no flicker corner at ip, so the ring's 1/f³ region comes from the tail. ``plots/phase_noise_tt.png`` shows the tt run by source.

Until dd82ab2 the held decks set the four node voltages, and the four inductors, on one ``alterparam`` line each. ngspice applies only the first assignment of such a line, with no warning, so three ring nodes sat at the deck's default of 0.4 V at every snapshot and the noise currents were read at wrong bias points. The figures of that estimate were 1.71, 1.31 and 2.36 ps at tt, ss and ff (model bench at 30dfc9c and 9a8b967), pessimistic by up to 1.8 times. ``tests/test_noise_bench.py`` reads back the operating point and the inductors of a held deck at two snapshots.
