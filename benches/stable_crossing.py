"""Crossing bench: the window comparator on the loaded ring's own samplers, with the sampling edge sliding over
the ring's cycle, near at the stable and the unstable crossing.

    python3 benches/stable_crossing.py [FOLDER]
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from obeliq import measure, spice  # noqa: E402

import osc  # noqa: E402
from block_figures import Bands  # noqa: E402
from deck import bench_folder, log  # noqa: E402

TARGET_HZ = 4e9
MODULUS = 8
# about 1 GHz, as in the window bench, and one ring cycle in SLIDE_STEPS edges
CLOCK_TURNS = 4
SLIDE_STEPS = 48
FIRST_EDGE = 2.5e-9
MAX_STEP = 2.5e-12
# a held I difference this small lies inside the window at N = 16 at every corner (about 100 mV)
WIDTH_V = 0.07


def clock_period(ring_hz):
    """Clock period that moves the sampling edge by 1/SLIDE_STEPS of a ring cycle from one edge to the next."""
    return (CLOCK_TURNS + 1 / SLIDE_STEPS) / ring_hz


def near_deck(folder, band, vctrl, period, gear=False):
    edges = SLIDE_STEPS + 2
    stop = FIRST_EDGE + edges * period
    modulus = "".join(f"vm{bit} m{bit} 0 {{{(MODULUS >> bit) & 1}*vdd}}\n" for bit in range(4))
    bits = "".join(f"vb{bit} b{bit}s 0 {{{(band >> bit) & 1}*vdd}}\nrb{bit} b{bit}s b{bit} 1k\n" for bit in range(4))
    loads = "".join(f"xl{net} vss vdd {net} {net}l BUFx4_ASAP7_75t_R\ncl{net} {net} vss 5f\n"
                    for net in ("oip", "oin", "oqp", "oqn"))
    latches = " ".join(f"v(xwindow.q{edge})=0 v(xwindow.qb{edge})={{vdd}}" for edge in "ulq")
    return ("window on the loaded ring's samplers\n" + spice.header() + (spice.GEAR if gear else "")
            + spice.netlist(folder, loads) + f"""
vdd vdd 0 pwl(0 0 {osc.RAMP} {{vdd}})
vss vss 0 0
xring ip in qp qn vctrl b0 b1 b2 b3 en vdd vss vco
ren vdd en 1k
{bits}vc vctrl 0 {vctrl:.6f}
vref refs vss pulse(0 {{vdd}} {FIRST_EDGE:.5e} 15p 15p {period / 2 - 15e-12:.5e} {period:.5e})
rref refs clk 100
{osc.LOADED}{loads}{modulus}xwindow hip hin hqp hqn clk m0 m1 m2 m3 near vdd vss window
{osc.START}
{osc.HOLD}
.ic {latches}
.tran {MAX_STEP / 2:.3e} {stop:.5e} 0 {MAX_STEP:.3e} uic
.control
run
wrdata near.txt v(ip,in) v(qp,qn) v(hip,hin) v(hqp,hqn) v(near) v(clk)
echo {spice.DONE}
.endc
.end
""")


def run_near(folder, band, vctrl, ring_hz):
    folder = Path(folder)
    period = clock_period(ring_hz)
    spice.run_in_turn(folder, "near", (False, True),
                      lambda gear: spice.run(near_deck(folder, band, vctrl, period, gear), folder, "near"),
                      label=lambda gear: "gear" if gear else "trap", stops=spice.stopped_on_step)
    return period


def read_near(folder, period, edge):
    """near at the edges that sample the stable and the unstable crossing, and the ring's Q at the stable one."""
    time, (ring_i, ring_q, held_i, held_q, near, clock) = spice.wrdata(Path(folder) / "near.txt")
    vdd = spice.corner_value("vdd")
    quadrature = measure.quadrature_at_crossings(time, ring_i, ring_q, edge, settle=FIRST_EDGE)
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    # the held values meet the window at the falling edge, and near holds the decision until the next one
    decided = rises[:-1] + period / 2 - 10e-12
    read = rises[1:] - 20e-12
    levels = np.interp(read, time, near)
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise spice.SimulationError("near is not a logic level at a reference edge")
    counts = measure.near_at_crossings(np.interp(decided, time, held_i), np.interp(decided, time, held_q),
                                       levels > vdd / 2, quadrature, WIDTH_V, least=3)
    return quadrature, counts


def main():
    folder = bench_folder(sys.argv[1:], __doc__)
    bands = Bands(folder / "bands")
    band = bands.search(TARGET_HZ)["band"]
    freq = bands.results[band]["freq"]
    middle = len(osc.VCTRL) // 2
    vctrl, ring_hz = osc.VCTRL[middle], freq[middle]
    with ThreadPoolExecutor(max_workers=2) as pool:
        gm = pool.submit(osc.gm_sign, folder / "gm_sign")
        near = pool.submit(run_near, folder / "near", band, vctrl, ring_hz)
    held = measure.stable_edge(gm.result(), freq[-1] - freq[0])
    quadrature, (stable, missed, unstable, false) = read_near(folder / "near", near.result(), held)
    log(f"band {band} at vctrl {vctrl:.3f} V, {ring_hz / 1e9:.3f} GHz: the loop holds the {osc.RISING[held]} "
        f"crossing of I, where the Q difference is {quadrature:+.3f} V; near is low at {missed} of {stable} "
        f"sampling edges at the stable crossing and high at {false} of {unstable} at the unstable one (held I "
        f"within {WIDTH_V * 1e3:.0f} mV, {SLIDE_STEPS} edges a ring cycle)")
    print(f"quadrature_v = {quadrature:.4f}")
    print(f"near_stable_missed = {missed}")
    print(f"near_unstable = {false}")


if __name__ == "__main__":
    spice.entry("crossing", main)
