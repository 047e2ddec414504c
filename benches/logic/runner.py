"""Control logic bench in Icarus through cocotb, closed around the model."""

import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

TOP = "tb"
DIVIDES = (12, 14, 16, 18, 20)
RELOCKS = ((16, 20), (20, 16))
RELEASE_LAGS_PS = (100, 300, 500, 700)
STEPS = ("preset", "acquire", "settle", "lock")
LIBRARY = "libobeliq_bringup.so"
EVEN_SWEEP_PARTS = r"band_sweep/part=\d*[02468]$"
RELOCK_PHASES = r"relock_phases/"
THREAD_LIMITS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")
# simulators run side by side, fewer on a shared machine
SIMULATORS = "OBELIQ_LOGIC_SIMULATORS"


class ResultsError(RuntimeError):
    pass


# parsers
def parse_results(path):
    """(name, passed) for every case of a cocotb results file; a skipped case has not passed."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results file {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} is garbled: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"results file {path} is garbled: root element <{root.tag}>")

    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"results file {path} is garbled: a test case without a name")
        passed = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
        cases.append((name, passed))
    if not cases:
        raise ResultsError(f"results file {path} holds no test case")
    return cases


def failed_cases(cases):
    return [name for name, passed in cases if not passed]


# cases that fail on the present design, each with its cause; they are printed, and
# counted apart from the failures
LISTED_MISSES = {}


def split_misses(failed, listed=LISTED_MISSES):
    """(failures, listed misses) of the failed cases; a listed case that passes is reported by neither."""
    misses = [name for name in failed if name.split("/")[0] in listed]
    return [name for name in failed if name not in misses], misses


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _figure(entry, where):
    if not isinstance(entry, dict):
        raise ResultsError(f"corner results: {where} is not a record")
    for key in ("ns", "run_ns"):
        if not _number(entry.get(key)):
            raise ResultsError(f"corner results: {where} has no number for {key}")
    if not isinstance(entry.get("locked"), bool):
        raise ResultsError(f"corner results: {where} does not say whether it locked")
    return entry


def _code(entry, key, top, where, optional=False):
    """An integer code from 0 to top; with optional, null stands for none and only a missing key raises."""
    if key not in entry:
        raise ResultsError(f"corner results: {where} has no {key.replace('_', ' ')}")
    value = entry[key]
    if value is None and optional:
        return
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ResultsError(f"corner results: {where} has no {key.replace('_', ' ')}")


def _steps(entry, where):
    """Each step's time from the divide write, the first entry into its state; null for a step never taken.

    On a failure path the states come out of order (a preset after a failed acquire, before the lock of a
    recalibration), so each time is checked alone.
    """
    steps = entry.get("steps")
    if not isinstance(steps, dict) or set(steps) != set(STEPS):
        raise ResultsError(f"corner results: {where} does not give the time of each step")
    for step in STEPS:
        value = steps[step]
        if value is not None and (not _number(value) or value < 0):
            raise ResultsError(f"corner results: {where} has no time for its {step} step")


def parse_corner(path):
    """The corner figures written by test_corner, every cold start and relock present."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"corner results {path} are missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"corner results {path} are garbled: {error}") from None
    if not isinstance(data, dict):
        raise ResultsError(f"corner results {path} are garbled")

    cold = data.get("cold_start", {})
    relock = data.get("relock", {})
    figures = {"cold_start": {}, "relock": {}}
    for n in DIVIDES:
        where = f"cold start at N = {n}"
        entry = _figure(cold.get(str(n)), where)
        for key, top in (("gain_code", 7), ("band", 15), ("kcount", 4095), ("tp_count", 1023), ("pump_code", 15)):
            _code(entry, key, top, where)
        _code(entry, "level_code", 15, where, optional=True)
        figures["cold_start"][n] = entry
    for first, second in RELOCKS:
        for lag in RELEASE_LAGS_PS:
            where = f"relock {first} to {second} at a first lag of {lag} ps"
            entry = _figure(relock.get(relock_name(first, second, lag)), where)
            _steps(entry, where)
            figures["relock"][(first, second, lag)] = entry
    return figures


def relock_name(first, second, lag):
    return f"{first}_{second}_lag{lag}"


def corner_lines(figures):
    """Printed figures: the worst of each kind, the gain codes, every run by name, then the steps
    of the slowest relock of each direction."""
    def value(entry):
        return entry["ns"] if entry["locked"] else entry["run_ns"]

    cold = figures["cold_start"]
    relock = figures["relock"]
    lines = [f"cold_start_ns = {max(value(entry) for entry in cold.values()):.1f}",
             f"relock_ns = {max(value(entry) for entry in relock.values()):.1f}"]
    for key in ("gain_code", "band", "kcount", "pump_code"):
        lines += [f"{key}_{n} = {cold[n][key]}" for n in DIVIDES]
    lines += [f"level_code_{n} = {-1 if cold[n]['level_code'] is None else cold[n]['level_code']}" for n in DIVIDES]
    lines.append(f"tp_count = {cold[DIVIDES[0]]['tp_count']}")
    lines += [f"cold_start_{n}_ns = {value(cold[n]):.1f}" for n in DIVIDES]
    lines += [f"relock_{relock_name(first, second, lag)}_ns = {value(relock[(first, second, lag)]):.1f}"
              for first, second in RELOCKS for lag in RELEASE_LAGS_PS]

    # the first of equal times is taken
    for first, second in RELOCKS:
        worst = max(RELEASE_LAGS_PS, key=lambda lag: value(relock[(first, second, lag)]))
        entry = relock[(first, second, worst)]
        lines.append(f"relock_{first}_{second}_ns = {value(entry):.1f}")
        lines.append(f"relock_{first}_{second}_lag_ps = {worst}")
        for step in STEPS:
            time = entry["steps"][step]
            lines.append(f"relock_{first}_{second}_{step}_ns = {entry['run_ns'] if time is None else time:.1f}")

    for n in DIVIDES:
        if cold[n]["level_code"] is None:
            lines.append(f"no prediction: the counts of N = {n} put its level outside the codes, "
                         f"given as level_code_{n} = -1")
        if not cold[n]["locked"]:
            lines.append(f"not locked: cold start at N = {n} within its {cold[n]['run_ns']:.0f} ns run, "
                         f"whose length is given as its figure")
    for first, second in RELOCKS:
        for lag in RELEASE_LAGS_PS:
            entry = relock[(first, second, lag)]
            where = f"relock {first} to {second} at a first lag of {lag} ps"
            if not entry["locked"]:
                lines.append(f"not locked: {where} within its {entry['run_ns']:.0f} ns run, "
                             f"whose length is given as its figure")
            for step in STEPS:
                if entry["steps"][step] is None:
                    lines.append(f"not reached: the {step} step of {where}, whose run length is given as its figure")
    return lines


# build and run
def build_library(folder):
    output = folder / LIBRARY
    result = subprocess.run(["sh", str(ROOT / "bringup" / "build.sh"), str(output)], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"bring-up library build failed ({result.returncode}):\n{result.stderr}")
    return output


def build(folder, rtl=None):
    from cocotb_tools.runner import get_runner

    sources = sorted(Path(rtl or ROOT / "rtl").glob("*.sv")) + [HERE / "tb.sv"]
    try:
        get_runner("icarus").build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"],
                                   build_dir=folder / "sim", always=True, log_file=folder / "build.log")
    except (subprocess.CalledProcessError, SystemExit, RuntimeError) as error:
        raise RuntimeError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from None


def simulate(folder, module, environment, test_filter=None, name=None):
    from cocotb_tools.runner import get_runner

    # numpy's linear algebra would otherwise spread over every core
    environment = dict(environment, PYTHONDONTWRITEBYTECODE="1", **{variable: "1" for variable in THREAD_LIMITS})
    name = name or module
    results = folder / f"{name}.xml"
    results.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    work = folder / name
    work.mkdir(exist_ok=True)
    try:
        get_runner("icarus").test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                  build_dir=folder / "sim", test_dir=work, results_xml=str(results),
                                  extra_env=environment, log_file=log, test_filter=test_filter, seed=1)
    except (subprocess.CalledProcessError, SystemExit, RuntimeError) as error:
        raise RuntimeError(f"simulation of {name} failed ({error}), see {log}") from None
    return results


def prepare(build_folder, rtl=None):
    folder = Path(build_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = build_library(folder)
    build(folder, rtl)
    return folder, library


def logic(build_folder, rtl=None):
    from reset import run_reset

    folder, library = prepare(build_folder, rtl)
    environment = {"OBELIQ_LIBRARY": str(library)}

    # three simulators side by side: the even parts of the band sweep, the relocks
    # from spread start phases, and every other case
    filters = {"logic_sweep": EVEN_SWEEP_PARTS, "logic_relock": RELOCK_PHASES,
               "logic_cases": f"^(?!.*(?:{EVEN_SWEEP_PARTS}|{RELOCK_PHASES}))"}
    workers = int(os.environ.get(SIMULATORS, len(filters)))
    if not 1 <= workers <= len(filters):
        raise ValueError(f"{SIMULATORS} must be 1 to {len(filters)}, not {workers}")
    with ThreadPoolExecutor(workers) as pool:
        runs = [pool.submit(simulate, folder, "test_logic", environment, pattern, name)
                for name, pattern in filters.items()]
        results = [run.result() for run in runs]
    failed, misses = split_misses(failed_cases([case for path in results for case in parse_results(path)]))
    unknowns = run_reset(folder / "reset")

    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")
    for name in failed:
        print(f"failed: {name}")
    print(f"listed_misses = {len(misses)}")
    for name in misses:
        print(f"listed miss: {name}, {LISTED_MISSES[name.split('/')[0]]}")


def corner(figures_json, build_folder, rtl=None):
    from harness import load_params

    figures = Path(figures_json).resolve()
    load_params(figures)
    folder, library = prepare(build_folder, rtl)
    output = folder / "corner.json"
    output.unlink(missing_ok=True)
    environment = {"OBELIQ_LIBRARY": str(library), "OBELIQ_FIGURES": str(figures),
                   "OBELIQ_CORNER_RESULTS": str(output)}
    failed = failed_cases(parse_results(simulate(folder, "test_corner", environment)))

    for line in corner_lines(parse_corner(output)):
        print(line)
    print(f"corner_failures = {len(failed)}")
    for name in failed:
        print(f"failed: {name}")


def main(arguments):
    usage = "usage: runner.py logic [BUILD_FOLDER] | runner.py corner FIGURES_JSON BUILD_FOLDER"
    try:
        if arguments == ["logic"] and os.environ.get("SIGNOFF_DIR"):
            logic(os.environ["SIGNOFF_DIR"])
        elif len(arguments) == 2 and arguments[0] == "logic":
            logic(arguments[1])
        elif len(arguments) == 3 and arguments[0] == "corner":
            corner(arguments[1], arguments[2])
        else:
            print(usage, file=sys.stderr)
            return 2
    except (RuntimeError, ValueError, OSError) as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
