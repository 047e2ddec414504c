"""The sequencer's parameters as rtl/obeliq_ctrl.sv declares them, and the bounds the bench draws from them."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "rtl" / "obeliq_ctrl.sv"
DECLARATION = re.compile(r"^\s*parameter\s+int\s+(\w+)\s*=\s*(.*?)\s*,?\s*$", re.MULTILINE)
TIMING = ("W", "WS", "WK", "ACQUIRE_TIMEOUT", "SETTLE_TIMEOUT", "LOCK_CYCLES", "TP_TIMEOUT", "START_WAIT",
          "SEARCH_HOLD", "LEVEL_SETTLE", "BAND_GAP", "PRESET_SETTLE", "PRESET_TOLERANCE", "HANDOFF_QUIET",
          "BOOST_HOLD", "PULL_WAIT", "PULL_QUIET", "CONFIRM_HOLD", "KICK_WATCH", "KICK_TRIES",
          "RETURN_LIMIT")

BANDS = 16
DIVIDES = 5
# a window ends two cycles after its last counted cycle (start register and sum)
WINDOW_LATENCY = 2
# the chooser reads one band a cycle after a cycle for the target
CHOOSE_CYCLES = BANDS + 2
# the gain coder is the slowest of the three: ten multiply and seven compare steps a divide
CODE_CYCLES = DIVIDES * (10 + 7) + 2
# from the CTRL write's setup phase to the reference domain's command
ACCESS_CYCLES = 8


def rtl_parameters(path=TOP):
    """The integer parameters of the top, every one that the bench's bounds use present and positive."""
    text = Path(path).read_text()
    found = {}
    for name, value in DECLARATION.findall(text):
        if not value.isdigit():
            raise ValueError(f"{path}: parameter {name} = {value!r} is not a decimal integer")
        if name in found:
            raise ValueError(f"{path}: parameter {name} is declared twice")
        found[name] = int(value)
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise ValueError(f"{path} declares no {', '.join(missing)}")
    zero = [name for name in TIMING if found[name] <= 0]
    if zero:
        raise ValueError(f"{path}: {', '.join(zero)} must be positive")
    return found


def window_cycles(gap, length):
    return gap + length + WINDOW_LATENCY


def calibration_cycles(p):
    """Start and calibration, with the pulse-width timer's time-out added in full."""
    scan = BANDS * window_cycles(p["BAND_GAP"], p["WS"])
    levels = DIVIDES * (CHOOSE_CYCLES + window_cycles(max(p["BAND_GAP"], p["LEVEL_SETTLE"]), p["WK"])
                        + window_cycles(p["LEVEL_SETTLE"], p["WK"]))
    return p["START_WAIT"] + p["TP_TIMEOUT"] + scan + levels + CODE_CYCLES


def settle_cycles(p):
    """Settle to its last time-out: the hold before the kick, the repeated kicks, the return after the last,
    then the lock count."""
    return (2 * p["SETTLE_TIMEOUT"] + (p["KICK_TRIES"] - 1) * p["KICK_WATCH"]
            + max(p["KICK_WATCH"], p["RETURN_LIMIT"]))


def attempt_cycles(p):
    """Preset, the search after a miss, acquire to its time-out and settle to its time-out."""
    preset = window_cycles(p["PRESET_SETTLE"], p["WS"]) + 1
    search = window_cycles(p["PRESET_SETTLE"], p["WS"]) + CHOOSE_CYCLES + 2 * window_cycles(p["BAND_GAP"], p["WS"])
    return preset + search + p["ACQUIRE_TIMEOUT"] + settle_cycles(p)


def fail_bound(p):
    """Cycles from the enable write to fail when no attempt can lock: two calibrations and three attempts."""
    return ACCESS_CYCLES + 2 * calibration_cycles(p) + 3 * attempt_cycles(p)
