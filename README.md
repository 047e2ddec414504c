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

Every figure comes from one whole `signoff run signoff/obeliq.toml` in CI at commit 68d1484 (a clean clone with an empty HOME, `.ci/run`, 3438 s of sign-off on 8 cores), on the schematic with 0.15 fF of estimated wire load on each local net. Nothing is drawn yet, so no figure comes from an extracted layout. "Transistors" means an ngspice run of the transistor blocks, "model" the per-cycle phase-domain model with gains from block benches at the same corner, and "model with logic" the RTL in Icarus closed around that model. The worst corner is named.

| row | limit | figure | source | state |
|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.55 GHz (ff, 125 °C) | transistors, osc bench | met |
| range_high | ≥ 5.0 GHz | 5.17 GHz (ss, 125 °C) | transistors, osc bench | met |
| band_overlap | ≥ 30% | 43.0% (ff, 125 °C) | transistors, osc bench | met |
| lock_tt | ≤ 160 ns | 64 ns | transistors, loop run at tt | met |
| lock | ≤ 160 ns | 80 ns (ff); tt 64, ss 64 | transistors, loop run | met |
| spur | ≤ -33 dBc | -51.4 dBc (ss) | transistors, loop run | met |
| power | ≤ 20 mW at tt | 0.99 mW | transistors, loop run | met |
| model_agreement | ≤ 20% | 16.8% (tt); ss 5.2%, ff 12.1% | model against transistors | met |
| bandwidth | 5 to 15 MHz | 7.41 to 11.97 MHz (ff, N = 20 and 14) | model, logic's own code | met |
| peaking | ≤ 1.5 dB | 0.45 dB (ff, N = 20) | model, logic's own code | met |
| relock | ≤ 1000 ns | 1148 ns (ss); tt 928, ff 720 | model with logic | missed at ss, pending |
| cold_start | ≤ 5000 ns | 4276 ns (ss); tt 3456, ff 3092 | model with logic | met |
| logic_bench | 0 | 0 failures | logic, cocotb in Icarus | met |
| logic_reset | 0 | 0 unknown outputs | logic, Icarus | met |
| gm_headroom (own row) | ≥ 0.8 | 0.92 (ss) | transistors, gm bench | met |
| iq_error | ≤ 4° | none | transistors | not built, pending |
| jitter | ≤ 4 ps rms (estimate) | none | model | not built, pending |
| setup_slack, hold_slack, route_violations | ≥ 0 ps, 0 | none | flow | not built, pending |
| pull_in (stretch) | ≤ 160 ns | 2.2 µs at ss, 6.2 µs at tt, not locked within 20 µs at ff | model | missed, gates nothing |
| relock_stretch | ≤ 500 ns | 1148 ns (ss) | model with logic | missed, gates nothing |
| jitter_stretch | 3 ps | none | model | not built |

The bandwidth and peaking rows use the trim code that the logic chose from its own counts (K_VCO of each divide and the pulse-width timer), with no corner figure in the choice. The earlier figures of these rows (5.31 to 10.07 MHz) used a code chosen from each corner's measured gm·Tp and rfactor. The goals beyond the rows are not reached: relock misses the 500 ns stretch at every corner (by 220 ns at ff), cold start misses 2 µs by 1.1 to 2.3 µs, and the bandwidth is inside 8 MHz ± 20% at 7 of the 15 divide and corner points, because adjacent codes of the 3-bit trim differ by 14 to 100%.

The lock rows start from band 3 (tt), 8 (ss) or 1 (ff) with C1 at its locked voltage, vctrl 10 mV above it at the first edge and the reference late, with the gm trim code that the logic's rule gives (3, 7 and 1). The runs start 91° (tt), 97° (ss) and 97° (ff) from the settled phase, a little beyond the row's 90°, because leakage into the filter adds to the static offset that the placement predicts (see `doc/failures.rst`). The transistor run holds the charge pump disabled. `plots/lock_tt.png` shows the tt lock from the loop bench of that run (transistors and model), and `plots/tuning_tt.png` the tt tuning curves from `make tuning` at commit f600700, whose ring is unchanged (transistors).

Relock misses at ss because the FLL with the present pump (46 µA, four times that as boost) is underdamped on the slow bands of ss and takes about 800 ns after the search. Three attempts at the hand-off rule are recorded in `doc/failures.rst`, with the pump that the emulation showed would close it.

`signoff/pending` lists every row and part that is not met or not built, and CI prints it before the sign-off run. The verdict of the run above is SIGNOFF OPEN: every failing item is on that list, and the planted logic bug was caught.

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
