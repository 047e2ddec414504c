"""Reset test of the control logic in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = Path(__file__).resolve().parent / "reset_tb.sv"
RESULT = re.compile(r"reset_unknowns = (\d+)")


def parse_unknowns(text):
    """Unknown output bits from the one reset_unknowns line of a simulation log."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("reset_unknowns")]
    if len(lines) != 1:
        raise RuntimeError(f"expected one reset_unknowns line, found {len(lines)}")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise RuntimeError(f"garbled result line: {lines[0]!r}")
    return int(match.group(1))


def _run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"{command[0]} could not be started: {error}") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({result.returncode}):\n{result.stderr}")
    return result.stdout


def run_reset(build_folder):
    folder = Path(build_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [TESTBENCH]
    image = folder / "reset_tb.vvp"

    _run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(path) for path in sources],
         folder, "compile.log")
    return parse_unknowns(_run(["vvp", "-n", str(image)], folder, "reset.log"))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "logic" / "reset"
    print(f"reset_unknowns {run_reset(folder)}")
