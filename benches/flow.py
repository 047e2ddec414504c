#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "asap7"
NICKNAME = "obeliq"
# the detailed router takes most of the flow's time and runs on every thread it is given, and sign-off's
# rerun of the whole flow with the planted constraint slip is the longest run after the other benches
CORES = 8
# beside sign-off's eight ngspice runs, eight router threads at equal priority took half the machine from the
# serial runs of the loop and model benches, so the flow runs at a lower priority and its threads sleep, in
# place of spinning, while they wait
NICE = 10


def flow_environment():
    return dict(os.environ, OMP_WAIT_POLICY="PASSIVE")


def lowered():
    os.nice(NICE)

# one corner's Liberty at a time, as the flow's CORNERS list them for the cells it may use
THRESHOLDS = ("RVT", "LVT")
LIBERTY = ("AO_{vt}_{process}_nldm_211120.lib.gz", "INVBUF_{vt}_{process}_nldm_220122.lib.gz",
           "OA_{vt}_{process}_nldm_211120.lib.gz", "SEQ_{vt}_{process}_nldm_220123.lib",
           "SIMPLE_{vt}_{process}_nldm_211120.lib.gz")
CORNERS = {"slow": "SS", "fast": "FF"}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
TNS = re.compile(r"^tns (max|min) (\S+)\s*$", re.MULTILINE)
AREA = re.compile(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.\s*$", re.MULTILINE)
DRC_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
ANTENNA_LINE = re.compile(r"ANT-0002")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\S+)\.\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: cannot read '{text}'")
    return float(text)


def parse_slack(text):
    """Worst setup and hold slack in ps from one corner's timing log."""
    found = {}
    for match in re.finditer(r"^worst slack.*$", text, re.MULTILINE):
        line = WORST.fullmatch(match.group(0).rstrip())
        if not line:
            raise FlowError(f"garbled slack line: {match.group(0)!r}")
        found[line.group(1)] = number(line.group(2), "worst slack")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst slack {' or '.join(sorted(missing))} in the timing log")
    return found["max"], found["min"]


def parse_tns(text):
    lines = TNS.findall(text)
    if not lines:
        raise FlowError("no total negative slack in the timing log")
    return number(lines[-1][1], "tns")


def parse_area(text):
    lines = AREA.findall(text)
    if not lines:
        raise FlowError("no design area in the timing log")
    return number(lines[-1][0], "design area")


def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    return len(DRC_VIOLATION.findall(text))


def antenna_count(text):
    """Net antenna violations of the last antenna check in the route log."""
    if not ANTENNA_LINE.search(text):
        raise FlowError("no antenna check in the route log")
    counts = ANTENNA_NETS.findall(text)
    if len(counts) != len(ANTENNA_LINE.findall(text)):
        raise FlowError("garbled antenna check line in the route log")
    value = number(counts[-1], "antenna violations")
    return int(value)


def route_violations(text):
    """The detailed router's last count of violations in its log."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("no violation count in the route log")
    return int(number(counts[-1], "route violations"))


def worst_slacks(logs):
    """Worst setup and hold slack over the corners' timing logs."""
    if not logs:
        raise FlowError("no corner timed")
    slacks = [parse_slack(text) for text in logs]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work, cores):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=flow_environment(),
                                preexec_fn=lowered)
    if result.returncode != 0:
        raise FlowError(f"the flow failed ({result.returncode}), see {work / 'make.log'}")


def time_corner(folder, results, corner, cores):
    libraries = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / "NLDM"
    names = [libraries / ("asap7sc7p5t_" + name.format(vt=vt, process=CORNERS[corner]))
             for vt in THRESHOLDS for name in LIBERTY]
    for path in names:
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
    environment = dict(flow_environment(), TIMING_LIBS=" ".join(str(path) for path in names),
                       TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        read(Path(environment[name]))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(cores),
                                 str(FLOW / "timing.tcl")], stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed ({result.returncode}), see {log}")
    return read(log)


def main(arguments):
    parser = argparse.ArgumentParser(description="the control logic through the kit's OpenROAD flow")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--reuse", action="store_true", help="time the routed block already in the folder")
    options = parser.parse_args(arguments)
    if not options.folder:
        raise FlowError("give the run folder or set SIGNOFF_DIR")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")

    folder = Path(options.folder).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    if not options.reuse:
        run_flow(work, options.cores)
    results = work / "results" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"

    timing_logs = []
    for corner in CORNERS:
        text = time_corner(folder, results, corner, options.cores)
        setup, hold = parse_slack(text)
        print(f"{corner}: setup {setup:.1f} ps, hold {hold:.1f} ps, setup tns {parse_tns(text):.1f} ps, "
              f"design area {parse_area(text):.1f} um^2")
        timing_logs.append(text)
    setup, hold = worst_slacks(timing_logs)

    route_log = read(logs / "5_2_route.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    if drc != route_violations(route_log):
        raise FlowError("the DRC report and the route log disagree on the violations")
    antennas = antenna_count(route_log)
    print(f"route: {drc} DRC violations, {antennas} antenna violations")

    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
