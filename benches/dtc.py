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
CODE_EDGE = 20e-12
CODES = 256
# a fixed order that moves many bits at each step
STRIDE = 37
LOAD = "10f"
# the kit stops on its time step now and then; a shorter limit is tried next
MAX_STEPS = ("5p", "3p", "2p")
SEEDS = range(1, 31)
DEFAULT_SEEDS = 5
# ngspice runs at once, each on one thread in its own folder
WORKERS = 2
NOISE_BAND = "dec 20 1meg 1t"
BLOCKS = ("dtc", "dtcbit1", "dtcbit2", "dtcbit4", "dtcbit8")
BITS = 8


def code_order(count=CODES):
    return [(STRIDE * index) % count for index in range(count)]


def source_text():
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.ROOT / "circuits/dtc.sp").read_text()


def seeded_blocks(seed):
    """The dtc and one copy of each code bit, every device with its own threshold draw."""
    text = source_text()
    rng = np.random.default_rng(seed)
    top, _ = spice.mismatched(spice.subcircuit(text, "dtc"), f"dtc_seed{seed}", rng, nested=True)
    top = top.splitlines()
    copies = []
    for index, line in enumerate(top):
        found = re.match(r"^(x\S+)\s+(.*)\s+(dtcbit\d+)\s*$", line.split("$")[0].strip(), re.I)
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


def code_sources(codes, vdd):
    """d0..d7, each set to the code of its cycle a short time after that cycle's rising edge."""
    lines = []
    for bit in range(BITS):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                move = FIRST_EDGE + cycle * PERIOD + CODE_MOVE
                points += [f"{move:.5e} {level[cycle - 1]}", f"{move + CODE_EDGE:.5e} {level[cycle]}"]
        lines.append(f"vd{bit} dsource{bit} 0 pwl({' '.join(points)})\nrd{bit} dsource{bit} d{bit} 1k\n")
    return "".join(lines)


def bench_circuit(codes, block="dtc"):
    vdd = spice.corner_value("vdd")
    return (reference_source(len(codes) + 2, vdd) + f"""
vdd vdd 0 {{vdd}}
vdtc vdd vdddtc 0
vss vss 0 0
xbias vmid bp bn vdd vss bias
rsource refsource refin 100
xrefbuf refin ref vdd vss refbuf
{code_sources(codes, vdd)}xdtc ref out d0 d1 d2 d3 d4 d5 d6 d7 vdddtc vss bp {block}
cload out vss {{{LOAD}*cfactor}}
""")


def latch_nodesets(code, vdd, top="xdtc"):
    """The code's state of every master and slave latch, so that the operating point leaves none metastable."""
    values = []
    for bit in range(BITS):
        level = vdd * ((code >> bit) & 1)
        for node, value in ((f"xbit{bit}.m", level), (f"xbit{bit}.mb", vdd - level),
                            (f"xbit{bit}.s", vdd - level), (f"h{bit}", level)):
            values.append(f"v({top}.{node})={value}")
    return ".nodeset " + " ".join(values) + "\n"


def sweep_deck(folder, codes, extra="", block="dtc", title="dtc code sweep", max_step=MAX_STEPS[0]):
    """A transient with codes[k] set in cycle k, through the rising edge of the cycle after the last."""
    stop = FIRST_EDGE + len(codes) * PERIOD + 0.2e-9
    vdd = spice.corner_value("vdd")
    return (f"{title}\n" + spice.header() + spice.netlist(folder) + extra + bench_circuit(codes, block)
            + latch_nodesets(codes[0], vdd)
            + f".tran 1p {stop:.5e} 0 {max_step}\n.control\nrun\n"
            + "wrdata sweep.txt v(ref) v(out) i(vdtc) v(xdtc.ramp) v(xdtc.nbf)\n"
            + f"echo {spice.DONE}\n.endc\n.end\n")


def sweep(folder, codes, seed=None):
    """Delay of every code, the falling delays, the output edges and the mean supply power."""
    folder = Path(folder)
    extra, block = ("", "dtc") if seed is None else seeded_blocks(seed)
    applied = [codes[0]] * WARM_CYCLES + list(codes) + [codes[-1]]
    title = f"dtc code sweep, seed {seed}"
    spice.run_in_turn(folder, "sweep", MAX_STEPS,
                      lambda step: spice.run(sweep_deck(folder, applied, extra, block, title, step), folder, "sweep"),
                      lambda step: f"step{step}", stops=spice.stopped_on_step)
    time, (ref, out, current, *_) = spice.wrdata(folder / "sweep.txt")
    vdd = spice.corner_value("vdd")
    rising, falling = measure.edge_delays(time, ref, out, vdd / 2)
    if rising.size < len(applied):
        raise spice.SimulationError(f"{rising.size} rising delays for {len(applied)} cycles")
    # a code set in one cycle is taken on that cycle's falling edge and shows in the next
    delays = rising[WARM_CYCLES + 1:WARM_CYCLES + 1 + len(codes)]
    taken = applied[WARM_CYCLES:WARM_CYCLES + len(codes)]
    start = FIRST_EDGE + WARM_CYCLES * PERIOD
    stop = FIRST_EDGE + len(applied) * PERIOD
    power = measure.average_power(time, current, vdd, start, stop, sign=1)
    rise, fall = measure.transition_times(time, out, start)
    return dict(codes=np.array(taken), delays=delays, falling=falling[WARM_CYCLES:], power=power,
                rise=rise, fall=fall)


def full_code_deck(folder, code):
    """Three cycles at one code, saving the ramp, the first comparator stage and the supply."""
    codes = [code] * 3
    stop = FIRST_EDGE + 3 * PERIOD
    return ("dtc at one code\n" + spice.header() + spice.netlist(folder) + bench_circuit(codes)
            + f".tran 0.5p {stop:.5e} 0 2p\n.control\nrun\n"
            + "wrdata edge.txt v(ref) v(xdtc.ramp) v(xdtc.sense) v(out) i(vdtc)\n"
            + f"echo {spice.DONE}\n.endc\n.end\n")


def held_deck(title, folder, code, state, analysis):
    """The dtc held at DC with the code set and in high (ramp running) or low (reset)."""
    vdd = spice.corner_value("vdd")
    bits = "".join(f"vd{bit} d{bit} 0 {vdd * ((code >> bit) & 1)}\n" for bit in range(BITS))
    level = vdd if state == "run" else 0.0
    return (f"{title}\n" + spice.header() + ".option klu=0\n" + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vmid bp bn vdd vss bias
vin ref 0 {level}
{bits}xdtc ref out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss bp dtc
cload out vss {{{LOAD}*cfactor}}
{latch_nodesets(code, vdd)}{analysis}""")


def trip_point(folder, code):
    """Ramp voltage at which the first comparator stage crosses half the supply, and the sink current there."""
    vdd = spice.corner_value("vdd")
    analysis = (f"vramp xdtc.ramp 0 {vdd}\n.control\ndc vramp {vdd} 0 -1m\n"
                f"meas dc trip find v(xdtc.ramp) when v(xdtc.sense)={vdd / 2} cross=1\n"
                f"print trip\necho {spice.DONE}\n.endc\n.end\n")
    figures = spice.run(held_deck("dtc trip point", folder, code, "run", analysis), folder, "trip")
    if "trip" not in figures:
        raise spice.SimulationError("the dtc trip point was not measured")
    # the sink current is read at the trip point itself
    analysis = (f"vramp xdtc.ramp 0 {figures['trip']:.6f}\n.control\nop\nlet sink=i(vramp)\nprint sink\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    current = spice.run(held_deck("dtc sink at the trip point", folder, code, "run", analysis), folder, "sink")
    if "sink" not in current:
        raise spice.SimulationError("the dtc sink current was not measured")
    return figures["trip"], abs(current["sink"])


def jitter_estimate(folder, code=CODES - 1):
    """rms jitter of the delayed edge at one code (s), an estimate from .noise at the switching point.

    Ramp and comparator: the dtc is held with in high and the ramp at the
    first stage's trip point, through a noiseless resistor and a noiseless
    current equal to the sink's. The resistor is 2 T / C, with T the ramp time
    and C the ramp capacitance at the code, so that white current noise reaches
    the ramp as it would integrated over one ramp time. The first stage's
    output noise over its slope in the transient is the ramp's and the
    comparator's share. Reset: with in low, the ramp's noise through the
    precharge switch (kT/C) over the ramp's slope at the trip point.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    spice.run(full_code_deck(folder, code), folder, "edge")
    time, (ref, ramp, sense, out, current) = spice.wrdata(folder / "edge.txt")
    start = FIRST_EDGE + PERIOD
    trip, sink = trip_point(folder, code)
    ramp_slope = measure.slope_at(time, ramp, trip, "fall", start)
    sense_slope = measure.slope_at(time, sense, vdd / 2, "rise", start)
    ramp_time = measure.first_crossing(time, ramp, trip, "fall", start) - measure.first_crossing(
        time, ref, vdd / 2, "rise", start - 0.1e-9)
    capacitance = sink / ramp_slope
    hold = 2 * ramp_time / capacitance
    analysis = (f"rhold xdtc.ramp held {hold:.6g} noisy=0\nvheld held 0 dc {trip:.6f} ac 1\n"
                f"ihold 0 xdtc.ramp dc {sink:.6e}\n"
                f".nodeset v(xdtc.ramp)={trip:.6f}\n"
                f".control\nnoise v(xdtc.sense) vheld {NOISE_BAND}\nprint onoise_total\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    running = spice.run(held_deck("dtc noise at the trip point", folder, code, "run", analysis), folder, "noise")
    analysis = (f"vtest test 0 dc 0 ac 1\nrtest test xdtc.ramp 1g noisy=0\n"
                f".control\nnoise v(xdtc.ramp) vtest {NOISE_BAND}\nprint onoise_total\n"
                f"echo {spice.DONE}\n.endc\n.end\n")
    reset = spice.run(held_deck("dtc noise in reset", folder, code, "reset", analysis), folder, "reset")
    for figures, where in ((running, "at the trip point"), (reset, "in reset")):
        if "onoise_total" not in figures:
            raise spice.SimulationError(f"the dtc noise {where} was not printed")
    jitter = measure.timing_noise([(running["onoise_total"], sense_slope), (reset["onoise_total"], ramp_slope)])
    power = measure.average_power(time, current, vdd, start, start + PERIOD, sign=1)
    return dict(jitter=jitter, running=running["onoise_total"] / sense_slope,
                reset=reset["onoise_total"] / ramp_slope, trip=trip, sink=sink, ramp_time=ramp_time,
                capacitance=capacitance, power=power)


def main():
    parser = argparse.ArgumentParser(prog="benches/dtc.py", description="the dtc's delay of every code")
    parser.add_argument("folder", nargs="?", default=None)
    parser.add_argument("--seeds", type=int, default=DEFAULT_SEEDS,
                        help=f"how many of the fixed seeds 1 to {len(SEEDS)} to run (0 for none)")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter estimate")
    args = parser.parse_args()
    if not 0 <= args.seeds <= len(SEEDS):
        raise ValueError(f"--seeds must lie from 0 to {len(SEEDS)}, not {args.seeds}")
    folder = Path(args.folder or os.environ.get("OBELIQ_RUN", "build/dtc/" + spice.corner_name())).resolve()
    seeds = list(SEEDS)[:args.seeds]
    codes = code_order()

    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = pool.submit(sweep, folder / "nominal", codes)
        noise = None if args.no_jitter else pool.submit(jitter_estimate, folder / "jitter")
        runs = [pool.submit(sweep, folder / f"seed{seed}", codes, seed) for seed in seeds]
        nominal = nominal.result()
        noise = None if noise is None else noise.result()
        runs = [run.result() for run in runs]

    figures = measure.dtc_linearity(nominal["codes"], nominal["delays"])
    table = folder / "delays.txt"
    order = np.argsort(nominal["codes"])
    np.savetxt(table, np.column_stack((nominal["codes"][order], nominal["delays"][order] * 1e12)),
               fmt=("%d", "%.4f"), header="code delay_ps")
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
    print(f"dtc.rise_edge_ps = {nominal['rise'] * 1e12:.3f}")
    print(f"dtc.fall_edge_ps = {nominal['fall'] * 1e12:.3f}")
    print(f"dtc.edge_ps = {max(nominal['rise'], nominal['fall']) * 1e12:.3f}")
    print(f"dtc.power_mean_uw = {nominal['power'] * 1e6:.2f}")
    if noise is not None:
        print(f"dtc at code {CODES - 1}: trip {noise['trip']:.4f} V, sink {noise['sink'] * 1e6:.1f} uA, "
              f"ramp {noise['ramp_time'] * 1e12:.1f} ps, {noise['capacitance'] * 1e15:.1f} fF")
        print("jitter estimate, BSIM-CMG default noise parameters: "
              f"ramp and comparator {noise['running'] * 1e15:.1f} fs, reset {noise['reset'] * 1e15:.1f} fs")
        print(f"dtc.jitter_fs = {noise['jitter'] * 1e15:.1f}")
        print(f"dtc.power_uw = {noise['power'] * 1e6:.2f}")
    if runs:
        inls = []
        for seed, run in zip(seeds, runs):
            seeded = measure.dtc_linearity(run["codes"], run["delays"])
            inls.append(seeded["inl"])
            print(f"seed {seed:2d}: range {seeded['range'] * 1e12:.2f} ps, inl {seeded['inl'] * 1e12:.4f} ps "
                  f"at code {seeded['inl_code']}")
        seed, inl = measure.worst_seed(seeds, inls)
        print(f"dtc.seeds = {len(seeds)}")
        print(f"dtc.worst_seed = {seed}")
        print(f"dtc.inl_ps = {inl * 1e12:.4f}")


if __name__ == "__main__":
    spice.entry("dtc", main)
