#!/usr/bin/env python3
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice

PERIOD = 4e-9
# high time alternates over the input's duty range, 40% and 60%
HIGH_TIMES = (1.6e-9, 2.4e-9)
FIRST_EDGE = 1.0e-9
SOURCE_EDGE = 30e-12
WARM_CYCLES = 2
# the code moves this long after each rising edge, while a long delay is still in flight
CODE_MOVE = 0.2e-9
# the hold case moves it just after the reference's own edge, before the delayed edge leaves
HOLD_MOVE = 40e-12
CODE_EDGE = 20e-12
# the bits move 2 ps apart; two sweeps whose eight bits moved at one instant stopped on the time step there
BIT_SKEW = 2e-12
CODES = 256
# a fixed order that moves many bits at each step
STRIDE = 37
LOAD = "10f"
# the kit stops on its time step now and then; a shorter limit is tried next
MAX_STEPS = ("3p", "2p")
SEEDS = range(1, 31)
DEFAULT_SEEDS = 5
# a seed's sweep takes every eighth code, the three lowest bits in turn, unless all codes are asked for
SEED_CODES = 32
# ngspice runs at once, each on one thread in its own folder
WORKERS = 3
# the nominal sweep runs as this many transients, each with its own warm-up
NOMINAL_PARTS = 4
NOISE_BAND = "dec 20 1meg 1t"
BITS = 8
TRIMS = 4
# the trim that the logic sets after reset, and the window of G, the reference period in steps,
# that gives a range of at least 400 ps and a step of at most 2 ps
TRIM_START = 1
G_LOW = PERIOD / 2e-12
G_HIGH = PERIOD * (CODES - 1) / 400e-12
# scan of each trim: code 0, then 255, then 0, each move in the cycle marked True just after its rising edge
SCAN_CODES = (0, 0, 0, 255, 255, 255, 0, 0)
SCAN_EARLY = (False, False, False, True, False, False, True, False)
# delay of a cycle whose code moved under its edge against the cycle before, same code taken
HOLD_LIMIT = 0.1e-12
# henries; open against the hold resistor from the noise band's lowest frequency up
HOLD_INDUCTANCE = 10


def code_order(count=CODES):
    return [(STRIDE * index) % count for index in range(count)]


def seed_order(count=SEED_CODES):
    """count codes spread evenly over the range, the lowest bits cycling, in a fixed order that moves many bits."""
    spacing = CODES // count
    if spacing * count != CODES:
        raise ValueError(f"{count} codes do not divide the {CODES} codes evenly")
    chosen = [spacing * index + index % spacing for index in range(count)]
    return [chosen[(STRIDE * index) % count] for index in range(count)]


def linearity(codes, delays):
    """Range, mean step and peak INL after a least-squares line, of delays at any set of distinct codes.

    Over every code from 0 to 255 it gives what measure.dtc_linearity gives.
    The range is the delay of the largest code less that of the smallest.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3:
        raise ValueError(f"{codes.size} codes against {delays.size} delays; at least 3 of each are needed")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise ValueError("codes and delays must be finite")
    if np.any(codes != np.round(codes)) or np.unique(codes).size != codes.size:
        raise ValueError("codes must be whole numbers, each once")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    index = int(np.argmax(np.abs(residual)))
    span = float(delays[-1] - delays[0])
    return dict(range=span, step=span / (codes[-1] - codes[0]), inl=float(abs(residual[index])),
                inl_code=int(codes[index]))


def source_text():
    return spice.block_source(["dtc"])


def seeded_blocks(seed):
    """The dtc and one copy of each code bit, every device with its own threshold draw."""
    text = source_text()
    rng = np.random.default_rng(seed)
    top, _ = spice.mismatched(spice.subcircuit(text, "dtc"), f"dtc_seed{seed}", rng, nested=True)
    top = top.splitlines()
    copies = []
    for index, line in enumerate(top):
        found = re.match(r"^(x\S+)\s+(.*)\s+(dtcbit\w*)\s*$", line.split("$")[0].strip(), re.I)
        if not found:
            continue
        instance, pins, block = found.groups()
        name = f"{block}_{instance.lower()}_seed{seed}"
        copy, _ = spice.mismatched(spice.subcircuit(text, block), name, rng)
        copies.append(copy)
        top[index] = f"{instance} {pins} {name}"
    if not copies:
        raise ValueError("the dtc holds no code bits")
    return "\n".join(top) + "\n" + "".join(copies), f"dtc_seed{seed}"


def reference_source(cycles, vdd):
    """The reference into refbuf, its high time alternating over the duty range."""
    points = ["0 0"]
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + HIGH_TIMES[cycle % 2]
        points += [f"{rise:.5e} 0", f"{rise + SOURCE_EDGE:.5e} {vdd}",
                   f"{fall:.5e} {vdd}", f"{fall + SOURCE_EDGE:.5e} 0"]
    return f"vsource refsource 0 pwl({' '.join(points)})\n"


def code_sources(codes, vdd, early=None):
    """d0..d7, each set to the code of its cycle a short time after that cycle's rising edge.

    A cycle marked in early moves its code just after the reference's edge
    rather than CODE_MOVE after it.
    """
    early = [False] * len(codes) if early is None else list(early)
    if len(early) != len(codes):
        raise ValueError(f"{len(early)} early marks for {len(codes)} codes")
    lines = []
    for bit in range(BITS):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                move = FIRST_EDGE + cycle * PERIOD + (HOLD_MOVE if early[cycle] else CODE_MOVE) + bit * BIT_SKEW
                points += [f"{move:.5e} {level[cycle - 1]}", f"{move + CODE_EDGE:.5e} {level[cycle]}"]
        lines.append(f"vd{bit} dsource{bit} 0 pwl({' '.join(points)})\nrd{bit} dsource{bit} d{bit} 1k\n")
    return "".join(lines)


def trim_sources(trim, vdd):
    if trim not in range(TRIMS):
        raise ValueError(f"trim must lie from 0 to {TRIMS - 1}, not {trim}")
    return "".join(f"vt{bit} t{bit} 0 {vdd * ((trim >> bit) & 1)}\n" for bit in range(2))


def bench_circuit(codes, trim, block="dtc", early=None):
    vdd = spice.corner_value("vdd")
    return (reference_source(len(codes) + 2, vdd) + trim_sources(trim, vdd) + f"""
vdd vdd 0 {{vdd}}
vdtc vdd vdddtc 0
vss vss 0 0
xbias vmid bp bn vdd vss bias
rsource refsource refin 100
xrefbuf refin ref vdd vss refbuf
{code_sources(codes, vdd, early)}xdtc ref out d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 vdddtc vss bp {block}
cload out vss {{{LOAD}*cfactor}}
""")


def latch_nodesets(code, vdd, top="xdtc", card=".nodeset"):
    """The code's state of every master and slave latch, so that the operating point leaves none metastable.

    A transient takes them as .ic, which holds them through the operating
    point; a nodeset alone let the latches settle at their metastable point.
    """
    values = []
    for bit in range(BITS):
        level = vdd * ((code >> bit) & 1)
        for node, value in ((f"xbit{bit}.m", level), (f"xbit{bit}.mb", vdd - level),
                            (f"xbit{bit}.s", vdd - level), (f"g{bit}", vdd - level)):
            values.append(f"v({top}.{node})={value}")
    return f"{card} " + " ".join(values) + "\n"


def sweep_deck(folder, codes, trim, extra="", block="dtc", title="dtc code sweep", max_step=MAX_STEPS[0],
               early=None):
    """A transient with codes[k] set in cycle k, through the rising edge of the cycle after the last."""
    stop = FIRST_EDGE + len(codes) * PERIOD + 0.2e-9
    vdd = spice.corner_value("vdd")
    return (f"{title}\n" + spice.header() + spice.netlist(folder) + extra
            + bench_circuit(codes, trim, block, early) + latch_nodesets(codes[0], vdd, card=".ic")
            + f".tran 1p {stop:.5e} 0 {max_step}\n.control\nrun\n"
            + "wrdata sweep.txt v(ref) v(out) i(vdtc) v(xdtc.ramp)"
            + "".join(f" v(xdtc.g{bit})" for bit in range(BITS)) + "\n"
            + f"echo {spice.DONE}\n.endc\n.end\n")


def run_codes(folder, codes, trim, seed=None, early=None, name="sweep", steps=MAX_STEPS):
    """Waveforms of a transient that applies codes[k] in cycle k, the time limit shortened if the kit stops."""
    folder = Path(folder)
    extra, block = ("", "dtc") if seed is None else seeded_blocks(seed)
    title = f"dtc {name}, trim {trim}, seed {seed}"
    used = []

    def attempt(step):
        used.append(step)
        return spice.run(sweep_deck(folder, codes, trim, extra, block, title, step, early), folder, "sweep")

    spice.run_in_turn(folder, "sweep", steps, attempt, lambda step: f"step{step}", stops=spice.stopped_on_step)
    time, (ref, out, current, ramp, *bits) = spice.wrdata(folder / "sweep.txt")
    vdd = spice.corner_value("vdd")
    rising, falling = measure.edge_delays(time, ref, out, vdd / 2)
    if rising.size < len(codes):
        raise spice.SimulationError(f"{rising.size} rising delays for {len(codes)} cycles")
    return dict(time=time, ref=ref, out=out, current=current, bits=bits, rising=rising, falling=falling,
                step=used[-1])


def sweep(folder, codes, trim, seed=None, steps=MAX_STEPS):
    """Delay of every code, the falling delays, the output edges and the supply power of each cycle."""
    applied = [codes[0]] * WARM_CYCLES + list(codes) + [codes[-1]]
    run = run_codes(folder, applied, trim, seed, steps=steps)
    time, current = run["time"], run["current"]
    vdd = spice.corner_value("vdd")
    # a code set in one cycle is taken on that cycle's falling edge and shows in the next
    delays = run["rising"][WARM_CYCLES + 1:WARM_CYCLES + 1 + len(codes)]
    taken = applied[WARM_CYCLES:WARM_CYCLES + len(codes)]
    start = FIRST_EDGE + WARM_CYCLES * PERIOD
    powers = [measure.average_power(time, current, vdd, start + cycle * PERIOD, start + (cycle + 1) * PERIOD,
                                    sign=1) for cycle in range(1, len(codes) + 1)]
    rise, fall = measure.transition_times(time, run["out"], start)
    settle = code_settling(time, run["ref"], run["bits"], vdd, start)
    return dict(codes=np.array(taken), delays=delays, falling=run["falling"][WARM_CYCLES:],
                powers=np.array(powers), rise=rise, fall=fall, settle=settle, step=run["step"])


def split(codes, parts):
    """codes in parts of nearly equal length, in order, for transients that can run side by side."""
    if not 1 <= parts <= len(codes):
        raise ValueError(f"{len(codes)} codes can't go in {parts} parts")
    bounds = np.linspace(0, len(codes), parts + 1).round().astype(int)
    return [list(codes[first:last]) for first, last in zip(bounds[:-1], bounds[1:])]


def combine(parts):
    """One sweep's figures from the figures of its parts: delays joined, the worst edges and settling kept."""
    if not parts:
        raise ValueError("no sweep parts")
    powers = np.concatenate([part["powers"] for part in parts])
    return dict(codes=np.concatenate([part["codes"] for part in parts]),
                delays=np.concatenate([part["delays"] for part in parts]),
                falling=np.concatenate([part["falling"] for part in parts]),
                power=float(powers.mean()), power_max=float(powers.max()),
                rise=max(part["rise"] for part in parts), fall=max(part["fall"] for part in parts),
                settle=max(part["settle"] for part in parts))


def code_settling(time, ref, bits, vdd, start):
    """Longest time from a falling edge of the reference to the last move of a bit's driver that it starts."""
    falls = measure.edges(time, ref, vdd / 2, "fall")
    falls = falls[falls > start]
    moves = np.sort(np.concatenate([np.concatenate((measure.edges(time, bit, vdd / 2, "rise"),
                                                    measure.edges(time, bit, vdd / 2, "fall")))
                                    for bit in bits]))
    moves = moves[moves > start]
    if moves.size == 0:
        raise ValueError("no code bit moved")
    index = np.searchsorted(falls, moves) - 1
    if np.any(index < 0):
        raise ValueError(f"a code bit moved at {moves[index < 0][0]:.4e} s, before any falling edge")
    return float(np.max(moves - falls[index]))


def scan(folder, trim):
    """Range and step of one trim from codes 0 and 255, and the hold case: a code moved under an edge in flight.

    SCAN_CODES[k] is set in cycle k and shows in cycle k + 1. In cycles 3 and 6
    the code moves just after the rising edge, so the delay of that edge must
    still be the one of the cycle before, with the same code taken.
    """
    run = run_codes(folder, SCAN_CODES, trim, early=SCAN_EARLY, name="scan")
    delays = run["rising"]
    held = [(cycle, delays[cycle] - delays[cycle - 1]) for cycle, early in enumerate(SCAN_EARLY) if early]
    low, high = delays[2], delays[5]
    if not (delays[4] > delays[2] and delays[7] < delays[5]):
        raise spice.SimulationError(f"trim {trim}: the delays {np.round(delays * 1e12, 2)} ps do not follow the codes")
    step = (high - low) / (CODES - 1)
    return dict(trim=trim, low=low, high=high, range=high - low, step=step, gain=PERIOD / step, held=held)


def choose_trim(gains, start=TRIM_START):
    """The trim that the logic settles on from the measured G of each trim.

    From start it lowers the trim while G lies above G_HIGH (steps too short
    for the range) and raises it while G lies below G_LOW (steps too long),
    and stops inside the window or at an end. A higher trim has more current,
    so shorter steps and a larger G.
    """
    gains = [measure._number("gain", gain, positive=True) for gain in gains]
    if len(gains) != TRIMS:
        raise ValueError(f"{len(gains)} gains for {TRIMS} trims")
    if any(later <= earlier for earlier, later in zip(gains, gains[1:])):
        raise ValueError("G must rise with the trim")
    trim = start
    while True:
        if gains[trim] > G_HIGH and trim > 0:
            trim -= 1
        elif gains[trim] < G_LOW and trim < TRIMS - 1:
            trim += 1
        else:
            return trim


def full_code_deck(folder, code, trim):
    """Three cycles at one code, saving the ramp, the first comparator stage and the supply."""
    codes = [code] * 3
    stop = FIRST_EDGE + 3 * PERIOD
    return ("dtc at one code\n" + spice.header() + spice.netlist(folder) + bench_circuit(codes, trim)
            + latch_nodesets(code, spice.corner_value("vdd"), card=".ic")
            + f".tran 0.5p {stop:.5e} 0 2p\n.control\nrun\n"
            + "wrdata edge.txt v(ref) v(xdtc.ramp) v(xdtc.sense) v(out) i(vdtc)\n"
            + f"echo {spice.DONE}\n.endc\n.end\n")


def held_deck(title, folder, code, trim, state, analysis):
    """The dtc held at DC with the code set and in high (ramp running) or low (reset)."""
    vdd = spice.corner_value("vdd")
    bits = "".join(f"vd{bit} d{bit} 0 {vdd * ((code >> bit) & 1)}\n" for bit in range(BITS))
    level = vdd if state == "run" else 0.0
    return (f"{title}\n" + spice.header() + ".option klu=0\n" + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vmid bp bn vdd vss bias
vin ref 0 {level}
{bits}{trim_sources(trim, vdd)}xdtc ref out d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 vdd vss bp dtc
cload out vss {{{LOAD}*cfactor}}
{latch_nodesets(code, vdd)}{analysis}""")


def trip_point(folder, code, trim):
    """Ramp voltage at which the first comparator stage crosses half the supply, and the sink current there."""
    vdd = spice.corner_value("vdd")
    analysis = (f"vramp xdtc.ramp 0 {vdd}\n.control\ndc vramp {vdd} 0 -1m\n"
                f"meas dc trip find v(xdtc.ramp) when v(xdtc.sense)={vdd / 2} cross=1\n"
                f"print trip\necho {spice.DONE}\n.endc\n.end\n")
    figures = spice.run(held_deck("dtc trip point", folder, code, trim, "run", analysis), folder, "trip")
    if "trip" not in figures:
        raise spice.SimulationError("the dtc trip point was not measured")
    # the sink current is read at the trip point itself
    analysis = (f"vramp xdtc.ramp 0 {figures['trip']:.6f}\n.control\nop\nlet sink=i(vramp)\nprint sink\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    current = spice.run(held_deck("dtc sink at the trip point", folder, code, trim, "run", analysis), folder, "sink")
    if "sink" not in current:
        raise spice.SimulationError("the dtc sink current was not measured")
    return figures["trip"], abs(current["sink"])


def jitter_estimate(folder, trim, code=CODES - 1):
    """rms jitter of the delayed edge at one code (s), an estimate from .noise at the switching point.

    Ramp and comparator: the dtc is held with in high and the ramp at the
    first stage's trip point, loaded in the noise band by a noiseless
    resistor alone. The resistor is 2 T / C, with T the ramp time
    and C the ramp capacitance at the code, so that white current noise reaches
    the ramp as it would integrated over one ramp time. The first stage's
    output noise over its slope in the transient is the ramp's and the
    comparator's share. Reset: with in low, the ramp's noise through the
    reset switch (kT/C) over the ramp's slope at the trip point.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    spice.run(full_code_deck(folder, code, trim), folder, "edge")
    time, (ref, ramp, sense, out, current) = spice.wrdata(folder / "edge.txt")
    start = FIRST_EDGE + PERIOD
    trip, sink = trip_point(folder, code, trim)
    ramp_slope = measure.slope_at(time, ramp, trip, "fall", start)
    sense_slope = measure.slope_at(time, sense, vdd / 2, "rise", start)
    ramp_time = measure.first_crossing(time, ramp, trip, "fall", start) - measure.first_crossing(
        time, ref, vdd / 2, "rise", start - 0.1e-9)
    capacitance = sink / ramp_slope
    hold = 2 * ramp_time / capacitance
    # The inductor holds the ramp at the trip point at DC, as a source would, and is open across
    # the noise band, where only the resistor loads the ramp.
    analysis = (f"lhold xdtc.ramp held {HOLD_INDUCTANCE}\nvheld held 0 dc {trip:.6f} ac 1\n"
                f"rhold xdtc.ramp 0 {hold:.6g} noisy=0\n"
                f".control\nnoise v(xdtc.sense) vheld {NOISE_BAND}\nprint onoise_total\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    running = spice.run(held_deck("dtc noise at the trip point", folder, code, trim, "run", analysis), folder,
                        "noise")
    analysis = (f"vtest test 0 dc 0 ac 1\nrtest test xdtc.ramp 1g noisy=0\n"
                f".control\nnoise v(xdtc.ramp) vtest {NOISE_BAND}\nprint onoise_total\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    reset = spice.run(held_deck("dtc noise in reset", folder, code, trim, "reset", analysis), folder, "reset")
    for figures, where in ((running, "at the trip point"), (reset, "in reset")):
        if "onoise_total" not in figures:
            raise spice.SimulationError(f"the dtc noise {where} was not printed")
    jitter = measure.timing_noise([(running["onoise_total"], sense_slope), (reset["onoise_total"], ramp_slope)])
    return dict(jitter=jitter, running=running["onoise_total"] / sense_slope,
                reset=reset["onoise_total"] / ramp_slope, trip=trip, sink=sink, ramp_time=ramp_time,
                capacitance=capacitance)


def main():
    parser = argparse.ArgumentParser(prog="benches/dtc.py", description="the dtc's delay of every code")
    parser.add_argument("folder", nargs="?", default=None)
    parser.add_argument("--seeds", type=int, default=DEFAULT_SEEDS,
                        help=f"how many of the fixed seeds 1 to {len(SEEDS)} to run (0 for none)")
    parser.add_argument("--all-codes", action="store_true",
                        help=f"sweep every code in the seeded runs, not {SEED_CODES} of them")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter estimate")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--trims-only", action="store_true",
                        help="only the range of each trim, the hold case and the trim that the logic settles on")
    args = parser.parse_args()
    if args.workers < 1:
        raise ValueError(f"--workers must be at least 1, not {args.workers}")
    if not 0 <= args.seeds <= len(SEEDS):
        raise ValueError(f"--seeds must lie from 0 to {len(SEEDS)}, not {args.seeds}")
    folder = Path(args.folder or os.environ.get("OBELIQ_RUN", "build/dtc/" + spice.corner_name())).resolve()
    seeds = list(SEEDS)[:args.seeds]
    codes = code_order()
    seed_codes = codes if args.all_codes else seed_order()

    with ThreadPoolExecutor(args.workers) as pool:
        scans = [scan_run.result() for scan_run in
                 [pool.submit(scan, folder / f"trim{trim}", trim) for trim in range(TRIMS)]]
        for found in scans:
            held = ", ".join(f"cycle {cycle} {shift * 1e12:+.3f} ps" for cycle, shift in found["held"])
            print(f"trim {found['trim']}: code 0 {found['low'] * 1e12:.2f} ps, code 255 {found['high'] * 1e12:.2f} ps, "
                  f"range {found['range'] * 1e12:.2f} ps, step {found['step'] * 1e12:.4f} ps, "
                  f"G {found['gain']:.0f}; code moved under the edge: {held}")
        trim = choose_trim([found["gain"] for found in scans])
        print(f"G window {G_LOW:.0f} to {G_HIGH:.0f}; from trim {TRIM_START} the logic settles on trim {trim}")
        hold = max(abs(shift) for found in scans for _, shift in found["held"])
        print(f"dtc.trim = {trim}")
        print(f"dtc.trim_range_ps = {scans[trim]['range'] * 1e12:.3f}")
        print(f"dtc.trim_step_ps = {scans[trim]['step'] * 1e12:.4f}")
        print(f"dtc.hold_ps = {hold * 1e12:.4f}")
        print(f"code moved under an edge in flight: worst shift {hold * 1e12:.3f} ps, "
              f"{'within' if hold <= HOLD_LIMIT else 'beyond'} {HOLD_LIMIT * 1e12:.1f} ps")
        if args.trims_only:
            return
        nominal = [pool.submit(sweep, folder / f"nominal{index}", part, trim)
                   for index, part in enumerate(split(codes, NOMINAL_PARTS))]
        noise = None if args.no_jitter else pool.submit(jitter_estimate, folder / "jitter", trim)
        runs = [pool.submit(sweep, folder / f"seed{seed}", seed_codes, trim, seed) for seed in seeds]
        nominal = [part.result() for part in nominal]
        # a part that ran with a shorter time step sits about 0.3 ps off the others at ff, so all take it
        finest = max(MAX_STEPS.index(part["step"]) for part in nominal)
        redo = {index: pool.submit(sweep, folder / f"nominal{index}", codes_part, trim, None, MAX_STEPS[finest:])
                for index, (part, codes_part) in enumerate(zip(nominal, split(codes, NOMINAL_PARTS)))
                if MAX_STEPS.index(part["step"]) < finest}
        for index, rerun in redo.items():
            nominal[index] = rerun.result()
            print(f"nominal part {index} run again with a {nominal[index]['step']} step, as the others needed it")
        if len({part["step"] for part in nominal}) > 1:
            raise spice.SimulationError("the nominal sweep's parts ran with different time steps")
        nominal = combine(nominal)
        noise = None if noise is None else noise.result()
        runs = [combine([run.result()]) for run in runs]

    figures = measure.dtc_linearity(nominal["codes"], nominal["delays"])
    table = folder / "delays.txt"
    order = np.argsort(nominal["codes"])
    np.savetxt(table, np.column_stack((nominal["codes"][order], nominal["delays"][order] * 1e12)),
               fmt=("%d", "%.4f"), header=f"code delay_ps, trim {trim}")
    print(f"delay table in {table}")
    print(f"dtc.delay_min_ps = {nominal['delays'].min() * 1e12:.3f}")
    print(f"dtc.range_ps = {figures['range'] * 1e12:.3f}")
    print(f"dtc.step_ps = {figures['step'] * 1e12:.4f}")
    print(f"dtc.step_min_ps = {figures['step_min'] * 1e12:.4f}")
    print(f"dtc.step_max_ps = {figures['step_max'] * 1e12:.4f}")
    print(f"dtc.inl_nominal_ps = {figures['inl'] * 1e12:.4f}")
    print(f"dtc.inl_nominal_code = {figures['inl_code']}")
    falling = nominal["falling"]
    print(f"dtc.fall_delay_ps = {falling.mean() * 1e12:.3f}")
    print(f"dtc.fall_spread_ps = {(falling.max() - falling.min()) * 1e12:.4f}")
    print(f"dtc.code_settle_ns = {nominal['settle'] * 1e9:.3f}")
    print(f"dtc.rise_edge_ps = {nominal['rise'] * 1e12:.3f}")
    print(f"dtc.fall_edge_ps = {nominal['fall'] * 1e12:.3f}")
    print(f"dtc.edge_ps = {max(nominal['rise'], nominal['fall']) * 1e12:.3f}")
    print(f"dtc.power_mean_uw = {nominal['power'] * 1e6:.2f}")
    print(f"dtc.power_uw = {nominal['power_max'] * 1e6:.2f}")
    if noise is not None:
        print(f"dtc at code {CODES - 1}: trip {noise['trip']:.4f} V, sink {noise['sink'] * 1e6:.1f} uA, "
              f"ramp {noise['ramp_time'] * 1e12:.1f} ps, {noise['capacitance'] * 1e15:.1f} fF")
        print("jitter estimate, BSIM-CMG default noise parameters: "
              f"ramp and comparator {noise['running'] * 1e15:.1f} fs, reset {noise['reset'] * 1e15:.1f} fs")
        print(f"dtc.jitter_fs = {noise['jitter'] * 1e15:.1f}")
    if runs:
        inls = []
        for seed, run in zip(seeds, runs):
            seeded = linearity(run["codes"], run["delays"])
            inls.append(seeded["inl"])
            print(f"seed {seed:2d}: range {seeded['range'] * 1e12:.2f} ps, inl {seeded['inl'] * 1e12:.4f} ps "
                  f"at code {seeded['inl_code']}")
        seed, inl = measure.worst_seed(seeds, inls)
        print(f"dtc.seeds = {len(seeds)}")
        print(f"dtc.seed_codes = {len(seed_codes)}")
        print(f"dtc.worst_seed = {seed}")
        print(f"dtc.inl_ps = {inl * 1e12:.4f}")


if __name__ == "__main__":
    spice.entry("dtc", main)
