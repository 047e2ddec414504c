# obeliq

obeliq is a 3.0 to 5.0 GHz clock multiplier with I and Q outputs for the core clock of a many-core accelerator, designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference samples the ring oscillator directly onto a hold capacitor, and a transconductor gated by a short pulse turns the held voltage into charge on a passive second-order filter, so no divider sits in the locked path. A frequency-locked helper loop of a CML divide-by-2, a counter, a tri-state PFD and a charge pump with a dead zone brings the ring into capture range and then stays armed in a wide dead zone. Control logic on the reference clock calibrates the bands and the loop gain, sequences start-up, hand-off, lock detection and divide changes, and sits behind an APB register block with a C bring-up library. N = 12, 14, 16, 18 or 20 gives 3.0 to 5.0 GHz in 500 MHz steps, with a closed-loop bandwidth near 9 MHz.

```
ref_in ─ refbuf ─┬─ sampler (I) ─ hold ─┬─ gm (trim g) ◄─ pulser ─┐
                 ├─ pulser              └─ window ─ near          ├─ vctrl ─ lpf (R1 C1 ∥ C2, preset to pl)
                 └─ pfd ◄─ counter ÷M ◄─ c2c ◄─ div2 ◄──┐          │
                     └─ cp (dead zone, boost) ──────────┼──────────┘
vctrl, band ─ vco ─ I ─ sampler, div2, outbuf ─ clk_i, clk_ib
                    Q ─ sampler, div2 copy, outbuf ─ clk_q, clk_qb
obeliq_ctrl (ref domain) ─ band, M, g, pl, preset, fll_en, dz_sel, ss_en, vco_en, rstn, tp_run
                         ◄ dclk count, near, upq/dnq flags, tp_trip; APB on pclk, irq
```

The window comparator, the preset level select and the pulse-width timer exist in the model and the logic but not yet as transistors (see `signoff/pending`).

## Results

Every figure comes from one whole `signoff run signoff/obeliq.toml` in CI at commit f600700 (a clean clone, `.ci/run`, 43 minutes of sign-off on 8 cores), on the schematic with 0.15 fF of estimated wire load on each local net. Nothing is drawn yet, so no figure comes from an extracted layout. "Transistors" means an ngspice run of the transistor blocks, and "model" means the per-cycle phase-domain model with gains from block benches at the same corner. The worst corner is named.

| row | limit | figure | source | state |
|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.55 GHz (ff, 125 °C) | transistors, osc bench | met |
| range_high | ≥ 5.0 GHz | 5.17 GHz (ss, 125 °C) | transistors, osc bench | met |
| band_overlap | ≥ 30% | 43.0% (ff, 125 °C) | transistors, osc bench | met |
| lock_tt | ≤ 160 ns | 92 ns | transistors, loop run at tt | met |
| lock | ≤ 160 ns | 92 ns (tt); ss 80, ff 80 | transistors, loop run | met |
| spur | ≤ -33 dBc | -51.1 dBc (ss) | transistors, loop run | met |
| power | ≤ 20 mW at tt | 0.99 mW | transistors, loop run | met |
| model_agreement | ≤ 20% | 18.7% (tt); ss 6.2%, ff 12.1% | model against transistors | met |
| bandwidth | 5 to 15 MHz | 5.31 to 10.07 MHz (ff, N = 12 and 18) | model | met |
| peaking | ≤ 1.5 dB | 0.59 dB (ff, N = 12) | model | met |
| gm_headroom (own row) | ≥ 0.8 | 0.92 (ss) | transistors, gm bench | met |
| iq_error | ≤ 4° | none | transistors | not built, pending |
| jitter | ≤ 4 ps rms (estimate) | none | model | not built, pending |
| relock | ≤ 1000 ns | none | model with logic | not built, pending |
| cold_start | ≤ 5000 ns | none | model with logic | not built, pending |
| logic_bench, logic_reset | 0 | none | logic | not built, pending |
| setup_slack, hold_slack, route_violations | ≥ 0 ps, 0 | none | flow | not built, pending |
| pull_in (stretch) | ≤ 160 ns | 2.5 µs at ss, 10.7 µs at tt, not locked within 20 µs at ff | model | missed, gates nothing |
| jitter_stretch, relock_stretch | 3 ps, 500 ns | none | model | not built |

The lock rows start from band 3 (tt), 8 (ss) or 1 (ff) with C1 at its locked voltage, vctrl 10 mV above it at the first edge and the reference late. The runs start 92° (tt), 98° (ss) and 97° (ff) from the settled phase, a little beyond the row's 90°, because leakage into the filter adds to the static offset that the placement predicts (see `doc/failures.rst`). `plots/lock_tt.png` shows the tt lock from the loop bench of that run (transistors and model), and `plots/tuning_tt.png` the tt tuning curves from `make tuning` at the same commit (transistors).

`signoff/pending` lists every row and part that is not met or not built, and CI prints it before the sign-off run. The verdict of the run above is SIGNOFF OPEN: every failing item is on that list.

## Use

Two commands set up and run everything on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the transistor loop at TT (4 GHz, lock from the lock row's start), prints its figures and writes `plots/lock_tt.png` |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/obeliq.toml` whole, then prints the sign-off run's wall time |

`.ci/run` installs the Debian packages that it needs and calls `make test`. Other targets run benches outside sign-off: `make logic` (builds the bring-up library, runs the logic's self-checking testbench and the reset test, and prints `failures` and `reset_unknowns`), `make model CORNER=ss` (block benches, the logic closed around that corner's model, bandwidth, peaking, relock_ns and cold_start_ns with their margins), `make bringup`, `make synth`, `make osc CORNER=ss`, `make tuning`, `make ring-op`, `make deadzone`, `make lpf-preset` and `make divider`.

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, g++, Python 3.11 with numpy, scipy, python-control, matplotlib, pytest and cocotb, and `signoff`, the sign-off tool of this machine. `signoff run` compares the locked limits in `signoff/obeliq.limits.toml` with `../shared/lock` where it exists, runs every bench at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `obeliq.sp` joining them, `wire.sp` with the wire load `cwire` |
| `benches/` | the osc, model and loop benches run by sign-off, and the review benches |
| `benches/logic/` | the cocotb testbench of the logic closed around the model, the reset test, the synthesis check and their runner |
| `rtl/` | the control logic in SystemVerilog, top `obeliq_ctrl` |
| `bringup/` | the C bring-up library and its ctypes declarations |
| `obeliq/` | ngspice runs (`spice.py`), kit cells for ngspice (`kit.py`) and the measurements (`measure.py`) |
| `model/` | the phase-domain model of the loop, the per-cycle chip model that the logic closes around, and the gain rule |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, the logic's reference, design review and design failures |
| `tests/` | unit tests, `cases/` with the inputs that the project writes, `faults/` with the planted bugs |
| `plots/` | tuning curves and lock transient, with the runs that made them |
