#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import spice

import osc

BANDS = (0, 15)
TEMPS = (-40, 125)
HOT = 125
TEMP_STEP = 5

# drain, source and device of every tail-path transistor
DEVICES = {
    "pair nn1p": ("in", "xring.tail", "n.xring.nn1p"),
    "pair nn2p": ("qp", "xring.tail", "n.xring.nn2p"),
    "fine tune nft": ("xring.tail", "xring.ft", "n.xring.nft"),
    "fixed en ne0": ("xring.f0", "vss", "n.xring.ne0"),
    "band nb4": ("xring.s4", "xring.m4", "n.xring.nb4"),
    "band en ne4": ("xring.m4", "vss", "n.xring.ne4"),
    "fine en nef": ("xring.fe", "vss", "n.xring.nef"),
}


def operating_point(folder, band, vctrl):
    text = osc.deck(folder, band, 1e9)
    text = text[:text.index(".control")]
    # the sampler's hold nodes have no dc path with the window shut, so the operating point
    # gets 1 gohm across each sampler switch from the bench
    text += "".join(f"rhold{held} {ring} {held} 1g\n"
                    for ring, held in (("ip", "hip"), ("in", "hin"), ("qp", "hqp"), ("qn", "hqn")))
    text = text.replace(f".param vc={osc.VCTRL[1]}", f".param vc={vctrl}")
    text = text.replace(f"vdd vdd 0 pwl(0 0 {osc.RAMP} {{vdd}})", "vdd vdd 0 {vdd}")
    # the operating point does not converge at -40 C, so a temperature sweep from the hot die, where it does,
    # carries the solution down; at 25 C the sweep's last point matches the direct operating point
    temp = spice.corner_value("temp")
    swept = temp < HOT
    analysis = f"dc temp {HOT} {temp} {-(HOT - temp) / math.ceil((HOT - temp) / TEMP_STEP)}" if swept else "op"
    # a sweep leaves vectors, of which the last point is the corner's; an operating point leaves scalars
    at = "[last]" if swept else ""
    probes = ["let last = length(v(in)) - 1"] if swept else []
    for name, (drain, source, device) in DEVICES.items():
        key = re.sub(r"\W", "_", name)
        probes.append(f"let vds_{key} = v({drain}){at} - v({source}){at}")
        probes.append(f"let sat_{key} = @{device}[vdssat]")
        probes.append(f"print vds_{key} sat_{key}")
    probes += [f"let common = (v(ip){at} + v(in){at}) / 2", f"let tail = v(xring.tail){at}", "print common tail"]
    return text + f".control\n{analysis}\n" + "\n".join(probes) + "\necho obeliq_run_complete\n.endc\n.end\n"


def main():
    base = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build/ring_op").resolve()
    for temp in TEMPS:
        os.environ["OBELIQ_CORNER"] = "ss"
        os.environ["OBELIQ_TEMP"] = str(temp)
        for band in BANDS:
            for vctrl in (osc.VCTRL[0], osc.VCTRL[-1]):
                folder = base / f"ss{temp}_band{band}_{vctrl}"
                folder.mkdir(parents=True, exist_ok=True)
                figures = spice.run(operating_point(folder, band, vctrl), folder, "op")
                print(f"ss 0.665 V {temp} C, band {band}, vctrl {vctrl} V:"
                      f" tail {figures['tail']:.3f} V, ring common mode {figures['common']:.3f} V")
                for name in DEVICES:
                    key = re.sub(r"\W", "_", name)
                    margin = figures[f"vds_{key}"] - figures[f"sat_{key}"]
                    print(f"  {name}: vds - vdsat {margin * 1e3:.0f} mV")
    print("sampler on-resistance times hold capacitance: not measured here")


if __name__ == "__main__":
    main()
