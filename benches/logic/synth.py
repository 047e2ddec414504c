"""Yosys synthesis check of the control logic."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "obeliq_ctrl"
CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)
CHECK = re.compile(r"Found and reported (\d+) problems")


def check_synth(build_folder, rtl=None):
    """Synthesise rtl/ and return the cell count; raise on any error, latch or check warning."""
    folder = Path(build_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = " ".join(str(path) for path in sorted(Path(rtl or ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources}; synth -top {TOP}; check -assert; stat"
    log = folder / "synth.log"

    result = subprocess.run(["yosys", "-l", str(log), "-q", "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed ({result.returncode}):\n{result.stderr or text[-2000:]}")

    # proc reports an inferred latch as a warning, which check -assert does not see
    latches = re.findall(r"^.*[Ll]atch inferred.*$", text, re.MULTILINE)
    warnings = re.findall(r"^Warning:.*$", text, re.MULTILINE)
    problems = [int(count) for count in CHECK.findall(text)]
    if latches or warnings or any(problems):
        raise RuntimeError("synthesis check failed:\n" + "\n".join(latches + warnings))
    if re.search(r"\$_DLATCH|\$dlatch", text):
        raise RuntimeError("latch cell in the netlist")

    counts = CELLS.findall(text)
    if not counts:
        raise RuntimeError("no cell count in the yosys log")
    return int(counts[-1])


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "logic" / "synth"
    print(f"cells {check_synth(folder)}")
