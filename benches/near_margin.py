#!/usr/bin/env python3
"""Margin of the near window about the held I difference at lock, over fixed threshold draws of gm and the window.

    python3 benches/near_margin.py [FOLDER] [--seeds S ...] [--nominal]
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import window  # noqa: E402
from obeliq import measure, spice  # noqa: E402

SEEDS = range(1, 31)
# blocks whose devices get their own threshold draw, in the order of the draws
BLOCKS = ("gm", "window")
WORKERS = 2

DIVIDE = 16
F_REF = 250e6
COMMON_MODE = window.COMMON_MODE
# the held Q difference at the stable crossing of the locked ring
QUADRATURE_V = -0.25
# gm runs at the gain rule's trim code for N = 16 at each corner, into the middle of the tuning range
GAIN_CODE = {"tt": 2, "ss": 6, "ff": 1}
VOUT = 0.375

# gm charge runs: one held difference a reference cycle. It changes 3 ns after each edge, clear of the clock's
# edges, because a step at the falling edge stopped seeds 2, 3 and others on their time step at tt
GM_PERIOD = 4e-9
GM_FIRST_EDGE = 1.5e-9
GM_CHANGE = 3e-9
GM_HELD = (-0.36, -0.24, -0.12, 0.0, 0.12, 0.24, 0.36)
# at ff -40 C a step of 5 ps stops on the clock edge, so a stopped run is repeated with 2 ps, then with gear
GM_STEPS = ((5e-12, False), (2e-12, False), (2e-12, True))

# window runs: a coarse sweep through the whole window, then finer ones inside the step where near falls. The
# comparators are clocked at 1 GHz as in the window bench; at 2 GHz both edges came out 2.5 mV wider at tt
WINDOW_PERIOD = 1e-9
WINDOW_FIRST_FALL = 1e-9
WINDOW_SKIPPED = 1
# the coarse step is under the narrowest drawn window at tt (60 mV)
COARSE = tuple(np.round(np.arange(-0.30, 0.3001, 0.04), 4))
REFINE_STEPS = (4, 2)
WINDOW_MAX_STEP = 3e-12
# a stiff source, as in the window bench; through 1 kohm the comparators' kickback put both edges 5 mV further out
SOURCE_OHMS = 10

# held-difference noise at lock: the jitter estimate (ps rms, BSIM-CMG default noise parameters) and the locked
# ring's amplitude (V) at 4 GHz of each corner, with the sampler's kT/C added
NOISE = {"tt": (1.16, 0.280), "ss": (1.10, 0.282), "ff": (1.30, 0.273)}
HOLD_CAPACITANCE = 3.5e-15
BOLTZMANN = 1.380649e-23
LOCK_CYCLES = 256
SIGMA_LIMIT = 6.0


def source_text():
    return spice.block_source(BLOCKS)


def blocks(seed):
    """Subcircuit copies with the seed's threshold draws and their names, or the nominal blocks for seed None.

    The window's kit cells (clock inverter, decode, set-reset latches and
    the AND gate) keep their nominal thresholds.
    """
    if seed is None:
        return "", {block: block for block in BLOCKS}
    text = source_text()
    rng = np.random.default_rng(seed)
    definitions, names = [], {}
    for block in BLOCKS:
        names[block] = f"{block}_seed{seed}"
        copy, _ = spice.mismatched(spice.subcircuit(text, block), names[block], rng, nested=True)
        definitions.append(copy)
    return "".join(definitions), names


def stepped(times, values, common, sign, settle=20e-12):
    """PWL text of one held node: common plus sign times half of each value, each from its time on."""
    points = [f"0 {common + sign * values[0] / 2:.6f}"]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{time:.6e} {common + sign * before / 2:.6f} "
                      f"{time + settle:.6e} {common + sign * after / 2:.6f}")
    return "pwl(" + " ".join(points) + ")"


def held_pair(name, plus, minus, times, values, common=COMMON_MODE):
    """Sources of a held difference through the bench's source resistance."""
    return (f"vs{name}p s{name}p 0 {stepped(times, values, common, 1)}\nrs{name}p s{name}p {plus} {SOURCE_OHMS}\n"
            f"vs{name}n s{name}n 0 {stepped(times, values, common, -1)}\nrs{name}n s{name}n {minus} {SOURCE_OHMS}\n")


# gm's input offset

def gm_deck(folder, seed, code, vout=VOUT, max_step=GM_STEPS[0][0], gear=False):
    definitions, names = blocks(seed)
    changes = [0.0] + [GM_FIRST_EDGE + GM_CHANGE + GM_PERIOD * index for index in range(1, len(GM_HELD))]
    stop = GM_FIRST_EDGE + GM_CHANGE + GM_PERIOD * len(GM_HELD)
    trims = "".join(f"vtrim{bit} trimsource{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
                    f"rtrim{bit} trimsource{bit} g{bit} 1k\n" for bit in range(3))
    return (f"gm charge per pulse, seed {seed}, code {code}\n" + spice.header() + (spice.GEAR if gear else "")
            + spice.netlist(folder) + definitions + f"""
vdd vdd 0 pwl 0 0 0.2n {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} {GM_FIRST_EDGE} 15p 15p {GM_PERIOD / 2 - 15e-12:.4e} {GM_PERIOD})
rclock clocksource clk 100
xbias vmid bp bn vdd 0 bias
xpulser clk pulse vdd 0 bp pulser
{held_pair("held", "hp", "hn", changes, GM_HELD)}{trims}vout out 0 {vout}
xgm hp hn pulse g0 g1 g2 out vdd 0 bn {names["gm"]}
.tran 0.5p {stop:.4e} 0 {max_step:.3g} uic
.control
run
wrdata gm.txt i(vout)
echo {spice.DONE}
.endc
.end
""")


def cycle_charges(time, current, starts, period):
    """Charge of each cycle from its start, one value a start."""
    charges = []
    for start in starts:
        inside = (time >= start) & (time < start + period)
        if np.count_nonzero(inside) < 2 or time[-1] < start + period - 20e-12:
            raise spice.SimulationError(f"the record does not cover the cycle from {start * 1e9:.2f} ns")
        # vout's branch current is the current delivered into out
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return np.array(charges)


def charge_zero(held, charges):
    """Held difference at which the charge per pulse is zero, from charges at rising held differences.

    The charge must change sign exactly once over the held values. The
    cubic through the two points either side of the sign change (fewer at
    the ends of the sweep) is solved inside the step where it changes.
    """
    held = measure._increasing("held", measure._array("held", held, least=2))
    charges = measure._array("charges", charges, least=2)
    if charges.size != held.size:
        raise ValueError(f"{charges.size} charges against {held.size} held values")
    negative = charges < 0
    changes = np.nonzero(negative[1:] != negative[:-1])[0]
    if changes.size != 1:
        raise ValueError(f"the charge changes sign {changes.size} times over the held sweep, not once")
    index = changes[0]
    low, high = held[index], held[index + 1]
    near = slice(max(0, index - 1), min(held.size, index + 3))
    scale = max(abs(held[0]), abs(held[-1]))
    fit = np.polyfit(held[near] / scale, charges[near], held[near].size - 1)
    slack = 1e-9 * (high - low)
    inside = [root.real * scale for root in np.roots(fit)
              if abs(root.imag) < 1e-9 and low - slack <= root.real * scale <= high + slack]
    if len(inside) != 1:
        raise ValueError(f"the fitted charge has {len(inside)} zeros between {low} and {high} V, not one")
    return float(inside[0])


def gm_offset(folder, seed, code):
    folder = Path(folder)
    spice.run_in_turn(folder, "gm", GM_STEPS,
                      lambda setting: spice.run(gm_deck(folder, seed, code, max_step=setting[0], gear=setting[1]),
                                                folder, "gm"),
                      label=lambda setting: f"{setting[0] * 1e12:.0f}ps_{'gear' if setting[1] else 'trap'}",
                      stops=spice.stopped_on_step)
    time, (current,) = spice.wrdata(folder / "gm.txt")
    starts = GM_FIRST_EDGE + GM_CHANGE + GM_PERIOD * np.arange(len(GM_HELD))
    return charge_zero(GM_HELD, cycle_charges(time, current, starts, GM_PERIOD))


# window edges

def window_falls(count):
    """Falling reference edges of a run with count decisions after the skipped ones."""
    return WINDOW_FIRST_FALL + WINDOW_PERIOD * np.arange(WINDOW_SKIPPED + count)


def ladder_levels(text, vdd, divide=DIVIDE):
    """DC voltage of each node of the window's threshold ladder, and of rp and rn at a divide.

    The ladder is a chain of resistors from vdd to vss, and the select
    switches carry no DC current, so rp and rn sit at their taps.
    """
    block = spice.subcircuit(text, "window")
    links = {}
    for line in block.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or fields[0][0].lower() != "r":
            continue
        value = re.fullmatch(r"\{?([\d.]+)(k?)(\*rfactor)?\}?", fields[3], re.I)
        if not value:
            raise ValueError(f"ladder resistor value not read: {line}")
        ohms = float(value.group(1)) * (1e3 if value.group(2) else 1.0)
        for node, other in ((fields[1], fields[2]), (fields[2], fields[1])):
            links.setdefault(node, []).append((other, ohms))
    chain, resistances, node = ["vdd"], [], "vdd"
    while node != "vss":
        onward = [(other, ohms) for other, ohms in links.get(node, []) if other not in chain]
        if len(onward) != 1 or node != "vdd" and len(links[node]) != 2:
            raise ValueError(f"the ladder is not a single chain at {node}")
        node, ohms = onward[0]
        chain.append(node)
        resistances.append(ohms)
    below = np.concatenate((np.cumsum(resistances[::-1])[::-1], [0.0]))
    levels = {name: vdd * value / below[0] for name, value in zip(chain, below)}
    for side in ("p", "n"):
        tap = re.search(rf"^Nsel{side}{divide // 2}\s+(\S+)\s+\S+\s+r{side}\s", block, re.M | re.I)
        if not tap or tap.group(1) not in levels:
            raise ValueError(f"no ladder tap for r{side} at N = {divide}")
        levels[f"r{side}"] = levels[tap.group(1)]
    del levels["vdd"], levels["vss"]
    return levels


def window_deck(folder, seed, upper_values, lower_values, gear=False):
    """The seed's window twice: the upper edge sweeps hp - hn upward, the lower edge the same with hp and hn swapped.

    Each held value is set just after the reference rises, so it is still
    when the comparators decide on the next falling edge.
    """
    if len(upper_values) != len(lower_values):
        raise ValueError("the two sweeps need the same number of decisions")
    definitions, names = blocks(seed)
    falls = window_falls(len(upper_values))
    changes = [0.0] + list(falls[1:] - WINDOW_PERIOD / 2 + 30e-12)
    upper = [upper_values[0]] * WINDOW_SKIPPED + list(upper_values)
    lower = [lower_values[0]] * WINDOW_SKIPPED + list(lower_values)
    modulus = "".join(f"vm{bit} m{bit} 0 {{{((DIVIDE // 2) >> bit) & 1}*vdd}}\n" for bit in range(4))
    latches = " ".join(f"v(x{name}.q{edge})=0 v(x{name}.qb{edge})={{vdd}}" for name in ("upper", "lower")
                       for edge in "ulq")
    levels = ladder_levels(source_text(), spice.corner_value("vdd"))
    ladder = " ".join(f"v(x{name}.{node})={value:.6f}" for name in ("upper", "lower") for node, value in levels.items())
    stop = falls[-1] + WINDOW_PERIOD
    return (f"window edges, seed {seed}\n" + spice.header() + (spice.GEAR if gear else "")
            + spice.netlist(folder) + definitions + f"""
vdd vdd 0 {{vdd}}
* ref starts high, so the comparators start in reset
vref refsource 0 pulse({{vdd}} 0 {WINDOW_FIRST_FALL} 20p 20p {WINDOW_PERIOD / 2 - 20e-12:.4e} {WINDOW_PERIOD})
rref refsource ref 100
{modulus}{held_pair("quadrature", "hqp", "hqn", [0.0], [QUADRATURE_V])}\
{held_pair("upper", "hpu", "hnu", changes, upper)}{held_pair("lower", "hnl", "hpl", changes, lower)}\
xupper hpu hnu hqp hqn ref m0 m1 m2 m3 nearu vdd 0 {names["window"]}
xlower hpl hnl hqp hqn ref m0 m1 m2 m3 nearl vdd 0 {names["window"]}
* the set-reset latches have a balanced operating point that ngspice cannot leave
.ic {latches}
* rp and rn hold 20 fF each and take about 5 ns to settle from rest at ss, so the ladder starts at its DC levels
.ic {ladder}
.tran 1p {stop:.5e} 0 {WINDOW_MAX_STEP} uic
.control
run
wrdata window.txt v(nearu) v(nearl)
echo {spice.DONE}
.endc
.end
""")


def window_run(folder, seed, upper_values, lower_values):
    """near of each sweep at each of its decisions."""
    folder = Path(folder)
    spice.run_in_turn(folder, "window", (False, True),
                      lambda gear: spice.run(window_deck(folder, seed, upper_values, lower_values, gear), folder,
                                             "window"),
                      label=lambda gear: "gear" if gear else "trap", stops=spice.stopped_on_step)
    time, columns = spice.wrdata(folder / "window.txt")
    if len(columns) != 2:
        raise spice.SimulationError(f"the window run wrote {len(columns)} columns, not 2")
    # near holds each decision until the next falling edge
    read = window_falls(len(upper_values))[WINDOW_SKIPPED:] + WINDOW_PERIOD - 20e-12
    vdd = spice.corner_value("vdd")
    return [window.decisions(time, column, read, vdd) for column in columns]


def bracket(values, near):
    """The two neighbouring values of a rising sweep between which near falls.

    near may be low at the start of the sweep, below the far edge of the
    window, but must then be high and fall exactly once.
    """
    values = measure._increasing("values", measure._array("values", values, least=2))
    near = np.asarray(near)
    if near.dtype != bool or near.shape != values.shape:
        raise ValueError("one boolean decision is needed for each value")
    high = np.nonzero(near)[0]
    if high.size == 0:
        raise ValueError("near is never high over the sweep")
    rest = near[high[0]:]
    window.falling_edge(values[high[0]:], rest)
    index = high[0] + int(np.nonzero(rest[1:] != rest[:-1])[0][0])
    return float(values[index]), float(values[index + 1])


def window_edges(folder, seed):
    """Upper and lower edge of the seed's window in hp - hn, from a coarse sweep and finer ones.

    Each finer sweep decides only inside the step where near fell, from
    the inside of the window outward, and the decisions at the step's ends
    are taken from the sweep before.
    """
    folder = Path(folder)
    brackets = [bracket(COARSE, near) for near in window_run(folder / "coarse", seed, COARSE, COARSE)]
    for level, steps in enumerate(REFINE_STEPS, 1):
        grids = [np.linspace(low, high, steps + 1) for low, high in brackets]
        decided = window_run(folder / f"fine{level}", seed, *(grid[1:-1] for grid in grids))
        brackets = [bracket(grid, np.concatenate(([True], near, [False]))) for grid, near in zip(grids, decided)]
    upper, lower = ((low + high) / 2 for low, high in brackets)
    return upper, -lower


# margin

def margin(upper, lower, offset):
    """Distance of the settled held difference from the nearer window edge, negative outside the window."""
    upper, lower, offset = (measure._number(name, value) for name, value in
                            (("upper", upper), ("lower", lower), ("offset", offset)))
    if upper <= lower:
        raise ValueError(f"upper edge {upper} V is not above lower edge {lower} V")
    return min(upper - offset, offset - lower)


def worst_margin(seeds, margins):
    """(seed, margin) of the smallest margin, the first of equals."""
    seeds = list(seeds)
    margins = measure._array("margins", margins)
    if len(seeds) != margins.size:
        raise ValueError(f"{len(seeds)} seeds against {margins.size} margins")
    index, value = measure.worst(margins, "min")
    return seeds[index], value


def noise_sigma(jitter, amplitude, frequency, capacitance, temperature_c):
    """Held-difference noise: the jitter times the detector slope 2 pi f A, with the held pair's kT/C added."""
    jitter, amplitude, frequency, capacitance = (
        measure._number(name, value, positive=True) for name, value in
        (("jitter", jitter), ("amplitude", amplitude), ("frequency", frequency), ("capacitance", capacitance)))
    kelvin = measure._number("temperature", temperature_c) + 273.15
    slope = 2 * math.pi * frequency * amplitude
    return math.sqrt((slope * jitter) ** 2 + 2 * BOLTZMANN * kelvin / capacitance)


def drop_chance(sigmas, cycles=LOCK_CYCLES):
    """Bound on the chance that near falls in cycles decisions with the nearer edge sigmas away."""
    sigmas = measure._number("sigmas", sigmas)
    return min(1.0, cycles * 0.5 * math.erfc(sigmas / math.sqrt(2)))


def corner_noise(corner):
    if corner not in NOISE:
        raise ValueError(f"no held-difference noise estimate for corner {corner}")
    jitter_ps, amplitude = NOISE[corner]
    return noise_sigma(jitter_ps * 1e-12, amplitude, DIVIDE * F_REF,
                       HOLD_CAPACITANCE * spice.corner_value("cfactor"), spice.corner_value("temp"))


def measure_seed(folder, seed, code):
    folder = Path(folder)
    offset = gm_offset(folder / "gm", seed, code)
    upper, lower = window_edges(folder, seed)
    return dict(upper=upper, lower=lower, offset=offset, margin=margin(upper, lower, offset))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--seeds", type=int, nargs="*", help="run only these seeds")
    parser.add_argument("--nominal", action="store_true", help="run the blocks without threshold draws")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()
    if corner not in GAIN_CODE:
        raise ValueError(f"no gain code for corner {corner}")
    code = GAIN_CODE[corner]
    sigma = corner_noise(corner)
    seeds = [None] if args.nominal else list(SEEDS) if args.seeds is None else args.seeds
    labels = ["nominal" if seed is None else seed for seed in seeds]
    print(f"corner {corner}, N = {DIVIDE}, gm code {code}, held-difference noise {sigma * 1e3:.2f} mV rms (estimate)")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(measure_seed, folder / f"seed{label}", seed, code) for seed, label in zip(seeds, labels)]
    measured, results, failed = [], [], []
    for seed, label, run in zip(seeds, labels, runs):
        try:
            result = run.result()
        except (spice.SimulationError, ValueError) as error:
            failed.append(label)
            print(f"seed {label}: no figure, {error}")
            continue
        measured.append(0 if seed is None else seed)
        results.append(result)
        print(f"seed {label}: window {result['lower'] * 1e3:+.1f} to {result['upper'] * 1e3:+.1f} mV, "
              f"gm offset {result['offset'] * 1e3:+.1f} mV, margin {result['margin'] * 1e3:+.1f} mV")

    print(f"near_seeds_measured = {len(results)}")
    if results:
        seed, worst = worst_margin(measured, [result["margin"] for result in results])
        sigmas = worst / sigma
        print(f"near_margin_mv = {worst * 1e3:.2f}")
        print(f"near_margin_seed = {seed}")
        print(f"near_margin_sigma = {sigmas:.2f}")
        print(f"near_noise_mv = {sigma * 1e3:.3f}")
        print(f"near_drop_chance = {drop_chance(sigmas):.3g}")
        print(f"near_outside_seeds = {sum(result['margin'] < 0 for result in results)}")
        print(f"near_offset_worst_mv = {measure.worst(np.abs([r['offset'] for r in results]), 'max')[1] * 1e3:.2f}")
    if failed:
        raise spice.SimulationError(f"no figure for seeds {', '.join(str(label) for label in failed)}")
    passed = sigmas >= SIGMA_LIMIT
    print(f"near_margin_pass = {int(passed)}")
    if not passed:
        raise ValueError(f"near margin {worst * 1e3:.1f} mV at seed {seed} is {sigmas:.2f} sigma, "
                         f"under {SIGMA_LIMIT:.0f}")


if __name__ == "__main__":
    spice.entry("near_margin", main)
