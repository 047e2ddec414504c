# obeliq

obeliq is a 3.0 to 5.0 GHz clock multiplier with I and Q outputs for the core clock of a many-core accelerator, designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference samples the ring oscillator directly onto a hold capacitor, and a transconductor gated by a short pulse turns the held voltage into charge on a passive second-order filter, so no divider sits in the locked path. A frequency-locked helper loop of a CML divide-by-2, a counter, a tri-state PFD and a charge pump with a dead zone brings the ring into capture range and then stays armed in a wide dead zone. Control logic on the reference clock calibrates the bands and the loop gain, sequences start-up, hand-off, lock detection and divide changes, and sits behind an APB register block with a C bring-up library. N = 12, 14, 16, 18 or 20 gives 3.0 to 5.0 GHz in 500 MHz steps, with a closed-loop bandwidth of 5.6 to 13.9 MHz over the divides and corners at the gain codes that the chord of the band table gives, and these integer divides are built and signed off. The fractional mode, N + α from 12 to 20 in steps of 3.8 kHz, is being built: the logic and the model take N + α, with the DTC code, the counter's modulus bit and the pump blank of each cycle, and a second DTC exists as a block, but the DTC, the modulus bit and the blank are not yet joined into the transistor chip and the DTC's gain is not yet calibrated on chip (`doc/dtc.rst`).

```
ref_in ─ refbuf ─┬─ sampler (I) ─ hold ─┬─ gm (trim g) ◄─ pulser ─┐
     [dtc (d)]   ├─ pulser              └─ window ─ near          ├─ vctrl ─ lpf (R1 C1 ∥ C2, preset to pl)
                 └─ pfd ◄─ counter ÷M ◄─ c2c ◄─ div2 ◄──┐          │
                     └─ cp (dead zone, boost) ──────────┼──────────┘
vctrl, band ─ vco ─ I ─ sampler, div2, outbuf ─ clk_i, clk_ib
                    Q ─ sampler, div2 copy, outbuf ─ clk_q, clk_qb
obeliq_ctrl (ref domain) ─ band, M, g, ps, pl, preset, fll_en, dz_sel, boost_en, ss_en, vco_en, rstn, tp_run,
                           [d, modulus, blank]
                         ◄ dclk count, near, upq/dnq flags, tp_trip; APB on pclk, irq
```

The parts in brackets belong to the fractional mode and are not yet joined into `circuits/obeliq.sp`: the DTC will delay the reference into the samplers, the pulser, the window and the PFD by its code d, the counter will take M or M + 1 from the modulus bit, and the pump's enable will be held low in the cycles that blank marks.

## Results

The figures come from the runs named in the table, on the schematic with 0.15 fF of estimated wire load on each local net. Nothing is drawn, so no figure comes from an extracted layout. "Transistors" means an ngspice run of the transistor blocks, "model" the per-cycle phase-domain model with gains from block benches at the same corner, "model with logic" the RTL in Icarus closed around that model, and "estimate" the jitter estimate of `doc/noise.rst`. The worst corner is named. "At the chord's codes" means with the gm trim code that the logic's rule gives from K_VCO counted on the chord of the band table between its tuning points, as the model and the transistor loop run count it. The ring's own count between the preset levels is higher, because the tuning curve bends, so a chip can take the code below at N = 16 at ff and at tt (`doc/datasheet.rst`, Gain calibration). "CI" is the whole `signoff run signoff/obeliq.toml` of `.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores. The figures are those of the run at 9fd5a58: its unit tests passed, every gating row met its limit except frac_bandwidth_high, which stands in the pending list, every planted fault was caught, and it ended SIGNOFF OPEN. Its circuits are those of 775547e, whose CI gave the same figures for every row of the osc, iq, logic, crossing and flow benches. Its detector sweep is sparser and its lock search shorter (`doc/failures.rst`, CI time, eleventh attempt), which moved the bandwidth rows by up to 1.6% and the loop bench's spur, agreement and correction figures a little.

| row | limit | figure | source and run | state |
|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.54 GHz (ff, 125 °C) | transistors, osc bench, CI at 9fd5a58 | met |
| range_high | ≥ 5.0 GHz | 5.30 GHz (ss, 125 °C) | transistors, osc bench, CI at 9fd5a58 | met |
| band_overlap | ≥ 30% | 41.8% (ff, 125 °C) | transistors, osc bench, CI at 9fd5a58 | met |
| lock_tt | ≤ 160 ns | 64 ns from C1 at its locked voltage, vctrl alone 10 mV off it and 90° of phase error | transistors (settling run), loop bench, CI at 9fd5a58 | met |
| lock | ≤ 160 ns | 68 ns (ff, at the chord's code 1); tt 64, ss 56; from C1 at its locked voltage, vctrl alone 10 mV off it and 90° of phase error | transistors (settling run), loop bench, CI at 9fd5a58 | met |
| spur | ≤ -33 dBc | -71.9 dBc (ff); tt -78.5, ss -72.4 | transistors, locked run, CI at 9fd5a58 | met |
| power | ≤ 20 mW at tt | 2.28 mW | transistors, locked run, CI at 9fd5a58 | met |
| model_agreement | ≤ 20% | 7.16% (ff, at the chord's code 1); tt 3.62%, ss 1.45% | model with the gm charge characteristic against the settling run, at the chord's codes, CI at 9fd5a58 | met |
| iq_error | ≤ 4° | 2.11° (ss); tt 2.04°, ff 2.10° | transistors, iq bench, 30 seeds, CI at 9fd5a58 | met |
| jitter | ≤ 4 ps rms | 1.19 ps (ff); tt 1.04, ss 1.08 | estimate, model bench, CI at 9fd5a58 | met |
| bandwidth | 5 to 15 MHz | 5.60 to 12.25 MHz (ff); tt 8.02 to 13.65, ss 9.40 to 12.99 | model with the loop gain at lock from the top level, at the chord's codes, model bench, CI at 9fd5a58 | met |
| peaking | ≤ 1.5 dB | 0.56 dB (ff); tt 0.30, ss 0.21 | model, at the chord's codes, model bench, CI at 9fd5a58 | met |
| relock | ≤ 1000 ns | 920 ns (ff); tt 632, ss 648 | model with logic, worst over first lags of 0.1 to 0.7 ns, model bench, CI at 9fd5a58 | met |
| cold_start | ≤ 5000 ns | 4116 ns (ss); tt 3264, ff 3428 | model with logic, model bench, CI at 9fd5a58 | met |
| logic_bench | 0 | 0 failures, 0 listed misses | logic, cocotb in Icarus, CI at 9fd5a58 | met |
| logic_reset | 0 | 0 unknown outputs | logic, Icarus, CI at 9fd5a58 | met |
| locked_count (own row) | 16 | 16 at every corner | transistors, locked run, CI at 9fd5a58 | met |
| locked_correction (own row) | 0.5 to 2.0 | 0.83 (ff); tt 0.91, ss 0.94 | transistors, locked run against the block figures, CI at 9fd5a58 | met |
| near_locked (own row) | 10 of 10 | 10 at every corner | transistors, locked run, CI at 9fd5a58 | met |
| near_stable (own row) | 0 | 0 missed of the edges at the stable crossing at every corner | transistors, crossing bench, CI at 9fd5a58 | met |
| near_unstable (own row) | 0 | 0 at the unstable crossing at every corner | transistors, crossing bench, CI at 9fd5a58 | met |
| top_bandwidth_low, top_bandwidth_high (own rows) | 5 to 15 MHz | 5.70 to 12.25 MHz (ff); tt 8.25 to 13.65, ss 8.56 to 12.99 | linear loop with the detector's slope and K_VCO at each divide's lock point on the top level's blocks, at the chord's codes, model bench, CI at 9fd5a58 | met |
| top_peaking (own row) | ≤ 1.5 dB | 0.55 dB (ff); tt 0.30, ss 0.22 | the same loop, model bench, CI at 9fd5a58 | met |
| bandwidth_16 (own row) | 5 to 15 MHz | 13.65 MHz (tt); ss 12.98, ff 12.25 | linear loop with the gain rule's code and the detector's slope and K_VCO at lock on the top level, at the chord's codes, gain bench, CI at 9fd5a58 | met |
| cp_leakage (own row) | ≤ 10 nA | 5.88 nA (ss); tt 1.14, ff 1.55 | transistors, pump and filter switches in the model bench, CI at 9fd5a58 | met |
| acquire_margin (own row) | ≥ 1.2 | 1.359 at every corner | transistors, pump bench in the model bench, CI at 9fd5a58 | met |
| gm_headroom (own row) | ≥ 0.8 | 0.92 (ss); tt 0.98, ff 0.99 | transistors, gm bench, CI at 9fd5a58 | met |
| locked_margin (own row) | ≥ 1.15 | 1.758 (ss); tt 1.859, ff 1.864 | transistors, pump bench in the model bench, over the plan's 431 ps lock skew, CI at 9fd5a58 | met |
| blanked_charge (own row) | ≤ 0.01 | 0.0009 (ff); tt 0.0007, ss 0.00003 | transistors, pump bench, a blanked cycle one ring period late against the same cycle enabled, CI at 9fd5a58 | met |
| frac_spur (own row) | ≤ -50 dBc | -53.5 dBc (ss); tt -59.0, ff -61.9 | model, second DTC's range and peak INL, G exact, CI at 9fd5a58 | met |
| frac_handoff (own row) | < 500 cycles | 338 (ss); tt 308, ff 304 | model, FLL per cycle at N = 13 to 19 and four fractions, CI at 9fd5a58 | met |
| frac_pulses (own row) | 0 | 0 at every corner | model, 100 µs of lock in each of those cases, CI at 9fd5a58 | met |
| frac_bandwidth_low, frac_bandwidth_high (own rows) | 5 to 15 MHz | 6.85 to 16.57 MHz (tt); ss 10.33 to 13.85, ff 5.115 to 14.01 | model, logic's codes at the fractional divides, model bench, CI at 9fd5a58 | low met; high missed at tt (16.5 to 17.25 on band 3 with N = 16's code), pending |
| frac_peaking (own row) | ≤ 1.5 dB | 0.60 dB (ff); tt 0.34, ss 0.19 | model, model bench, CI at 9fd5a58 | met |
| setup_slack | ≥ 0 ps | 21.6 ps (slow) | flow bench (kit's OpenROAD flow, OpenSTA on the routed block at the required rates), CI at 9fd5a58 | met |
| hold_slack | ≥ 0 ps | 22.4 ps (fast) | flow bench, CI at 9fd5a58 | met |
| route_violations | 0 | 0 DRC, 0 antenna | flow bench, CI at 9fd5a58 | met |
| pull_in (stretch) | ≤ 160 ns | 2.5 µs at ss, 7.4 µs at tt, not locked within 20 µs at ff; from C1 and vctrl both 10 mV off and 90° of phase error | model, model bench, CI at 9fd5a58 | missed, gates nothing |
| relock_stretch | ≤ 500 ns | 920 ns (ff) | model with logic, model bench, CI at 9fd5a58 | missed, gates nothing |
| jitter_stretch | ≤ 3 ps | 1.19 ps (ff) | estimate, model bench, CI at 9fd5a58 | met, gates nothing |
| jitter_goal (own stretch) | ≤ 1.0 ps | 1.19 ps (ff) | estimate, CI at 9fd5a58 | missed, gates nothing |

The ring core is sixteen times the first cut, with a long input pair, for phase noise (`doc/datasheet.rst`). The lock rows run with the charge pump armed in its locked zone and the counter released so that the divided edge lands inside the zone, and the loop bench prints the pump's charge and the count of qualified pulses over the locked part (at most 1.4 aC at ss and no qualified pulse at any corner). The model compared with the transistors takes the detector's gm charge characteristic measured on the whole deck's ring, which carries gm's compression. The FLL's pump is scaled by a code that the logic sets from its own counts, a divide change presets the filter to a level predicted from the cold-start counts and holds C1 there through the pull-in, and the logic proves gm with a pump kick before its first lock flag, repeated up to three times while the phase stays inside the near window (`doc/logic.rst`). The window comparator, the preset levels and the pulse-width timer are transistors in the whole deck, and the model bench takes their figures at each corner.

The transistor ring leads I by Q, so at the falling crossing of the I difference, which the loop holds, the held Q difference is about -0.26 V. The window takes ``near`` with the held Q difference negative. The osc bench prints the crossing that the loop holds, from the signs of gm and K_VCO, and the Q difference there, the crossing bench requires ``near`` at the stable crossing and none at the unstable one on the loaded ring's own samplers, the locked run of the whole deck reads ``near`` at each of its ten edges, and the model and the behavioural model take both signs from the benches. The whole deck locked from the lock row's start at tt and ff in 64 and 68 ns at the chord's codes, with ``near`` high on every edge after lock (`doc/datasheet.rst`). The jitter estimate's held decks now set every node at its snapshot voltage, which took the estimate from 2.37 to 1.30 ps at ff (`doc/noise.rst`).

`plots/lock_tt.png` shows the tt settling run and the model of the loop bench in CI at 3b197a3 (the CI at 6e2cfc2 gave the same lock time), `plots/tuning_tt.png` the tuning curves of `make tuning` at bf5656c, and `plots/phase_noise_tt.png` the jitter estimate at tt by source (`make noise-plot` at 8ddf5cf). `doc/crossings.rst` holds the crossings of the operating range. `doc/flow.rst` gives the logic's layout and `plots/logic_layout.png` the routed block of 8119d99, before the fractional path, and `doc/wireload.rst` every row at both wire loads (with the estimate of the jitter before the held decks were mended). `doc/power.rst` gives the power of each block at tt. `doc/dtc.rst` has the plan of the fractional mode and the second DTC, outside the chip and the sign-off, and the datasheet the fractional mode's model figures.

The model agreement is within the 10% goal at every corner. Goals beyond the rows that are not reached: jitter of 1.0 ps at the worst corner (1.19 ps at ff), I/Q within 1.5° (2.11° at ss), relock within 500 ns (920 ns at ff) and cold start within 2 µs (4116 ns at ss).

The whole `.ci/run` at 9fd5a58 took 108 minutes on a clean clone with an empty HOME, the sign-off run 6359 s of it (spec 5048 s, faults 1310 s) and 772 CPU-minutes by its `times`, over the 60 minutes and 440 CPU-minutes that the project keeps to and far from the 30 minutes that it aims at (`signoff/pending`, ci_time). Over its first 92 minutes /proc/stat showed the 8 cores 7.4 busy on average, so the run is bound by the CPU time of its benches and not by their order: alone at tt the loop bench takes about 60 CPU-minutes and the model bench 65, and each of the flow's two runs about 80. The whole run at 775547e took 87 minutes and counted 589 CPU-minutes, with a slower pump run and a detector sweep twice as long, and what made this run's count higher was not found. The runs at c34a68c and 074cc59 passed their time-outs.

`signoff/pending` lists every row and part that is not met or not built, and CI prints it before the sign-off run. The CI run at 9fd5a58 ended SIGNOFF OPEN, with frac_bandwidth_high open in the pending list, every other row met and every planted fault caught; the last run that ended SIGNOFF PASS was at 2de2bb3, before the model took the loop gain at lock from the top level. The CI at 6e2cfc2 ended SIGNOFF OPEN, because frac_spur then stood in the pending list with the first DTC's -34.9 dBc, and in each fault's run sign-off reported that nothing failed under that pending row, as a fault runs only its own row, while it still counted the fault as caught. The release check at f3c62cd, `signoff run signoff/obeliq.toml --release` on a clean clone, ended SIGNOFF PASS with all 24 spec items of that tree and all five faults, in 4613 s of wall time and 466 CPU-minutes. Only SIGNOFF PASS is signed off. The pending list holds the time of CI, the near window's centring against mismatch and the parts of the fractional mode that are not built, which the sign-off run does not judge.

## Use

Two commands set up and run everything on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the transistor loop at TT (4 GHz, lock from the lock row's start), prints its figures and draws the lock transient in `build/lock/tt/lock.png` |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/obeliq.toml` whole, then prints the sign-off run's wall time |

`.ci/run` installs the Debian packages that it needs and calls `make test`. Other targets run benches outside sign-off: `make logic` (builds the bring-up library, runs the logic's self-checking testbench and the reset test, and prints `failures` and `reset_unknowns`), `make model CORNER=ss` (block benches, the logic closed around that corner's model, bandwidth, peaking, relock_ns and cold_start_ns with their margins, and jitter_ps), `make iq CORNER=ss` (the I/Q bench over 30 seeds, error_deg and the buffer edges), `make window`, `make timer`, `make ring-start`, `make noise-plot`, `make power` (power of each block of the locked whole deck at tt, about 25 minutes), `make crossings` (outside CI, about 86 minutes with JOBS=4), `make flow` (the control logic through the kit's OpenROAD flow into `build/flow`, timed at the slow and fast corners, printing setup_slack_ps, hold_slack_ps and violations and drawing `plots/logic_layout.png`, about 35 minutes), `make wireload JOBS=3` (every gating row's bench at every corner with 0.30 fF on each local net, about 70 minutes; `REFERENCE=build/signoff/obeliq/spec/values.csv` adds a sign-off run's figures beside them), `make lock-deck CORNER=ss` (the lock row's start on the whole transistor deck, which the settling run stands in for, about an hour; its runs at tt, ss and ff are in `doc/datasheet.rst`), `make lock-plot` (the loop bench at tt, redrawing the committed `plots/lock_tt.png`), `make dtc CORNER=ss` (the second DTC at the trim that the logic's rule picks, every code on nominal devices and five seeds of 32 codes, not yet joined into the chip, `doc/dtc.rst`), `make dtc-seeds CORNER=ss` (all 30 seeds over every code), `make near-margin CORNER=ss` (gm's settled offset against the near window over 30 mismatch seeds, `doc/logic.rst`), `make detector-gain CORNER=ss` (the detector's slope and K_VCO at every divide's lock point on the top level's blocks, and the loop gain at lock over the model's, about 15 minutes), `make bringup`, `make synth`, `make osc CORNER=ss`, `make tuning`, `make ring-op`, `make deadzone`, `make lpf-preset` and `make divider`.

Every ngspice run of every bench, in sign-off or not, first takes one of as many slots as the machine has cores (`OBELIQ_NGSPICE_RUNS` sets another count), in the order in which the benches started and then in the order of their requests (`obeliq/slots.py`, slots under the system's temporary folder). Benches run together therefore share the cores, and the serial runs of the benches that started first are not held up behind the parallel runs of later ones.

`doc/behavioural.rst` describes the behavioural SystemVerilog model of the whole IP for SoC simulation (the RTL around a real-valued model of the analog blocks, `model/sv/`), which `make svmodel` checks against the phase-domain model on cold-start and relock time.

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, g++, OpenROAD with the kit's OpenROAD flow scripts in `$FLOW_HOME`, Python 3.11 with numpy, scipy, python-control, matplotlib, pytest, cocotb and klayout, and `signoff`, the sign-off tool of this machine. `signoff run` compares the locked limits in `signoff/obeliq.limits.toml` with `../shared/lock` where it exists, runs every bench at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `obeliq.sp` joining them, `wire.sp` with the wire load `cwire` |
| `benches/` | the osc, iq, model (`model_bench.py`) and loop benches run by sign-off, the whole deck (`deck.py`), the block figures, the settling and locked runs that the loop bench takes, the whole-deck lock, and the review benches |
| `benches/logic/` | the cocotb testbench of the logic closed around the model, the reset test, the synthesis check and their runner |
| `rtl/` | the control logic in SystemVerilog, top `obeliq_ctrl` |
| `flow/` | the logic's `config.mk` and SDC for the kit's OpenROAD flow scripts, and the sign-off timing script of the routed block |
| `bringup/` | the C bring-up library and its ctypes declarations |
| `obeliq/` | ngspice runs (`spice.py`), kit cells for ngspice (`kit.py`), the measurements (`measure.py`) and the phase-noise measurement (`noise.py`) |
| `model/` | the phase-domain model of the loop, the per-cycle chip model that the logic closes around, the gain rule and the output phase noise through the closed loop |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, the logic's reference and layout flow, the jitter estimate, the crossings, the wire-load study, design review and design failures |
| `tests/` | unit tests, `cases/` with the inputs that the project writes, `faults/` with the planted bugs |
| `plots/` | tuning curves and lock transient, with the runs that made them |
