# obeliq

obeliq is a 3.0 to 5.0 GHz clock multiplier with I and Q outputs for the core clock of a many-core accelerator, designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference samples the ring oscillator directly onto a hold capacitor, and a transconductor gated by a short pulse turns the held voltage into charge on a passive second-order filter, so no divider sits in the locked path. A frequency-locked helper loop of a CML divide-by-2, a counter, a tri-state PFD and a charge pump with a dead zone brings the ring into capture range and then stays idle. N = 12, 14, 16, 18 or 20 gives 3.0 to 5.0 GHz in 500 MHz steps, with a closed-loop bandwidth near 8 MHz.

```
ref_in ─ refbuf ─┬─ sampler (I) ─ hold ─ gm (trim g2..g0) ◄─ pulser ─┐
                 ├─ pulser                                          ├─ vctrl ─ lpf (R1 C1 ∥ C2, preset)
                 └─ pfd ◄─ counter ÷M ◄─ c2c ◄─ div2 ◄──┐           │
                     └─ cp (dead zone, enable, boost) ──┼───────────┘
vctrl, band b3..b0 ─ vco ─ I ─ sampler, div2, outbuf ─ clk_i, clk_ib
                           Q ─ sampler copy, div2 copy, outbuf ─ clk_q, clk_qb
```

## Results

RESULTS_TABLE

## Use

Two commands set up and run everything on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the transistor loop at TT (4 GHz, lock from the lock row's start), prints its figures and writes `plots/lock_tt.png` |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/obeliq.toml` whole |

`.ci/run` installs the Debian packages that it needs and calls `make test`. Other targets run the review benches outside sign-off: `make osc CORNER=ss`, `make model CORNER=ff`, `make tuning`, `make ring-op`, `make deadzone`, `make lpf-preset` and `make divider`.

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, python-control, matplotlib and pytest, and `signoff`, the sign-off tool of this machine. `signoff run` compares the locked limits in `signoff/obeliq.limits.toml` with `../shared/lock` where it exists, runs every bench at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `obeliq.sp` joining them, `wire.sp` with the wire load `cwire` |
| `benches/` | the osc, model and loop benches run by sign-off, and the review benches |
| `obeliq/` | ngspice runs (`spice.py`), kit cells for ngspice (`kit.py`) and the measurements (`measure.py`) |
| `model/` | the phase-domain model of the loop |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
| `plots/` | tuning curves and lock transient, with the runs that made them |
