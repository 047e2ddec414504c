"""The behavioural SystemVerilog model in Icarus against the logic closed around model.chip."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (ROOT, HERE / "logic"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model.params import DIVIDES  # noqa: E402
from model.sv import figures as sv_figures  # noqa: E402
from obeliq import measure  # noqa: E402

FIGURES = ROOT / "tests" / "cases" / "logic_tt.json"
SOURCES = ("obeliq_analog.sv", "obeliq.sv", "obeliq_tb.sv")
TOP = "obeliq_tb"
DEFAULT_DIVIDES = (16, 20, 16)
# relative difference allowed on every lock time against model.chip
TOLERANCE = 0.05
# harness.Harness.lock_time_ns: the error stays under 10 ps for the last 64 cycles of the run
LOCK_LIMIT_S = 10e-12
SETTLE_CYCLES = 64
CODES = ("band", "g", "ps", "tp_count")
# rising edges of clk_i counted over the last reference cycles of each run, and the I to Q spacing allowed
CLOCK_CYCLES = 64
QUADRATURE_LIMIT_DEG = 0.5
KINDS = ("cold_start", "relock")


class TraceError(RuntimeError):
    pass


# behavioural model
def build(folder, figures=FIGURES):
    """Compiles the RTL and the model with an include generated from figures, and returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sv_figures.write_include(figures, folder / sv_figures.INCLUDE)
    output = folder / "obeliq.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / "sv" / name) for name in SOURCES]
    command = ["iverilog", "-g2012", "-s", TOP, "-I", str(folder), "-o", str(output)] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed ({result.returncode}):\n{result.stderr}")
    return output


def simulate(vvp, trace, divides):
    plusargs = [f"+out={trace}"] + [f"+n{k}={n}" for k, n in enumerate(divides)]
    Path(trace).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stderr}")
    return Path(trace)


# trace of the behavioural model
def _integer(text, what):
    try:
        return int(text)
    except ValueError:
        raise TraceError(f"trace: {what} {text!r} is not an integer") from None


def _real(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TraceError(f"trace: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TraceError(f"trace: {what} is {text}")
    return value


def _run(kind, n, result, first, end, where):
    if kind not in KINDS:
        raise TraceError(f"trace: {where} names no known run")
    if n not in DIVIDES:
        raise TraceError(f"trace: {where} has a divide of {n}")
    if not 0 <= first < end:
        raise TraceError(f"trace: {where} ends before it starts")
    return {"kind": kind, "n": n, "result": result, "first_cycle": first, "end_cycle": end}


def parse_trace(path):
    """Reference period, per-cycle errors (nan with the ring off), the runs and the codes of a trace."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "obeliq svmodel trace":
        raise TraceError(f"trace {path} is garbled: no heading")
    if lines[-1] != "end":
        raise TraceError(f"trace {path} is cut short: no end line")

    t_ref = None
    errors = []
    runs = []
    clocks = []
    codes = None
    for number, line in enumerate(lines[1:-1], start=2):
        where = f"line {number}"
        words = line.split()
        if not words:
            raise TraceError(f"trace: {where} is empty")
        if words[0] == "cycle" and len(words) == 7:
            if _integer(words[1], "cycle") != len(errors):
                raise TraceError(f"trace: {where} is out of order")
            running = _integer(words[2], "ring flag")
            error = _real(words[3], "error")
            errors.append(error if running else math.nan)
        elif words[0] == "t_ref_s" and len(words) == 2:
            t_ref = _real(words[1], "reference period")
        elif words[0] == "run" and len(words) == 6:
            runs.append(_run(words[1], *(_integer(word, "run field") for word in words[2:]), where))
        elif words[0] == "clock" and len(words) == 5:
            clocks.append({"n": _integer(words[1], "clock divide"), "rises": _integer(words[2], "edge count"),
                           "quadrature_deg": _real(words[3], "I to Q spacing"),
                           "offset_ps": _real(words[4], "clock offset")})
        elif words[0] == "codes" and len(words) == 5:
            codes = dict(zip(CODES, (_integer(word, "code") for word in words[1:])))
        else:
            raise TraceError(f"trace: {where} is garbled: {line[:60]!r}")
    if t_ref is None or t_ref <= 0:
        raise TraceError(f"trace {path} gives no reference period")
    if not runs or runs[0]["kind"] != "cold_start" or codes is None:
        raise TraceError(f"trace {path} holds no cold start")
    if any(run["end_cycle"] > len(errors) + 1 for run in runs):
        raise TraceError(f"trace {path} ends before its last run")
    if [clock["n"] for clock in clocks] != [run["n"] for run in runs]:
        raise TraceError(f"trace {path} does not give the output clock of every run")
    for run, clock in zip(runs, clocks):
        run["clock"] = clock
    return {"t_ref_s": t_ref, "error_s": np.asarray(errors), "runs": runs, "codes": codes}


def lock_ns(errors, t_ref, first, end):
    """Time from cycle first to the cycle after which |error| stays under LOCK_LIMIT_S up to end, None if never."""
    errors = np.nan_to_num(np.asarray(errors[first:end], dtype=float), nan=1.0)
    times = (first + np.arange(errors.size)) * t_ref
    try:
        return measure.lock_time(times, errors, LOCK_LIMIT_S, start=times[0], settle=SETTLE_CYCLES) * 1e9
    except (ValueError, IndexError):
        return None


def clock_lines(run, t_ref):
    """Printed figures of a run's output clock and the count of misses: N rising edges of clk_i
    a reference cycle and Q a quarter cycle behind I."""
    clock = run["clock"]
    name = f"clock_{run['n']}"
    hz = clock["rises"] / (CLOCK_CYCLES * t_ref)
    lines = [f"{name} = {hz / 1e9:.4f} GHz, I to Q {clock['quadrature_deg']:.3f} deg, "
             f"clk_i {clock['offset_ps']:+.2f} ps behind ref_in"]
    misses = 0
    if clock["rises"] != CLOCK_CYCLES * run["n"]:
        misses += 1
        lines.append(f"miss: {name} gave {clock['rises']} rising edges in {CLOCK_CYCLES} reference cycles")
    if abs(clock["quadrature_deg"] - 90) > QUADRATURE_LIMIT_DEG:
        misses += 1
        lines.append(f"miss: {name} has Q more than {QUADRATURE_LIMIT_DEG} deg from a quarter cycle behind I")
    return lines, misses


def model_runs(trace):
    runs = []
    for run in trace["runs"]:
        locked = run["result"] == 0
        time = lock_ns(trace["error_s"], trace["t_ref_s"], run["first_cycle"], run["end_cycle"]) if locked else None
        runs.append(dict(run, lock_ns=time))
    return runs


# logic closed around model.chip
def reference(folder, figures, divides):
    import runner

    folder, library = runner.prepare(Path(folder) / "reference")
    output = folder / "svmodel_reference.json"
    output.unlink(missing_ok=True)
    environment = {"OBELIQ_LIBRARY": str(library), "OBELIQ_FIGURES": str(Path(figures).resolve()),
                   "OBELIQ_SVMODEL_DIVIDES": ",".join(str(n) for n in divides),
                   "OBELIQ_SVMODEL_RESULTS": str(output)}
    failed = runner.failed_cases(runner.parse_results(runner.simulate(folder, "svmodel_reference", environment)))
    if failed:
        raise RuntimeError(f"the closure around model.chip failed its own checks, see {folder}/svmodel_reference.log")
    return output


def parse_reference(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"reference {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TraceError(f"reference {path} is garbled: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list) or not data["runs"]:
        raise TraceError(f"reference {path} holds no runs")
    codes = data.get("codes")
    if not isinstance(codes, dict) or any(not isinstance(codes.get(key), int) for key in CODES):
        raise TraceError(f"reference {path} holds no codes")
    runs = []
    for index, run in enumerate(data["runs"]):
        where = f"reference run {index}"
        if not isinstance(run, dict) or run.get("kind") not in KINDS or run.get("n") not in DIVIDES:
            raise TraceError(f"{where} is garbled")
        time = run.get("lock_ns")
        if time is not None and (isinstance(time, bool) or not isinstance(time, (int, float))
                                 or not math.isfinite(time) or time < 0):
            raise TraceError(f"{where} has no lock time")
        runs.append({"kind": run["kind"], "n": run["n"], "lock_ns": time})
    return {"runs": runs, "codes": codes}


# comparison
def compare(model, reference, tolerance=TOLERANCE):
    """Printed lines and the count of misses: every run locked on both sides within tolerance of
    model.chip's time, the output clocks right, and the same codes."""
    lines = []
    misses = 0
    if [(run["kind"], run["n"]) for run in model["runs"]] != [(run["kind"], run["n"]) for run in reference["runs"]]:
        return ["the two sides did not run the same cold start and divide changes"], 1
    previous = None
    for ours, theirs in zip(model["runs"], reference["runs"]):
        name = f"{ours['kind']}_{ours['n']}" if previous is None else f"relock_{previous}_{ours['n']}"
        previous = ours["n"]
        if ours["lock_ns"] is None or theirs["lock_ns"] is None:
            misses += 1
            lines.append(f"{name}: not locked ({'behavioural model' if ours['lock_ns'] is None else 'model.chip'})")
            continue
        difference = (ours["lock_ns"] - theirs["lock_ns"]) / theirs["lock_ns"]
        lines.append(f"{name}_ns = {ours['lock_ns']:.1f}, model.chip {theirs['lock_ns']:.1f}, "
                     f"difference {100 * difference:+.2f}%")
        if abs(difference) > tolerance:
            misses += 1
            lines.append(f"miss: {name} differs from model.chip by more than {100 * tolerance:.0f}%")
    for run in model["runs"]:
        clock, missed = clock_lines(run, model["t_ref_s"])
        lines += clock
        misses += missed
    for key in CODES:
        lines.append(f"{key} = {model['codes'][key]}, model.chip {reference['codes'][key]}")
        if model["codes"][key] != reference["codes"][key]:
            misses += 1
            lines.append(f"miss: {key} differs from model.chip")
    return lines, misses


def check(folder, figures=FIGURES, divides=DEFAULT_DIVIDES, reference_path=None, tolerance=TOLERANCE):
    folder = Path(folder).resolve()
    trace = simulate(build(folder, figures), folder / "trace.txt", divides)
    parsed = parse_trace(trace)
    model = {"runs": model_runs(parsed), "codes": parsed["codes"], "t_ref_s": parsed["t_ref_s"]}
    reference_path = reference_path or reference(folder, figures, divides)
    lines, misses = compare(model, parse_reference(reference_path), tolerance)
    return lines + [f"svmodel_misses = {misses}"], misses


def divide_list(text):
    divides = tuple(int(item) for item in text.split(","))
    if not 1 <= len(divides) <= 3 or any(n not in DIVIDES for n in divides):
        raise argparse.ArgumentTypeError(f"one to three divides of {DIVIDES}, not {text!r}")
    return divides


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build folder")
    parser.add_argument("--figures", default=str(FIGURES), help="block figures of the corner")
    parser.add_argument("--divides", type=divide_list, default=DEFAULT_DIVIDES,
                        help="the cold start's divide, then each divide change, as 16,20,16")
    parser.add_argument("--reference", help="results of an earlier closure around model.chip, in place of a new run")
    options = parser.parse_args(arguments)
    try:
        lines, misses = check(options.folder, options.figures, options.divides, options.reference)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"svmodel: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
