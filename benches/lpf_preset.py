"""Preset of the loop filter from a discharged and from a high C1, and the preset levels."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import spice

STOP = 300e-9
TOLERANCE = 5e-3


def preset_run(folder, start):
    folder = Path(folder)
    name = f"preset_{start * 1000:.0f}mv"
    # supply and preset are up before C1 is released at its start voltage
    deck = ("lpf preset\n" + spice.header() + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vpreset presetsource 0 {{vdd}}
rpreset presetsource preset 1k
vpl0 pl0 0 0
vpl1 pl1 0 0
xbias vmid bp bn vdd 0 bias
xlevels preset pl0 pl1 vmid vdd 0 levels
xlpf vctrl c1 preset vmid vdd 0 lpf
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
    outside = np.where(np.abs(c1 - target) > TOLERANCE)[0]
    settle = time[outside[-1] + 1] if len(outside) else 0.0
    label = f"{start * 1000:.0f}mv"
    return {
        f"settle_{label}_ns": settle * 1e9,
        f"c1_40ns_{label}_mv": np.interp(40e-9, time, c1) * 1e3,
        f"c1_150ns_{label}_mv": np.interp(150e-9, time, c1) * 1e3,
        f"vctrl_40ns_{label}_mv": np.interp(40e-9, time, vctrl) * 1e3,
        "vmid_mv": target * 1e3,
    }


def leak_run(folder, level):
    """Current through the open preset switches with vctrl held at a level."""
    folder = Path(folder)
    name = f"leak_{level * 1000:.0f}mv"
    deck = ("lpf leakage\n" + spice.header() + spice.netlist(folder) + f"""
vdd vdd 0 {{vdd}}
vpreset preset 0 0
vpl0 pl0 0 0
vpl1 pl1 0 0
xbias vmid bp bn vdd 0 bias
xlevels preset pl0 pl1 vmid vdd 0 levels
vforce vctrl 0 {level}
vforcec c1 0 {level}
xlpf vctrl c1 preset vmid vdd 0 lpf
.control
op
let leak = (i(vforce)+i(vforcec))*1e12
print leak
echo obeliq_run_complete
.endc
.end
""")
    return {f"leak_{level * 1000:.0f}mv_pa": spice.run(deck, folder, name)["leak"]}


LEVEL_CASES = {"idle": (0, 0), "mid": (1, 0), "up": (1, 1), "down": (1, 2)}
LEVEL_SETTLE = 150e-9
LEVEL_STOP = 200e-9


def levels_run(folder):
    """Preset level, supply current and bias voltages with preset low and at each level select."""
    folder = Path(folder)
    copies = []
    for name, (preset, select) in LEVEL_CASES.items():
        copies.append(f"""vdd_{name} vdd_{name} 0 {{vdd}}
vpreset_{name} preset_{name} 0 {{{preset}*vdd}}
vpl0_{name} pl0_{name} 0 {{{select & 1}*vdd}}
vpl1_{name} pl1_{name} 0 {{{select >> 1}*vdd}}
xbias_{name} level_{name} bp_{name} bn_{name} vdd_{name} 0 bias
xlevels_{name} preset_{name} pl0_{name} pl1_{name} level_{name} vdd_{name} 0 levels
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
    deck = ("preset levels\n" + spice.header() + spice.netlist(folder) + "".join(copies) + f"""
.control
tran 50p {LEVEL_STOP:.4g} uic
{lets}
echo obeliq_run_complete
.endc
.end
""")
    values = spice.run(deck, folder, "levels")
    return level_figures(values)


def level_figures(values):
    """Level steps, divider current and the bias shift from the levels run's printed values."""
    names = [name.format(case) for case in LEVEL_CASES
             for name in ("level_{}", "supply_{}_ua", "bp_{}", "bn_{}")]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the levels run printed no {', '.join(missing)}")
    found = {name: values[name] for name in names}
    up = found["level_up"] - found["level_mid"]
    down = found["level_mid"] - found["level_down"]
    if up <= 0 or down <= 0:
        raise ValueError(f"the preset levels are out of order: steps {up:+.4f} and {down:+.4f} V")
    shift = max(abs(found[f"{kind}_{name}"] - found[f"{kind}_idle"]) for kind in ("bp", "bn")
                for name in ("mid", "up", "down"))
    return {
        "level_step_v": (up + down) / 2,
        "level_step_up_v": up,
        "level_step_down_v": down,
        "level_idle_v": found["level_idle"],
        "level_mid_v": found["level_mid"],
        "divider_ua": found["supply_mid_ua"] - found["supply_idle_ua"],
        "idle_supply_ua": found["supply_idle_ua"],
        "bias_shift_mv": shift * 1e3,
    }


def main():
    folder = Path(os.environ.get("LPF_FOLDER", "build/lpf_preset/" + spice.corner_name())).resolve()
    figures = {}
    for start in (0.0, 0.55):
        figures.update(preset_run(folder, start))
    for level in (0.2, 0.55):
        figures.update(leak_run(folder, level))
    figures.update(levels_run(folder))
    for key, value in figures.items():
        print(f"lpf.{key} = {value:.4g}")


if __name__ == "__main__":
    main()
