#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the operating range, with a results table.

    python3 benches/crossings.py [FOLDER] [--jobs N] [--timeout SECONDS] [--run NAME]
                                 [--bench NAME ...] [--crossing NAME ...]
    python3 benches/crossings.py ring-op FOLDER
    python3 benches/crossings.py deadzone FOLDER
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import DIVIDES  # noqa: E402

BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff/obeliq.limits.toml"
OWN_ROWS = ROOT / "signoff/obeliq.toml"

CROSSINGS = {
    "ss_cold_low_vdd": {"OBELIQ_CORNER": "ss", "OBELIQ_TEMP": "-40", "OBELIQ_VDD": "0.665"},
    "ff_hot_low_vdd": {"OBELIQ_CORNER": "ff", "OBELIQ_TEMP": "125", "OBELIQ_VDD": "0.665"},
    "ss_passives_low": {"OBELIQ_CORNER": "ss", "OBELIQ_RFACTOR": "0.8", "OBELIQ_CFACTOR": "0.8"},
    "ff_passives_high": {"OBELIQ_CORNER": "ff", "OBELIQ_RFACTOR": "1.2", "OBELIQ_CFACTOR": "1.2"},
}
PASSIVES = ("ss_passives_low", "ff_passives_high")
RING_BANDS = (0, 15)
VCTRL_LABELS = ("low", "high")


@dataclass
class Figure:
    name: str
    low: float = None
    high: float = None
    row: str = ""
    count: int = 1
    labels: tuple = ()


@dataclass
class Bench:
    name: str
    command: list
    figures: list
    folder_env: str = None
    crossings: tuple = tuple(CROSSINGS)
    script: Path = None


@dataclass
class Row:
    crossing: str
    bench: str
    figure: str
    value: float = None
    limit: str = ""
    state: str = "failure"
    note: str = ""


@dataclass
class Outcome:
    returncode: int = None
    stdout: str = ""
    stderr: str = ""
    seconds: float = 0.0
    timed_out: bool = False
    missing_script: bool = False
    rows: list = field(default_factory=list)


def spec_limits(paths=(LIMITS, OWN_ROWS)):
    """Limits of every sign-off row by figure, the specification's and the project's own, stretch rows left out."""
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return {spec["figure"]: (spec.get("min"), spec.get("max"), spec["name"])
            for spec in specs if not spec.get("stretch")}


def signoff_figure(bench, name, count=1, labels=()):
    low, high, row = spec_limits()[f"{bench}.{name}"]
    return Figure(name, low, high, row, count, labels)


def benches():
    # the sign-off rows come first, so a stopped run has measured them
    python = sys.executable
    this = str(Path(__file__).resolve())
    divides = tuple(f"N={divide}" for divide in DIVIDES)
    return [
        Bench("osc", [python, str(BENCHES / "osc.py")], [
            signoff_figure("osc", "fmin_ghz"), signoff_figure("osc", "fmax_ghz"),
            signoff_figure("osc", "overlap_pct")]),
        Bench("ring_start", [python, str(BENCHES / "ring_start.py")], [
            Figure("started_band0", low=1, high=1, row="ring starts"), Figure("start_ns_band0"),
            Figure("started_band15", low=1, high=1, row="ring starts"), Figure("start_ns_band15")],
            script=BENCHES / "ring_start.py"),
        Bench("model", [python, str(BENCHES / "model_bench.py")], [
            signoff_figure("model", "bandwidth_mhz", len(DIVIDES), divides),
            signoff_figure("model", "peaking_db", len(DIVIDES), divides),
            signoff_figure("model", "relock_ns"), signoff_figure("model", "cold_start_ns")],
            crossings=PASSIVES),
        Bench("ring_op", [python, this, "ring-op"], [
            Figure(f"pair_margin_band{band}_{label}_mv", low=0.0, row="pair in saturation")
            for band in RING_BANDS for label in VCTRL_LABELS
        ] + [Figure(f"tail_band{band}_{label}_v") for band in RING_BANDS for label in VCTRL_LABELS]),
        Bench("lpf_preset", [python, str(BENCHES / "lpf_preset.py")], [
            Figure("lpf.vmid_mv"), Figure("lpf.settle_0mv_ns"), Figure("lpf.settle_550mv_ns"),
            Figure("lpf.leak_550mv_pa")], folder_env="LPF_FOLDER"),
        Bench("fll", [python, str(BENCHES / "fll.py")], [
            Figure("icp_up_ua_0"), Figure("icp_dn_ua_0"), Figure("icp_up_ua_15"), Figure("icp_dn_ua_15"),
            Figure("zone_acquire_up_ps"),
            Figure("zone_acquire_dn_ps"), Figure("zone_locked_up_ps"), Figure("zone_locked_dn_ps"),
            Figure("overlap_ps"), Figure("quiet_pulses", high=0, row="no pulse at zero error"),
            Figure("refbuf_delay_rise_ps"), signoff_figure("model", "cp_leakage_na"),
            signoff_figure("model", "acquire_margin"), signoff_figure("model", "locked_margin"),
            signoff_figure("model", "blanked_ratio"), Figure("kick_ratio")]),
        Bench("fll_deadzone", [python, this, "deadzone"], [
            Figure(f"firing_{mode}_{side}_ps") for mode in ("acquire", "locked") for side in ("up", "dn")
        ] + [
            Figure(f"{mode}_zero_{flag}", high=0, row="no pulse at zero error")
            for mode in ("acquire", "locked") for flag in ("upq", "dnq")]),
        Bench("sspd", [python, str(BENCHES / "sspd.py")], [
            Figure("sampler.window_ps"), Figure("sampler.offset_ps"), Figure("sampler.droop_mv"),
            Figure("pulser.tp_ns"), Figure("pulser.margin_ps", low=0.0, row="pulse after window"),
            Figure("gm.gm_us"), Figure("gm.compression_mid_pct")], folder_env="SSPD_FOLDER"),
        Bench("divider", [python, str(BENCHES / "divider.py")], [
            Figure("divides_at_4p0ghz", low=1, high=1, row="divides at 4 GHz"),
            Figure("top_failures", high=0, row="divides at 6.5 GHz"),
            Figure("fmax_ok_ghz"), Figure("delay_ps")], folder_env="OBELIQ_RUN"),
    ]


def parse(text, figures):
    """Values of the wanted figures from a bench's 'name = value' lines, in printed order."""
    wanted = {figure.name for figure in figures}
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable figure line: {line.strip()!r}") from None
        values.setdefault(match.group(1), []).append(value)
    return values


def limit_text(figure):
    if figure.low is not None and figure.high is not None:
        return f"= {figure.low:g}" if figure.low == figure.high else f"{figure.low:g} to {figure.high:g}"
    if figure.low is not None:
        return f">= {figure.low:g}"
    if figure.high is not None:
        return f"<= {figure.high:g}"
    return ""


def judge(figure, value):
    if math.isnan(value):
        return "failure", "not a number"
    if figure.low is None and figure.high is None:
        return "measured", ""
    if figure.low is not None and value < figure.low:
        return "fail", ""
    if figure.high is not None and value > figure.high:
        return "fail", ""
    return "pass", ""


def rows_of(crossing, bench, outcome):
    """One row a figure, and a failure row for a run that did not end cleanly."""
    rows = []
    if outcome.missing_script:
        return [Row(crossing, bench.name, "(run)", note="not built")]
    reason = ""
    if outcome.timed_out:
        reason = f"timed out after {outcome.seconds:.0f} s"
    elif outcome.returncode != 0:
        last = [line for line in outcome.stderr.splitlines() if line.strip()]
        reason = f"exit {outcome.returncode}" + (f": {last[-1].strip()}" if last else "")
    try:
        values = parse(outcome.stdout, bench.figures)
    except ValueError as error:
        return [Row(crossing, bench.name, "(run)", note=str(error))]
    if reason:
        rows.append(Row(crossing, bench.name, "(run)", note=reason))
    for figure in bench.figures:
        found = values.get(figure.name, [])
        labels = figure.labels or ("",) * figure.count
        if found and len(found) != figure.count:
            rows.append(Row(crossing, bench.name, figure.name, limit=limit_text(figure),
                            note=f"{len(found)} values printed, {figure.count} expected"))
            continue
        for index, label in enumerate(labels):
            name = f"{figure.name} {label}".strip()
            if not found:
                rows.append(Row(crossing, bench.name, name, limit=limit_text(figure),
                                note=reason or "not printed"))
                continue
            state, note = judge(figure, found[index])
            rows.append(Row(crossing, bench.name, name, found[index], limit_text(figure), state, note))
    return rows


def environment(crossing):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("OBELIQ_", "SIGNOFF_", "SSPD_", "LPF_"))}
    env.update(CROSSINGS[crossing])
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    return env


def run_bench(folder, crossing, bench, timeout):
    outcome = Outcome()
    if bench.script is not None and not bench.script.exists():
        outcome.missing_script = True
        return outcome
    folder = Path(folder) / crossing / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(crossing)
    command = list(bench.command)
    if bench.folder_env:
        env[bench.folder_env] = str(folder)
    else:
        command.append(str(folder))
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
        outcome.returncode, outcome.stdout, outcome.stderr = result.returncode, result.stdout, result.stderr
    except subprocess.TimeoutExpired as error:
        outcome.timed_out = True
        outcome.stdout = _text(error.stdout)
        outcome.stderr = _text(error.stderr)
    outcome.seconds = time.monotonic() - start
    (folder / "stdout.log").write_text(outcome.stdout)
    (folder / "stderr.log").write_text(outcome.stderr)
    return outcome


def _text(data):
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


def table(rows):
    header = ("crossing", "bench", "figure", "value", "limit", "state", "note")
    lines = [header] + [(row.crossing, row.bench, row.figure, "" if row.value is None else f"{row.value:.4g}",
                         row.limit, row.state, row.note) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    return "\n".join(" ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " " + line[-1]
                     for line in lines).rstrip() + "\n"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with local changes" if dirty else "")


def results_text(outcomes, tasks, run_name, wall):
    rows, seconds = [], []
    for crossing, bench in tasks:
        if (crossing, bench.name) in outcomes:
            outcome = outcomes[(crossing, bench.name)]
            rows += rows_of(crossing, bench, outcome)
            seconds.append(f"{crossing} {bench.name} {outcome.seconds:.0f} s")
    failures = sum(row.state in ("fail", "failure") for row in rows)
    waiting = len(tasks) - len(outcomes)
    return (f"crossings of the operating range, {run_name or 'benches/crossings.py'} at {commit()}\n"
            f"command: {' '.join(sys.argv)}\n\n" + table(rows)
            + f"\nfailures = {failures}\n" + (f"runs not finished = {waiting}\n" if waiting else "")
            + f"wall_s = {wall:.0f}\n\nbench run times:\n" + "\n".join(seconds) + "\n")


def selected(names=None, crossings=None):
    """The (crossing, bench) runs in crossing order, and the queue that takes bench after bench."""
    every = benches()
    for wanted, known in ((names, [bench.name for bench in every]), (crossings, list(CROSSINGS))):
        unknown = sorted(set(wanted or ()) - set(known))
        if unknown:
            raise ValueError(f"unknown {', '.join(unknown)}; choose from {', '.join(known)}")
    order = {crossing: index for index, crossing in enumerate(CROSSINGS)}
    tasks = sorted(((crossing, bench) for bench in every for crossing in bench.crossings
                    if (not names or bench.name in names) and (not crossings or crossing in crossings)),
                   key=lambda task: order[task[0]])
    if not tasks:
        raise ValueError("no bench runs at the chosen crossings")
    queue = [task for bench in every for task in tasks if task[1].name == bench.name]
    return tasks, queue


def run_all(folder, jobs, timeout, run_name, names=None, crossings=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tasks, queue = selected(names, crossings)
    outcomes = {}
    lock = threading.Lock()
    started = time.monotonic()

    def one(task):
        crossing, bench = task
        outcome = run_bench(folder, crossing, bench, timeout)
        with lock:
            outcomes[(crossing, bench.name)] = outcome
            print(f"{crossing} {bench.name}: {outcome.seconds:.0f} s", flush=True)
            # the table is rewritten after every run, so a stopped run leaves what it measured
            text = results_text(outcomes, tasks, run_name, time.monotonic() - started)
            (folder / "results.txt").write_text(text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, queue))
    text = results_text(outcomes, tasks, run_name, time.monotonic() - started)
    (folder / "results.txt").write_text(text)
    print(text, end="")


def pair_margin(figures, key_one, key_two):
    """Smaller vds less vdsat of the two pair devices."""
    return min(figures[f"vds_{key_one}"] - figures[f"sat_{key_one}"],
               figures[f"vds_{key_two}"] - figures[f"sat_{key_two}"])


def ring_operating_points(folder):
    sys.path.insert(0, str(BENCHES))
    import osc
    import ring_op
    from obeliq import spice

    folder = Path(folder)
    for band in RING_BANDS:
        for label, vctrl in zip(VCTRL_LABELS, (osc.VCTRL[0], osc.VCTRL[-1])):
            where = folder / f"band{band}_{label}"
            where.mkdir(parents=True, exist_ok=True)
            figures = spice.run(ring_op.operating_point(where, band, vctrl), where, "op")
            margin = pair_margin(figures, "pair_nn1p", "pair_nn2p")
            print(f"pair_margin_band{band}_{label}_mv = {margin * 1e3:.1f}")
            print(f"tail_band{band}_{label}_v = {figures['tail']:.4f}")
            print(f"common_band{band}_{label}_v = {figures['common']:.4f}")


def dead_zones(folder):
    sys.path.insert(0, str(BENCHES))
    import fll
    import fll_deadzone

    # corner_run drops OBELIQ_TEMP and OBELIQ_VDD, so the crossing's settings are put back
    # before every pump run
    crossing = {key: os.environ[key] for key in ("OBELIQ_TEMP", "OBELIQ_VDD") if key in os.environ}
    run_pump = fll.run_pump

    def pump_at_crossing(*args):
        os.environ.update(crossing)
        return run_pump(*args)

    fll.run_pump = pump_at_crossing
    zones, edges = fll_deadzone.corner_run(os.environ.get("OBELIQ_CORNER", "tt"), Path(folder))
    for (mode, side), value in zones.items():
        print(f"zone_{mode}_{side}_ps = {value:.1f}")
    for (mode, side), edge in fll_deadzone.firing_edges(zones, edges).items():
        print(f"firing_{mode}_{side}_ps = {edge[0] if edge else float('nan'):.1f}")
    for (mode, side, _offset, _skew), figures in edges:
        if side == "zero":
            print(f"{mode}_zero_upq = {int(fll_deadzone.fired(figures, 'upq'))}")
            print(f"{mode}_zero_dnq = {int(fll_deadzone.fired(figures, 'dnq'))}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] in ("ring-op", "deadzone"):
        if len(sys.argv) != 3:
            raise SystemExit(__doc__)
        (ring_operating_points if sys.argv[1] == "ring-op" else dead_zones)(sys.argv[2])
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/crossings"))
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one ngspice each")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds before a bench counts as hung")
    parser.add_argument("--run", help="name of the run for the table's title")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="run only at this crossing (repeatable)")
    args = parser.parse_args()
    try:
        selected(args.bench, args.crossing)
    except ValueError as error:
        parser.error(str(error))
    run_all(args.folder, args.jobs, args.timeout, args.run, args.bench, args.crossing)


if __name__ == "__main__":
    main()
