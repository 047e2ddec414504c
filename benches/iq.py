#!/usr/bin/env python3
import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice

TARGET = 5e9
SEEDS = range(1, 31)
STEPS_PER_CYCLE = 100
SETTLE = 3e-9
WINDOW = 4e-9
SEARCH_SETTLE = 1.5e-9
SEARCH_WINDOW = 1.5e-9
VCTRL = (0.2, 0.375, 0.55)
BANDS = 16
REF_PERIOD = 4e-9
RAMP = 100e-12
# ngspice runs at once, each on one thread in its own folder
WORKERS = 3

# blocks whose devices get their own threshold draw, in the order of the draws
INSTANCES = (
    ("vco", "xring", "ip in qp qn vctrl b0 b1 b2 b3 en vddring vss"),
    ("sampler", "xsampi", "ip in clk hip hin vdd vss"),
    ("sampler", "xsampq", "qp qn clk hqp hqn vdd vss"),
    ("div2", "xdivi", "ip in dip din vdd vss"),
    ("div2", "xdivq", "qp qn dqp dqn vdd vss"),
    ("outbuf", "xouti", "ip in clk_i clk_ib vdd vss"),
    ("outbuf", "xoutq", "qp qn clk_q clk_qb vdd vss"),
)
OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")

# the ring starts from power-up with a small imbalance, as in the osc bench
START = ".ic v(ip)=0.05 v(in)=0"


def source_text():
    return spice.block_source(sorted({name for name, _, _ in INSTANCES}))


def blocks(seed, only=None):
    """Per-instance subcircuits and instance lines, drawn from the seed or nominal.

    only names the instances that keep their draws, the others are drawn and
    then zeroed, so a draw does not move when the set changes.
    """
    text = source_text()
    rng = None if seed is None else np.random.default_rng(seed)
    definitions, instances = [], []
    for block, instance, pins in INSTANCES:
        name = block
        if rng is not None:
            name = f"{block}_{instance}_seed{seed}"
            scale = 1.0 if only is None or instance in only else 0.0
            copy, _ = spice.mismatched(spice.subcircuit(text, block), name, rng, scale)
            definitions.append(copy)
        instances.append(f"{instance} {pins} {name}")
    return "".join(definitions), "\n".join(instances) + "\n"


def ring_deck(folder, band, vctrls, stop, seed=None, only=None):
    """The loaded ring with its I and Q outputs, one transient for every vctrl."""
    vdd = spice.corner_value("vdd")
    loads = "".join(f"xl{net} vss vnext {net} {net}_load BUFx4_ASAP7_75t_R\ncl{net} {net} vss 5f\n"
                    for net in OUTPUTS)
    definitions, instances = blocks(seed, only)
    bits = "".join(f"vb{bit} b{bit}s 0 {vdd * ((band >> bit) & 1)}\nrb{bit} b{bit}s b{bit} 1k\n"
                   for bit in range(4))
    step = 1 / (STEPS_PER_CYCLE * TARGET)
    runs = "".join(
        f"alterparam vc={vctrl}\nreset\n"
        f"tran {step / 2:.4g} {stop:.4g} 0 {step:.4g} uic\n"
        f"wrdata wave_{point}.txt v(clk_i,clk_ib) v(clk_q,clk_qb) v(ip,in) v(qp,qn) v(clk_i)\n"
        for point, vctrl in enumerate(vctrls)
    )
    return (
        f"loaded ring at band {band}, seed {seed}\n"
        + spice.header() + spice.netlist(folder, loads) + definitions + f"""
.param vc={vctrls[0]}
vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vnext vnext 0 {{vdd}}
vss vss 0 0
vring vdd vddring 0
ren vdd en 1k
{bits}rc vcs vctrl 1k
vc vcs 0 {{vc}}
vref refs vss pulse(0 {{vdd}} 0.5n 15p 15p 1.985n {REF_PERIOD})
rref refs clk 100
{instances}{loads}
{START}
.control
{runs}echo {spice.DONE}
.endc
.end
"""
    )


def run_ring(folder, band, vctrls, stop, seed=None, only=None):
    folder = Path(folder)
    spice.run(ring_deck(folder, band, vctrls, stop, seed, only), folder, "ring")
    waves = []
    for point in range(len(vctrls)):
        time, columns = spice.wrdata(folder / f"wave_{point}.txt")
        time, (out_i, out_q, ring_i, ring_q, clk_i) = distinct(time, columns)
        waves.append(dict(time=time, out_i=out_i, out_q=out_q, ring_i=ring_i, ring_q=ring_q, clk_i=clk_i))
    return waves


def distinct(time, columns):
    """Samples with increasing time only.

    wrdata prints time to six digits, so the steps that ngspice cuts to
    femtoseconds at a source's corner print as repeated times.
    """
    kept = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time[kept]) <= 0):
        raise spice.SimulationError("time runs backwards in a waveform")
    return time[kept], [column[kept] for column in columns]


def search_frequency(wave):
    """Ring frequency in the search window, zero when it runs too slowly to count."""
    late = wave["time"] >= SEARCH_SETTLE
    found = measure.edges(wave["time"][late], wave["ring_i"][late], 0.0, "rise")
    if found.size < 5:
        return 0.0
    return (found.size - 1) / (found[-1] - found[0])


def frequencies(folder, band, cache):
    if band not in cache:
        waves = run_ring(Path(folder) / f"band{band}", band, VCTRL, SEARCH_SETTLE + SEARCH_WINDOW)
        cache[band] = [search_frequency(wave) for wave in waves]
        print(f"band {band:2d}: {' '.join(f'{value / 1e9:.3f}' for value in cache[band])} GHz")
    return cache[band]


def search(folder):
    """Lowest band that reaches the target within its vctrl range, and vctrl on it."""
    cache = {}
    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if frequencies(folder, middle, cache)[-1] >= TARGET:
            high = middle
        else:
            low = middle + 1
    freq = frequencies(folder, low, cache)
    if freq[-1] < TARGET:
        return low, VCTRL[-1]
    if freq[0] > TARGET:
        return low, VCTRL[0]
    return low, float(np.interp(TARGET, freq, VCTRL))


def refbuf_deck(folder):
    """The reference buffer into the samplers' clocks, the pulser and the PFD.

    The run starts from power-up because the operating point of the
    flip-flops fails to converge at ff.
    """
    ref = f"pulse(0 {{vdd}} 0.5n 20p 20p {REF_PERIOD / 2 - 20e-12:.4g} {REF_PERIOD:.4g})"
    bench = f"""
vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vss vss 0 0
vcommon common 0 {{vdd*0.75}}
vref ref_source 0 {ref}
rref ref_source ref_in 50
xrefbuf ref_in ref vdd vss refbuf
xsampi common common ref hip hin vdd vss sampler
xsampq common common ref hqp hqn vdd vss sampler
xbias vmid bp bn vdd vss bias
xpulser ref pulse vdd vss bp pulser
xpfd ref vss up dn vdd vss pfd
cw_ref ref vss {{cwire}}
cw_pulse pulse vss {{cwire}}
"""
    stop = 1.25 * REF_PERIOD
    return (
        "reference buffer into its loads\n" + spice.header() + spice.netlist(folder, bench) + bench + f"""
.control
tran 0.25p {stop:.4g} 0 0.5p uic
wrdata refbuf.txt v(ref)
echo {spice.DONE}
.endc
.end
"""
    )


def refbuf_edges(folder):
    folder = Path(folder)
    spice.run(refbuf_deck(folder), folder, "refbuf")
    time, (ref,) = distinct(*spice.wrdata(folder / "refbuf.txt"))
    return measure.transition_times(time, ref, start=REF_PERIOD / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--seeds", type=int, nargs="*", help="run only these seeds")
    parser.add_argument("--only", nargs="*", choices=[instance for _, instance, _ in INSTANCES],
                        help="keep the draws of these instances only")
    parser.add_argument("--band", type=int, help="skip the search and run this band")
    parser.add_argument("--vctrl", type=float, help="vctrl with --band")
    args = parser.parse_args()
    if (args.band is None) != (args.vctrl is None):
        parser.error("--band and --vctrl go together")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = clock.monotonic()

    if args.band is None:
        band, vctrl = search(folder / "search")
    else:
        band, vctrl = args.band, args.vctrl
    stop = SETTLE + WINDOW
    seeds = list(SEEDS) if args.seeds is None else args.seeds

    # the nominal ring, the reference buffer and the seeds are independent runs
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal = pool.submit(run_ring, folder / "nominal", band, [vctrl], stop)
        refbuf = pool.submit(refbuf_edges, folder / "refbuf")
        drawn = [pool.submit(run_ring, folder / f"seed{seed}", band, [vctrl], stop, seed, args.only) for seed in seeds]
    nominal = nominal.result()[0]
    freq = measure.frequency(nominal["time"], nominal["ring_i"], settle=SETTLE, level=0.0)
    rise, fall = measure.transition_times(nominal["time"], nominal["clk_i"], start=SETTLE)
    nominal_error = measure.iq_error(nominal["time"], nominal["out_i"], nominal["out_q"], start=SETTLE)
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")
    print(f"freq_ghz = {freq / 1e9:.4f}")
    print(f"nominal_error_deg = {nominal_error:.3f}")
    print(f"outbuf_rise_ps = {rise * 1e12:.2f}")
    print(f"outbuf_fall_ps = {fall * 1e12:.2f}")

    rise, fall = refbuf.result()
    print(f"refbuf_rise_ps = {rise * 1e12:.2f}")
    print(f"refbuf_fall_ps = {fall * 1e12:.2f}")

    errors, ring_errors = [], []
    for seed, future in zip(seeds, drawn):
        wave = future.result()[0]
        errors.append(measure.iq_error(wave["time"], wave["out_i"], wave["out_q"], start=SETTLE))
        ring_errors.append(measure.iq_error(wave["time"], wave["ring_i"], wave["ring_q"], start=SETTLE))
        print(f"seed {seed:2d}: outputs {errors[-1]:.3f} deg, ring {ring_errors[-1]:.3f} deg")

    seed, error = measure.worst_seed(seeds, errors)
    print(f"error_deg = {error:.3f}")
    print(f"error_mean_deg = {np.mean(errors):.3f}")
    print(f"worst_seed = {seed}")
    print(f"ring_error_deg = {measure.worst_seed(seeds, ring_errors)[1]:.3f}")
    print(f"runtime_s = {clock.monotonic() - began:.0f}")


if __name__ == "__main__":
    spice.entry("iq", main)
