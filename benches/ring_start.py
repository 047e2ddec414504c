#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice

import osc

BANDS = (0, 15)
VCTRL = 0.375
RAMP = 100e-12
ENABLE = 3e-9
EDGE = 20e-12
STOP = 43e-9
MAX_STEP = 1.5e-12


def deck(folder, band):
    """Ring with its loads at its DC state with vco_en low, then vco_en rising at ENABLE.

    The DC state is reached by a supply ramp with vco_en low well before
    the enable, because the operating point of the disabled ring fails to
    converge at ss -40 C in band 15. Every node starts at 0 V, so the
    ring holds no initial condition and no imbalance.
    """
    loads = "".join(
        f"xl{net} vss vdd {net} {net}l BUFx4_ASAP7_75t_R\ncl{net} {net} vss 5f\n"
        for net in ("oip", "oin", "oqp", "oqn")
    )
    vdd = spice.corner_value("vdd")
    bits = "".join(f"vb{bit} b{bit}s 0 {vdd * ((band >> bit) & 1)}\nrb{bit} b{bit}s b{bit} 1k\n"
                   for bit in range(4))
    return (
        f"ring start from vco_en, band {band}\n"
        + spice.header() + spice.netlist(folder, loads) + f"""
vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})
vss vss 0 0
vring vdd vddring 0
xring ip in qp qn vctrl b0 b1 b2 b3 en vddring vss vco
ven ens 0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + EDGE:.4g} {{vdd}})
ren ens en 1k
{bits}rc vcs vctrl 1k
vc vcs 0 {VCTRL}

* reference clock into the samplers
vref refs vss pulse(0 {{vdd}} 0.5n 15p 15p 1.985n 4n)
rref refs clk 100
{osc.LOADED}{loads}
.control
tran {MAX_STEP / 2:.4g} {STOP:.4g} 0 {MAX_STEP:.4g} uic
wrdata start_{band}.txt v(ip,in) v(qp,qn) v(ip) v(in)
echo {spice.DONE}
.endc
.end
"""
    )


def start_band(folder, band):
    """Start time in seconds, or None when the ring holds no steady oscillation at the end."""
    folder = Path(folder) / f"band{band}"
    spice.run(deck(folder, band), folder, f"start{band}")
    time, (ring_i, ring_q, plus, minus) = spice.wrdata(folder / f"start_{band}.txt")
    late = time >= STOP - 2e-9
    before = (time > ENABLE - 0.5e-9) & (time < ENABLE)
    print(f"band {band}: largest ring difference before the enable {abs(ring_i[before]).max() * 1e6:.2f} uV, "
          f"common mode {((plus + minus) / 2)[before].mean():.3f} V")
    print(f"band {band}: ends with i amplitude {(ring_i[late].max() - ring_i[late].min()) / 2:.3f} V, "
          f"q amplitude {(ring_q[late].max() - ring_q[late].min()) / 2:.3f} V, "
          f"common mode {((plus + minus) / 2)[late].mean():.3f} V")
    try:
        return max(measure.start_time(time, ring_i, ENABLE), measure.start_time(time, ring_q, ENABLE))
    except measure.NotStarted as reason:
        print(f"band {band}: not started within {(STOP - ENABLE) * 1e9:.0f} ns ({reason})")
        return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    print(f"corner {spice.corner_name()}, {spice.corner_value('vdd')} V, {spice.corner_value('temp')} C, "
          f"rfactor {spice.corner_value('rfactor')}, cfactor {spice.corner_value('cfactor')}, vctrl {VCTRL} V")
    failed = []
    for band in BANDS:
        start = start_band(folder, band)
        # a ring that never starts is given the run length
        print(f"start_ns_band{band} = {((STOP - ENABLE) if start is None else start) * 1e9:.4g}")
        print(f"started_band{band} = {0 if start is None else 1}")
        if start is None:
            failed.append(band)
    if failed:
        raise spice.SimulationError(f"the ring did not start in band {', '.join(map(str, failed))}")


if __name__ == "__main__":
    spice.entry("ring_start", main)
