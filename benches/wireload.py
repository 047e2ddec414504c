#!/usr/bin/env python3
"""Every analog row's bench at every sign-off corner with a given wire load, with a results table.

    python3 benches/wireload.py [FOLDER] [--load FARAD] [--jobs N] [--run NAME]
                                [--reference VALUES_CSV] [--bench NAME ...] [--corner NAME ...]
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

BENCHES = ROOT / "benches"
SIGNOFF_LOAD = "0.15f"
DOUBLED_LOAD = "0.30f"
CORNERS = ("tt", "ss", "ff")
OSC_TEMPS = (-40, 125)
# the oscillator first, then the longest benches, so the last runs to start are short
ORDER = ("osc", "loop", "model", "iq")


@dataclass
class Limit:
    row: str
    low: float = None
    high: float = None


@dataclass
class Run:
    bench: str
    corner: str
    temp: int = None

    @property
    def label(self):
        return self.corner if self.temp is None else f"{self.corner}_temp_{self.temp}"


def spec_rows(paths=(crossings.LIMITS, crossings.OWN_ROWS)):
    """Every row that gates sign-off, as {figure: [(row, low, high, corners)]}, stretch rows left out."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec.get("stretch"):
                    continue
                rows.setdefault(spec["figure"], []).append(
                    (spec["name"], spec.get("min"), spec.get("max"), tuple(spec.get("corners", CORNERS))))
    return rows


def limits_at(rows, bench, corner):
    """{figure name: [Limit]} of a bench's rows that hold at the corner."""
    found = {}
    for figure, entries in rows.items():
        owner, _, name = figure.partition(".")
        if owner != bench:
            continue
        for row, low, high, corners in entries:
            if corner in corners:
                found.setdefault(name, []).append(Limit(row, low, high))
    return found


def judge(value, limits):
    """pass or fail against every limit, and the smallest margin (negative on a miss) in the limit's units."""
    if value is None or math.isnan(value):
        return "failure", None
    margins = []
    for limit in limits:
        if limit.low is not None:
            margins.append(value - limit.low)
        if limit.high is not None:
            margins.append(limit.high - value)
    if not margins:
        raise ValueError("a row without a limit")
    margin = min(margins)
    return ("pass" if margin >= 0 else "fail"), margin


def runs(benches=None, corners=None):
    chosen = []
    for bench in ORDER:
        if benches and bench not in benches:
            continue
        for corner in CORNERS:
            if corners and corner not in corners:
                continue
            if bench == "osc":
                chosen += [Run(bench, corner, temp) for temp in OSC_TEMPS]
            else:
                chosen.append(Run(bench, corner))
    if not chosen:
        raise ValueError("no bench runs at the chosen corners")
    return chosen


def environment(run, load):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("OBELIQ_", "SIGNOFF_", "SSPD_", "LPF_"))}
    env.update(OBELIQ_CORNER=run.corner, OBELIQ_CWIRE=load, PYTHONDONTWRITEBYTECODE="1")
    if run.temp is not None:
        env["OBELIQ_TEMP"] = str(run.temp)
    return env


def command(run, folder):
    script = {"osc": "osc.py", "iq": "iq.py", "model": "model_bench.py", "loop": "loop.py"}[run.bench]
    return [sys.executable, str(BENCHES / script), str(folder)]


def execute(folder, run, load):
    folder = Path(folder) / run.bench / run.label
    folder.mkdir(parents=True, exist_ok=True)
    outcome = crossings.Outcome()
    start = time.monotonic()
    result = subprocess.run(command(run, folder), cwd=folder, env=environment(run, load), capture_output=True,
                            text=True)
    outcome.returncode, outcome.stdout, outcome.stderr = result.returncode, result.stdout, result.stderr
    outcome.seconds = time.monotonic() - start
    (folder / "stdout.log").write_text(outcome.stdout)
    (folder / "stderr.log").write_text(outcome.stderr)
    outcome.commit = crossings.commit()
    (folder / "exit.txt").write_text(f"{outcome.returncode} {outcome.seconds:.0f} {outcome.commit}\n")
    return outcome


def stored(folder, run):
    """The outcome of a run already in the folder, from its logs and exit.txt."""
    folder = Path(folder) / run.bench / run.label
    try:
        fields = (folder / "exit.txt").read_text().split()
        if len(fields) not in (2, 3):
            raise ValueError
        outcome = crossings.Outcome()
        outcome.returncode, outcome.seconds = int(fields[0]), float(fields[1])
        outcome.commit = fields[2] if len(fields) == 3 else None
        outcome.stdout = (folder / "stdout.log").read_text()
        outcome.stderr = (folder / "stderr.log").read_text()
    except (OSError, ValueError):
        raise ValueError(f"no finished run in {folder}") from None
    return outcome


def where_label(where):
    """A sign-off place ('tt' or 'ss temp=-40') as the bench run's label ('tt', 'ss_temp_-40')."""
    parts = where.split()
    if len(parts) == 1 and parts[0] in CORNERS:
        return parts[0]
    if len(parts) == 2 and parts[0] in CORNERS and parts[1].startswith("temp="):
        temp = parts[1].partition("=")[2]
        if temp.lstrip("-").isdigit():
            return f"{parts[0]}_temp_{int(temp)}"
    raise ValueError(f"cannot read the place '{where}'")


def reference_figures(path, rows):
    """{(bench, label): {figure: [values]}} from sign-off's spec/values.csv, one row's values for each figure."""
    figure_of = {row: figure for figure, entries in rows.items() for row, *_ in entries}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a table of row, where and value")
        taken, found = {}, {}
        for line in reader:
            if line["row"] not in figure_of:
                continue
            bench, _, name = figure_of[line["row"]].partition(".")
            key = (bench, where_label(line["where"]))
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: cannot read the value '{line['value']}' of {line['row']}") from None
            # rows that share a figure repeat its values, so one row gives them
            if taken.setdefault((key, name), line["row"]) != line["row"]:
                continue
            found.setdefault(key, {}).setdefault(name, []).append(value)
    if not found:
        raise ValueError(f"{path} holds no figure of a gating row")
    return found


def rows_of(run, outcome, limits, reference=None):
    """(bench, corner, figure, value, reference value, limit, state, margin, reference margin, note) for each
    row's figure."""
    note = ""
    if outcome.returncode != 0:
        last = [line for line in outcome.stderr.splitlines() if line.strip()]
        note = f"exit {outcome.returncode}" + (f": {last[-1].strip()}" if last else "")
    try:
        values = crossings.parse(outcome.stdout, [crossings.Figure(name) for name in limits])
    except ValueError as error:
        values, note = {}, str(error)
    rows = []
    for name, held in sorted(limits.items()):
        found = values.get(name, [])
        before = (reference or {}).get((run.bench, run.label), {}).get(name, [])
        limit = ", ".join(f"{entry.row} {crossings.limit_text(crossings.Figure(name, entry.low, entry.high))}"
                          for entry in held)
        if not found:
            rows.append((run.bench, run.label, name, None, None, limit, "failure", None, None, note or "not printed"))
            continue
        for index, value in enumerate(found):
            state, margin = judge(value, held)
            old = before[index] if index < len(before) else None
            old_margin = None if old is None else judge(old, held)[1]
            rows.append((run.bench, run.label, name if len(found) == 1 else f"{name} #{index + 1}", value, old,
                         limit, state, margin, old_margin, note))
    return rows


def table(rows, load):
    header = ("bench", "corner", "figure", f"at {SIGNOFF_LOAD}", f"at {load}", "limit", f"margin at {SIGNOFF_LOAD}",
              f"margin at {load}", "state", "note")
    lines = [header] + [(bench, corner, name, _number(old), _number(value), limit, _number(old_margin),
                         _number(margin), state, note)
                        for bench, corner, name, value, old, limit, state, margin, old_margin, note in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    return "\n".join(" ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " " + line[-1]
                     for line in lines).rstrip() + "\n"


def _number(value):
    return "" if value is None else f"{value:.4g}"


def results_text(outcomes, chosen, load, limits, reference, run_name, wall, commit):
    rows, seconds = [], []
    for run in chosen:
        if run.label in outcomes.get(run.bench, {}):
            outcome = outcomes[run.bench][run.label]
            rows += rows_of(run, outcome, limits(run), reference)
            at = getattr(outcome, "commit", None)
            seconds.append(f"{run.bench} {run.label} {outcome.seconds:.0f} s" + (f" at {at}" if at else ""))
    failures = sum(row[6] in ("fail", "failure") for row in rows)
    waiting = len(chosen) - sum(len(done) for done in outcomes.values())
    text = (f"wire load of {load} on each local net, {run_name or 'benches/wireload.py'} at {commit}\n"
            f"command: {' '.join(sys.argv)}\n\n" + table(rows, load) + f"\nfailures = {failures}\n"
            + (f"runs not finished = {waiting}\n" if waiting else "")
            + ("" if wall is None else f"wall_s = {wall:.0f}\n") + "\nbench run times:\n" + "\n".join(seconds) + "\n")
    return text, rows


def rst_table(rows, load, heading):
    """The results as an RST list-table, for doc/wireload.rst to include."""
    header = ("Bench", "Corner", "Figure", f"At {SIGNOFF_LOAD}F", f"At {load}F", "Limit", f"Margin at {SIGNOFF_LOAD}F",
              f"Margin at {load}F", "State")
    lines = [f".. generated by benches/wireload.py --table --rst from the run at {heading}; not edited by hand", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + [(bench, _place(corner), f"``{name}``", _number(old), _number(value), limit, _number(old_margin),
                            _number(margin), state + (f" ({note})" if note else ""))
                           for bench, corner, name, value, old, limit, state, margin, old_margin, note in rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _place(label):
    corner, _, temp = label.partition("_temp_")
    return f"{corner}, {temp} °C" if temp else corner


def run_all(folder, load, jobs, run_name, reference=None, benches=None, corners=None, table_only=False, rst=None):
    folder = Path(folder).resolve()
    chosen = runs(benches, corners)
    rows = spec_rows()
    reference_path = reference
    reference = reference_figures(reference, rows) if reference else None
    outcomes = {}
    lock = threading.Lock()
    started = time.monotonic()

    def limits(run):
        return limits_at(rows, run.bench, run.corner)

    if table_only:
        try:
            commit = (folder / "commit.txt").read_text().strip()
        except OSError:
            raise ValueError(f"no wire-load run in {folder}") from None
        for run in chosen:
            outcomes.setdefault(run.bench, {})[run.label] = stored(folder, run)
        wall = None
    else:
        folder.mkdir(parents=True, exist_ok=True)
        commit = crossings.commit()
        (folder / "commit.txt").write_text(commit + "\n")

        def one(run):
            outcome = execute(folder, run, load)
            with lock:
                outcomes.setdefault(run.bench, {})[run.label] = outcome
                print(f"{run.bench} {run.label}: {outcome.seconds:.0f} s", flush=True)
                text, _ = results_text(outcomes, chosen, load, limits, reference, run_name,
                                       time.monotonic() - started, commit)
                (folder / "results.txt").write_text(text)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(one, chosen))
        wall = time.monotonic() - started

    text, table_rows = results_text(outcomes, chosen, load, limits, reference, run_name, wall, commit)
    if not table_only:
        (folder / "results.txt").write_text(text)
    if rst:
        reruns = sorted({getattr(outcome, "commit", None) for done in outcomes.values() for outcome in done.values()}
                        - {None, commit})
        heading = f"{commit} ({run_name or 'benches/wireload.py'})" + (
            f", some runs at {', '.join(reruns)}" if reruns else "") + (
            ", beside a sign-off run's spec/values.csv" if reference_path else "")
        Path(rst).write_text(rst_table(table_rows, load, heading))
    print(text, end="")
    return "failures = 0\n" in text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/wireload"))
    parser.add_argument("--load", default=DOUBLED_LOAD, help="wire load on each local net (default 0.30f)")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once")
    parser.add_argument("--run", help="name of the run for the table's title")
    parser.add_argument("--reference", help="spec/values.csv of a sign-off run at 0.15 fF, for the side-by-side column")
    parser.add_argument("--bench", action="append", choices=ORDER, help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only at this corner (repeatable)")
    parser.add_argument("--table", action="store_true", help="tabulate the runs already in the folder, running none")
    parser.add_argument("--rst", help="write the table as an RST list-table to this file")
    args = parser.parse_args()
    try:
        passed = run_all(args.folder, args.load, args.jobs, args.run, args.reference, args.bench, args.corner,
                         args.table, args.rst)
    except ValueError as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
