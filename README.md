# obeliq

obeliq is a 3.0 to 5.0 GHz clock multiplier with I and Q outputs for the core clock of a many-core accelerator, designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference samples the ring oscillator directly onto a hold capacitor, and a transconductor gated by a short pulse turns the held voltage into charge on a passive second-order filter, so no divider sits in the locked path. A frequency-locked helper loop of a CML divide-by-2, a counter, a tri-state PFD and a charge pump with a dead zone brings the ring into capture range and then stays armed in a wide dead zone. Control logic on the reference clock calibrates the bands and the loop gain, sequences start-up, hand-off, lock detection and divide changes, and sits behind an APB register block with a C bring-up library. N = 12, 14, 16, 18 or 20 gives 3.0 to 5.0 GHz in 500 MHz steps, with a closed-loop bandwidth near 9 MHz.

```
ref_in ─ refbuf ─┬─ sampler (I) ─ hold ─┬─ gm (trim g) ◄─ pulser ─┐
                 ├─ pulser              └─ window ─ near          ├─ vctrl ─ lpf (R1 C1 ∥ C2, preset to pl)
                 └─ pfd ◄─ counter ÷M ◄─ c2c ◄─ div2 ◄──┐          │
                     └─ cp (dead zone, boost) ──────────┼──────────┘
vctrl, band ─ vco ─ I ─ sampler, div2, outbuf ─ clk_i, clk_ib
                    Q ─ sampler, div2 copy, outbuf ─ clk_q, clk_qb
obeliq_ctrl (ref domain) ─ band, M, g, ps, pl, preset, fll_en, dz_sel, boost_en, ss_en, vco_en, rstn, tp_run
                         ◄ dclk count, near, upq/dnq flags, tp_trip; APB on pclk, irq
```

## Results

The figures come from the runs named in the table, on the schematic with 0.15 fF of estimated wire load on each local net. Nothing is drawn, so no figure comes from an extracted layout. "Transistors" means an ngspice run of the transistor blocks, "model" the per-cycle phase-domain model with gains from block benches at the same corner, "model with logic" the RTL in Icarus closed around that model, and "estimate" the jitter estimate of `doc/noise.rst`. The worst corner is named. "CI" is the whole `signoff run signoff/obeliq.toml` of `.ci/run` on a clean clone of commit 869389a with an empty HOME, on this machine's 8 cores with nothing else running: the spec phase took 2586 s and the fault phase 1592 s, the sign-off 4178 s of wall time and 454 CPU-minutes, and the whole `.ci/run` 4210 s (70.2 minutes). Every figure of that run equals the CI at c8d858d but the model agreement, whose settling run now takes longer steps away from the reference edges (`doc/failures.rst`). The flow rows come from the flow bench in that run, which gave the figures of `make flow` at 8119d99 exactly.

| row | limit | figure | source and run | state |
|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.54 GHz (ff, 125 °C) | transistors, osc bench, CI | met |
| range_high | ≥ 5.0 GHz | 5.30 GHz (ss, 125 °C) | transistors, osc bench, CI | met |
| band_overlap | ≥ 30% | 41.8% (ff, 125 °C) | transistors, osc bench, CI | met |
| lock_tt | ≤ 160 ns | 64 ns | transistors (settling run), loop bench, CI | met |
| lock | ≤ 160 ns | 68 ns (ff); tt 64, ss 48 | transistors (settling run), loop bench, CI | met |
| spur | ≤ -33 dBc | -71.5 dBc (ff); tt -77.1, ss -72.7 | transistors, locked run, CI | met |
| power | ≤ 20 mW at tt | 2.29 mW | transistors, locked run, CI | met |
| model_agreement | ≤ 20% | 6.34% (ff); tt 3.55%, ss 0.78% | model with the gm charge characteristic against the settling run, CI | met |
| iq_error | ≤ 4° | 2.11° (ss); tt 2.04°, ff 2.10° | transistors, iq bench, 30 seeds, CI | met |
| jitter | ≤ 4 ps rms | 2.37 ps (ff); tt 1.71, ss 1.31 | estimate, model bench, CI | met |
| bandwidth | 5 to 15 MHz | 6.18 to 11.96 MHz (ff); tt 8.33 to 10.16, ss 9.33 to 11.70 | model, logic's own code, CI | met |
| peaking | ≤ 1.5 dB | 0.52 dB (ff); tt 0.29, ss 0.21 | model, logic's own code, CI | met |
| relock | ≤ 1000 ns | 732 ns (ff); tt 632, ss 648 | model with logic, worst over first lags of 0.1 to 0.7 ns, CI | met |
| cold_start | ≤ 5000 ns | 3932 ns (ss); tt 3268, ff 3444 | model with logic, CI | met |
| logic_bench | 0 | 0 failures, 0 listed misses | logic, cocotb in Icarus, CI | met |
| logic_reset | 0 | 0 unknown outputs | logic, Icarus, CI | met |
| locked_count (own row) | 16 | 16 at every corner | transistors, locked run, CI | met |
| locked_correction (own row) | 0.5 to 2.0 | 0.84 (ff); tt 0.91, ss 0.96 | transistors, locked run against the block figures, CI | met |
| cp_leakage (own row) | ≤ 10 nA | 4.95 nA (ss); tt 0.87, ff 1.18 | transistors, pump bench in the model bench, CI | met |
| acquire_margin (own row) | ≥ 1.2 | 1.355 (tt); ss 1.358, ff 1.356 | transistors, pump bench in the model bench, CI | met |
| gm_headroom (own row) | ≥ 0.8 | 0.92 (ss); tt 0.98, ff 0.99 | transistors, gm bench, CI | met |
| setup_slack | ≥ 0 ps | 17.8 ps (slow); fast 170.9 | flow bench (kit's OpenROAD flow, OpenSTA on the routed block at the required rates), CI | met |
| hold_slack | ≥ 0 ps | 19.4 ps (fast); slow 47.0 | flow bench, CI | met |
| route_violations | 0 | 0 DRC, 0 antenna | flow bench, CI | met |
| pull_in (stretch) | ≤ 160 ns | 2.4 µs at ss, 9.5 µs at tt, not locked within 20 µs at ff | model, CI | missed, gates nothing |
| relock_stretch | ≤ 500 ns | 732 ns (ff) | model with logic, CI | missed, gates nothing |
| jitter_stretch | ≤ 3 ps | 2.37 ps (ff) | estimate, CI | met, gates nothing |
| jitter_goal (own stretch) | ≤ 1.0 ps | 2.37 ps (ff) | estimate, CI | missed, gates nothing |

The ring core is sixteen times the first cut, with a long input pair, for phase noise (`doc/datasheet.rst`). The lock rows run with the charge pump armed in its locked zone and the counter released so that the divided edge lands inside the zone, and the loop bench prints the pump's charge and the count of qualified pulses over the locked part (at most 1.4 aC at ss and no qualified pulse at any corner). The model compared with the transistors takes the detector's gm charge characteristic measured on the whole deck's ring, which carries gm's compression. The FLL's pump is scaled by a code that the logic sets from its own counts, a divide change presets the filter to a level predicted from the cold-start counts and holds C1 there through the pull-in, and the logic proves gm with a pump kick before its first lock flag, repeated up to three times while the phase stays inside the near window (`doc/logic.rst`). The window comparator, the preset levels and the pulse-width timer are transistors in the whole deck, and the model bench takes their figures at each corner. `plots/lock_tt.png` shows the tt settling run and the model of the loop bench in CI at 3b197a3 (the CI at b85baa1 gave the same lock time), `plots/tuning_tt.png` the tuning curves of `make tuning` at bf5656c, and `plots/phase_noise_tt.png` the jitter estimate at tt by source (model bench at 30dfc9c). `doc/crossings.rst` holds the crossings of the operating range. `doc/flow.rst` gives the logic's layout and `plots/logic_layout.png` the routed block, and `doc/wireload.rst` every row at both wire loads. `doc/power.rst` gives the power of each block at tt.

The model agreement is within the 10% goal at every corner. Goals beyond the rows that are not reached: jitter of 1.0 ps at the worst corner (2.37 ps at ff), I/Q within 1.5° (2.11° at ss), relock within 500 ns (732 ns at ff) and cold start within 2 µs (3932 ns at ss).

The whole CI run took 70.2 minutes, over the 60 minutes that the project keeps to and far from the 30 minutes that it aims at (`signoff/pending`, ci_time). The loop bench took 34 to 36 minutes a corner, the flow bench 30, the model bench 20 to 21, the iq bench 8 to 9 and the osc bench 3 to 6, with eight bench jobs at once on the 8 cores. The settling run now takes its longer steps away from the reference edges and is no longer the loop bench's long pole. The locked run, ten reference cycles of the whole transistor deck at the 2.5 ps step that the transistor ring needs, takes about 15 minutes after a lock search and placements of about 9, so the bench stays over the 20 minutes asked (`doc/failures.rst`, five attempts). The sign-off starts its jobs in the order of the specification's rows, so the flow bench started 13 minutes into the spec phase and ended it. The fault phase took 1592 s, most of it the planted pulser slip's model bench at three corners and the constraint slip's whole flow.

`signoff/pending` lists every row and part that is not met or not built, and CI prints it before the sign-off run. The CI run above ended SIGNOFF PASS: the spec check passed all 24 items and the fault check caught all five planted faults. The release check, `signoff run signoff/obeliq.toml --release` on a clean clone of f3c62cd, ended SIGNOFF PASS as well, with all 24 spec items and all five faults passed, in 4613 s of wall time (spec 2982 s, faults 1631 s) and 466 CPU-minutes. Only SIGNOFF PASS is signed off. The time of CI is the one item left in `signoff/pending`, which the sign-off run does not judge.

## Use

Two commands set up and run everything on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the transistor loop at TT (4 GHz, lock from the lock row's start), prints its figures and draws the lock transient in `build/lock/tt/lock.png` |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/obeliq.toml` whole, then prints the sign-off run's wall time |

`.ci/run` installs the Debian packages that it needs and calls `make test`. Other targets run benches outside sign-off: `make logic` (builds the bring-up library, runs the logic's self-checking testbench and the reset test, and prints `failures` and `reset_unknowns`), `make model CORNER=ss` (block benches, the logic closed around that corner's model, bandwidth, peaking, relock_ns and cold_start_ns with their margins, and jitter_ps), `make iq CORNER=ss` (the I/Q bench over 30 seeds, error_deg and the buffer edges), `make window`, `make timer`, `make ring-start`, `make noise-plot`, `make power` (power of each block of the locked whole deck at tt, about 25 minutes), `make crossings` (outside CI, about 86 minutes with JOBS=4), `make flow` (the control logic through the kit's OpenROAD flow into `build/flow`, timed at the slow and fast corners, printing setup_slack_ps, hold_slack_ps and violations and drawing `plots/logic_layout.png`, about 35 minutes), `make wireload JOBS=3` (every gating row's bench at every corner with 0.30 fF on each local net, about 70 minutes; `REFERENCE=build/signoff/obeliq/spec/values.csv` adds a sign-off run's figures beside them), `make lock-deck CORNER=ss` (the lock row's start on the whole transistor deck, which the settling run stands in for, about an hour; its run at ss is in `doc/datasheet.rst`), `make bringup`, `make synth`, `make osc CORNER=ss`, `make tuning`, `make ring-op`, `make deadzone`, `make lpf-preset` and `make divider`.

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
