"""Preset of the loop filter from a discharged and from a high C1."""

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
xbias vmid bp bn vdd 0 bias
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
xbias vmid bp bn vdd 0 bias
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


def main():
    folder = Path(os.environ.get("LPF_FOLDER", "build/lpf_preset/" + spice.corner_name())).resolve()
    figures = {}
    for start in (0.0, 0.55):
        figures.update(preset_run(folder, start))
    for level in (0.2, 0.55):
        figures.update(leak_run(folder, level))
    for key, value in figures.items():
        print(f"lpf.{key} = {value:.4g}")


if __name__ == "__main__":
    main()
