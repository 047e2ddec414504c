"""Preset of the loop filter from a discharged and from a high C1, and the preset levels."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import spice

STOP = 300e-9
TOLERANCE = 5e-3
CODES = 16
MID_CODE = 8
STEP_CODES = (4, 12)

PRESET_RISE = 2e-9
PRESET_EDGE = 20e-12
RELEASE = 250e-9
RELEASE_STOP = 300e-9
# the release loses convergence at vmid with a 50 ps step limit
RELEASE_STEP_LIMIT = 20e-12
VCTRL_STEP_WINDOW = 2e-9
C1_STEP_DELAY = 40e-9
WORST_PAIRS = ((0.6, 0), (0.2, 15), (0.0, MID_CODE))
LEAK_SETTLE = 80e-9
LEAK_STOP = 100e-9

# 0.1 fF on every node, because without it the start from rest loses convergence
# in the first ps at ss -40 C
SHUNT = ".option cshunt=1e-16\n"
# the levels run starts at every corner with gear and loses convergence at tt with the shunts
GEAR = ".option method=gear\n"


def code_sources(code, suffix=""):
    """DC sources on l0..l3 for a level code, l3 the most significant bit."""
    if not 0 <= code < CODES:
        raise ValueError(f"level code must be 0 to {CODES - 1}, not {code!r}")
    return "".join(f"vl{bit}{suffix} l{bit}{suffix} 0 {{{(code >> bit) & 1}*vdd}}\n" for bit in range(4))


def ideal_level(code, vdd):
    return vdd * (7 + code) / 28


def preset_run(folder, start):
    folder = Path(folder)
    name = f"preset_{start * 1000:.0f}mv"
    # supply and preset are up before C1 is released at its start voltage
    deck = ("lpf preset\n" + spice.header() + SHUNT + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vpreset presetsource 0 {{vdd}}
rpreset presetsource preset 1k
{code_sources(MID_CODE)}xbias vmid bp bn vdd 0 bias
xlevels preset l0 l1 l2 l3 vmid vdd 0 levels
xlpf vctrl c1 preset 0 vmid vdd 0 lpf
.ic v(c1)={start} v(vctrl)={start}
.tran 50p {STOP} uic
.control
run
wrdata {folder / (name + '.txt')} v(c1) v(vctrl) v(vmid)
echo obeliq_run_complete
.endc
.end
""")
    spice.run(deck, folder, name)
    time, (c1, vctrl, vmid) = spice.wrdata(folder / f"{name}.txt")
    target = vmid[-1]
    label = f"{start * 1000:.0f}mv"
    return {
        f"settle_{label}_ns": settle_time(time, c1, target, TOLERANCE) * 1e9,
        f"c1_40ns_{label}_mv": np.interp(40e-9, time, c1) * 1e3,
        f"c1_150ns_{label}_mv": np.interp(150e-9, time, c1) * 1e3,
        f"vctrl_40ns_{label}_mv": np.interp(40e-9, time, vctrl) * 1e3,
        "vmid_mv": target * 1e3,
    }


def preset_time_run(folder, start, code):
    """Preset from a held C1 to a level code and its release: settling time and the release steps."""
    folder = Path(folder)
    name = f"preset_{start * 1000:.0f}mv_{code}"
    fall = RELEASE - PRESET_EDGE / 2
    # vmid starts at its idle ratio, as the bias divider holds it before a divide change
    deck = ("lpf preset to a level\n" + spice.header() + SHUNT + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vpreset preset 0 pwl(0 0 {PRESET_RISE * 1e12:.1f}p 0 {(PRESET_RISE + PRESET_EDGE) * 1e12:.1f}p {{vdd}} {fall * 1e12:.1f}p {{vdd}} {(fall + PRESET_EDGE) * 1e12:.1f}p 0)
{code_sources(code)}xbias vmid bp bn vdd 0 bias
xlevels preset l0 l1 l2 l3 vmid vdd 0 levels
xlpf vctrl c1 preset 0 vmid vdd 0 lpf
.ic v(c1)={start} v(vctrl)={start} v(vmid)={{vdd*15/28}}
.tran 50p {RELEASE_STOP:.4g} 0 {RELEASE_STEP_LIMIT:.4g} uic
.control
run
wrdata {folder / (name + '.txt')} v(c1) v(vctrl) v(vmid)
echo obeliq_run_complete
.endc
.end
""")
    spice.run(deck, folder, name)
    time, (c1, vctrl, level) = spice.wrdata(folder / f"{name}.txt")
    held = time < RELEASE - PRESET_EDGE
    target = level[held][-1]
    settle = settle_time(time[held], c1[held], target, TOLERANCE) - (PRESET_RISE + PRESET_EDGE / 2)
    steps = release_steps(time, c1, vctrl, RELEASE)
    label = f"{start * 1000:.0f}mv_{code}"
    return {
        f"preset_ns_{label}": settle * 1e9,
        f"level_{label}_mv": target * 1e3,
        f"release_c1_{label}_mv": steps["c1"] * 1e3,
        f"release_vctrl_{label}_mv": steps["vctrl"] * 1e3,
    }


def settle_time(time, signal, target, tolerance):
    """Time after which the signal comes within the tolerance of its target and stays there.

    The crossing is interpolated between the last sample outside and the first
    inside. A signal outside at its last sample never settled and raises.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - target)
    if time.shape != error.shape or len(time) < 2:
        raise ValueError("settle_time needs time and signal of equal length, two samples or more")
    if not np.all(np.isfinite(error)) or not np.all(np.diff(time) > 0):
        raise ValueError("settle_time needs finite samples at rising times")
    outside = np.nonzero(error > tolerance)[0]
    if not len(outside):
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"the signal is still {error[-1] * 1e3:.1f} mV from its target at the end of the run")
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def release_steps(time, c1, vctrl, release):
    """Steps of vctrl and C1 at the preset release.

    vctrl's step is its largest excursion, with its sign, over the first 2 ns after
    release, before R1 spreads the charge onto C1; C1's step is read once that
    has settled.
    """
    time = np.asarray(time, dtype=float)
    c1 = np.asarray(c1, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if not (time.shape == c1.shape == vctrl.shape):
        raise ValueError("release_steps needs time, c1 and vctrl of equal length")
    if not time[0] < release - PRESET_EDGE or time[-1] < release + C1_STEP_DELAY:
        raise ValueError(f"the run does not cover the release at {release * 1e9:.0f} ns and "
                         f"{C1_STEP_DELAY * 1e9:.0f} ns after it")
    before = np.searchsorted(time, release - PRESET_EDGE, side="right") - 1
    window = (time > time[before]) & (time <= release + VCTRL_STEP_WINDOW)
    excursion = vctrl[window] - vctrl[before]
    return {
        "vctrl": excursion[np.argmax(np.abs(excursion))],
        "c1": np.interp(release + C1_STEP_DELAY, time, c1) - c1[before],
    }


def leak_run(folder, level):
    """Current through the open preset switches with vctrl held at a level."""
    folder = Path(folder)
    name = f"leak_{level * 1000:.0f}mv"
    # a transient from rest, because the operating point does not converge at ff -40 C
    deck = ("lpf leakage\n" + spice.header() + SHUNT + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vpreset preset 0 0
{code_sources(0)}xbias vmid bp bn vdd 0 bias
xlevels preset l0 l1 l2 l3 vmid vdd 0 levels
vforce vctrl 0 {level}
vforcec c1 0 {level}
xlpf vctrl c1 preset 0 vmid vdd 0 lpf
.control
tran 50p {LEAK_STOP:.4g} 0 1n uic
meas tran leak_a avg i(vforce) from={LEAK_SETTLE:.4g} to={LEAK_STOP:.4g}
meas tran leakc_a avg i(vforcec) from={LEAK_SETTLE:.4g} to={LEAK_STOP:.4g}
let leak = (leak_a+leakc_a)*1e12
print leak
echo obeliq_run_complete
.endc
.end
""")
    return {f"leak_{level * 1000:.0f}mv_pa": spice.run(deck, folder, name)["leak"]}


LEVEL_CASES = {"idle": (0, 0), **{f"code{code}": (1, code) for code in range(CODES)}}
LEVEL_SETTLE = 150e-9
LEVEL_STOP = 200e-9


def levels_run(folder):
    """Preset level, supply current and bias voltages with preset low and at every code."""
    folder = Path(folder)
    copies = []
    for name, (preset, code) in LEVEL_CASES.items():
        copies.append(f"""vdd_{name} vdd_{name} 0 {{vdd}}
vpreset_{name} preset_{name} 0 {{{preset}*vdd}}
{code_sources(code, "_" + name)}xbias_{name} level_{name} bp_{name} bn_{name} vdd_{name} 0 bias
xlevels_{name} preset_{name} l0_{name} l1_{name} l2_{name} l3_{name} level_{name} vdd_{name} 0 levels
""")
    window = f"from={LEVEL_SETTLE:.4g} to={LEVEL_STOP:.4g}"
    lets = "\n".join(f"meas tran level_{name} avg v(level_{name}) {window}\n"
                      f"meas tran supply_{name} avg i(vdd_{name}) {window}\n"
                      f"let supply_{name}_ua = -supply_{name}*1e6\n"
                      f"meas tran bp_{name} avg v(bp_{name}) {window}\n"
                      f"meas tran bn_{name} avg v(bn_{name}) {window}\n"
                      f"print level_{name} supply_{name}_ua bp_{name} bn_{name}" for name in LEVEL_CASES)
    # a transient from rest in place of an operating point, because the bias core's
    # operating point does not converge at ff -40 C
    deck = ("preset levels\n" + spice.header() + GEAR + spice.netlist(folder) + "".join(copies) + f"""
.control
tran 50p {LEVEL_STOP:.4g} 0 1n uic
{lets}
echo obeliq_run_complete
.endc
.end
""")
    values = spice.run(deck, folder, "levels")
    return level_figures(values)


def level_figures(values):
    """Levels, steps, divider current and the bias shift from the levels run's printed values."""
    names = [name.format(case) for case in LEVEL_CASES
             for name in ("level_{}", "supply_{}_ua", "bp_{}", "bn_{}")]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the levels run printed no {', '.join(missing)}")
    found = {name: values[name] for name in names}
    levels = [found[f"level_code{code}"] for code in range(CODES)]
    steps = np.diff(levels)
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0))
        raise ValueError(f"the preset levels are out of order: code {code + 1} is "
                         f"{steps[code] * 1e3:+.1f} mV from code {code}")
    low, high = STEP_CODES
    coded = [name for name in LEVEL_CASES if name != "idle"]
    shift = max(abs(found[f"{kind}_{name}"] - found[f"{kind}_idle"]) for kind in ("bp", "bn")
                for name in coded)
    return {
        "level_v": levels,
        "level_step_v": float(np.mean(steps)),
        "level_step_up_v": levels[high] - levels[MID_CODE],
        "level_step_down_v": levels[MID_CODE] - levels[low],
        "level_idle_v": found["level_idle"],
        "level_mid_v": levels[MID_CODE],
        "divider_ua": max(found[f"supply_{name}_ua"] for name in coded) - found["supply_idle_ua"],
        "idle_supply_ua": found["supply_idle_ua"],
        "bias_shift_mv": shift * 1e3,
    }


def level_errors_mv(levels, vdd):
    """Deviation of each level from vdd*(7 + k)/28, in mV."""
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, not {len(levels)}")
    return [(level - ideal_level(code, vdd)) * 1e3 for code, level in enumerate(levels)]


def worst_preset(figures):
    """Longest of the preset times in a set of figures."""
    times = [value for key, value in figures.items() if key.startswith("preset_ns_")]
    if not times:
        raise ValueError("no preset time among the figures")
    return max(times)


def main():
    folder = Path(os.environ.get("LPF_FOLDER", "build/lpf_preset/" + spice.corner_name())).resolve()
    figures = {}
    for start in (0.0, 0.55):
        figures.update(preset_run(folder, start))
    for start, code in WORST_PAIRS:
        figures.update(preset_time_run(folder, start, code))
    figures["preset_worst_ns"] = worst_preset(figures)
    for level in (0.2, 0.55):
        figures.update(leak_run(folder, level))
    levels = levels_run(folder)
    errors = level_errors_mv(levels["level_v"], spice.corner_value("vdd"))
    for code, (level, error) in enumerate(zip(levels.pop("level_v"), errors)):
        figures[f"level_{code}_v"] = level
        figures[f"level_{code}_error_mv"] = error
    figures["level_worst_error_mv"] = max(errors, key=abs)
    figures.update(levels)
    for key, value in figures.items():
        print(f"lpf.{key} = {value:.4g}")


if __name__ == "__main__":
    spice.entry("lpf_preset", main)
