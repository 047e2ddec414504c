#!/usr/bin/env python3
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from obeliq import measure, spice  # noqa: E402

import sspd  # noqa: E402

VCTRL = (0.2, 0.375, 0.55)
BANDS = range(16)
SETTLE_CYCLES = 3
MEASURE_CYCLES = 6
STEPS_PER_CYCLE = 50
SPREAD = 1.25
FIRST_GUESS = 1.1e9
GM_VOUT = 0.375
GM_CODE = 4

# every run starts from power-up (supply ramp, uic) with a small imbalance on the ring,
# because the transient operating point of the loaded ring fails to converge at some bands
START = ".ic v(ip)=0.05 v(in)=0"

# the sampler's hold nodes have no dc path with the window shut, so they start near the
# ring's common mode
HOLD = ".ic " + " ".join(f"v({net})=0.52" for net in ("hip", "hin", "hqp", "hqn"))
RAMP = 100e-12

# the blocks that load the ring on the chip, with the reference on clk
LOADED = """xsampi ip in clk hip hin vdd vss sampler
xsampq qp qn clk hqp hqn vdd vss sampler
xdivi ip in dip din vdd vss div2
xdivq qp qn dqp dqn vdd vss div2
xouti ip in oip oin vdd vss outbuf
xoutq qp qn oqp oqn vdd vss outbuf
"""


def deck(folder, band, slowest, gear=False, points=None):
    """vctrl points of one band, all three unless points names some. slowest is below every point of the band."""
    folder = Path(folder)
    loads = "".join(
        f"xl{net} vss vdd {net} {net}l BUFx4_ASAP7_75t_R\ncl{net} {net} vss 5f\n"
        for net in ("oip", "oin", "oqp", "oqn")
    )
    vdd = spice.corner_value("vdd")
    settle, stop, step = timing(slowest)
    runs = []
    for point, vctrl in enumerate(VCTRL):
        if points is not None and point not in points:
            continue
        runs.append(
            f"alterparam vc={vctrl}\nreset\n"
            f"tran {step / 2:.4g} {stop:.4g} 0 {step:.4g} uic\n"
            f"meas tran tail_{point} avg v(xring.tail) from={settle:.4g} to={stop:.4g}\n"
            f"meas tran supply_{point} avg i(vring) from={settle:.4g} to={stop:.4g}\n"
            f"meas tran plus_{point} avg v(ip) from={settle:.4g} to={stop:.4g}\n"
            f"meas tran minus_{point} avg v(in) from={settle:.4g} to={stop:.4g}\n"
            f"print tail_{point} supply_{point} plus_{point} minus_{point}\n"
            f"wrdata ring_{band}_{point}.txt v(ip,in) v(qp,qn)\n"
        )
    bits = "".join(f"vb{bit} b{bit}s 0 {vdd * ((band >> bit) & 1)}\nrb{bit} b{bit}s b{bit} 1k\n" for bit in range(4))
    return (
        f"ring oscillator with its loads, band {band} at three vctrl points\n"
        + spice.header() + (spice.GEAR if gear else "") + spice.netlist(folder, loads) + f"""
.param vc={VCTRL[1]}
vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vss vss 0 0
vring vdd vddring 0
xring ip in qp qn vctrl b0 b1 b2 b3 en vddring vss vco
ren vdd en 1k
{bits}rc vcs vctrl 1k
vc vcs 0 {{vc}}

* reference clock into the samplers
vref refs vss pulse(0 {{vdd}} 0.5n 15p 15p 1.985n 4n)
rref refs clk 100
{LOADED}{loads}
{START}
{HOLD}
.control
{"".join(runs)}echo obeliq_run_complete
.endc
.end
"""
    )


def timing(slowest):
    """Settle, stop and largest step for a band that runs above slowest."""
    settle = RAMP + SETTLE_CYCLES / slowest
    stop = settle + MEASURE_CYCLES / slowest
    step = 1 / (STEPS_PER_CYCLE * SPREAD * slowest)
    return settle, stop, min(step, 4e-12)


def run_point(folder, number, slowest, point):
    # at ff -40 c with R and C at +20% band 4 stopped on its time step at its fastest point, so a point that
    # stops runs again with gear, and the stopped run's log is kept
    name = f"band{number}"
    return spice.run_in_turn(folder, name, (False, True),
                             lambda gear: spice.run(deck(folder, number, slowest, gear, points=(point,)), folder, name),
                             label=lambda gear: "gear" if gear else "trap", stops=spice.stopped_on_step)


def run_band(folder, number, slowest, workers=1):
    """The band's three points, each in its own ngspice run and folder, workers of them at once."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_point, folder / f"point{point}", number, slowest, point) for point in range(len(VCTRL))]
        figures = {}
        for run in runs:
            figures.update(run.result())
    settle, _, _ = timing(slowest)
    result = {"freq": [], "tail": [], "supply": [], "amplitude": [], "plus": [], "minus": [], "q_fall": [],
              "q_rise": []}
    for point in range(len(VCTRL)):
        for name in ("tail", "supply", "plus", "minus"):
            key = f"{name}_{point}"
            if key not in figures:
                raise spice.SimulationError(f"{key} of band {number} was not measured")
            result[name].append(figures[key])
        time, (ring_i, ring_q) = spice.wrdata(folder / f"point{point}" / f"ring_{number}_{point}.txt")
        result["freq"].append(measure.frequency(time, ring_i, settle=settle))
        late = time >= settle
        result["amplitude"].append((ring_i[late].max() - ring_i[late].min()) / 2)
        for edge in ("fall", "rise"):
            result[f"q_{edge}"].append(measure.quadrature_at_crossings(time, ring_i, ring_q, edge, settle))
    if min(result["freq"]) < slowest:
        raise TooSlow(min(result["freq"]))
    result["common"] = [(plus + minus) / 2 for plus, minus in zip(result["plus"], result["minus"])]
    return result


class TooSlow(Exception):
    pass


def measure_band(folder, number, slowest, workers=1):
    """A band run again with a longer window while it runs below the guess."""
    for attempt in range(2):
        try:
            return run_band(folder, number, slowest, workers)
        except (TooSlow, ValueError):
            slowest *= 0.6
    return run_band(folder, number, slowest, workers)


RISING = {"rise": "rising", "fall": "falling"}


def gm_sign(folder):
    """Sign of gm's charge into its output for a positive held difference."""
    charges = sspd.charge_per_pulse(folder, GM_VOUT, GM_CODE, [0.0, -0.05, 0.05])
    return float(np.sign(charges[2] - charges[1]))


def signs(gm, table, quadrature, target=4e9):
    """The crossing of I that the loop holds and the Q difference there, in the band nearest target."""
    middle = len(VCTRL) // 2
    band = int(np.argmin(np.abs(table[:, middle] - target)))
    kvco_sign = float(np.sign(table[band, -1] - table[band, 0]))
    held = measure.stable_edge(gm, kvco_sign)
    value = quadrature[f"q_{held}"][band, middle]
    print(f"gm drives {'positive' if gm > 0 else 'negative'} charge for a positive held difference and "
          f"K_VCO is {'positive' if kvco_sign > 0 else 'negative'}, so the loop holds the {RISING[held]} crossing of I")
    print(f"band {band} at vctrl {VCTRL[middle]:.3f} V: the Q difference is {value:+.3f} V at the {RISING[held]} "
          f"crossings of I")
    print(f"stable_slope = {-1 if held == 'fall' else 1}")
    print(f"quadrature_v = {value:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--csv", help="write the band table to this file")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    table = np.zeros((len(BANDS), len(VCTRL)))
    tail = np.zeros_like(table)
    supply = np.zeros_like(table)
    amplitude = np.zeros_like(table)
    qs = {"q_fall": np.zeros_like(table), "q_rise": np.zeros_like(table)}
    pool = ThreadPoolExecutor(max_workers=1)
    gm = pool.submit(gm_sign, folder / "gm_sign")
    # each band is timed from the slowest point of the band below it, and its three points run at once; timed
    # from a guess shared by three bands at once, a band of the planted fixed-leg slip stopped on its time step
    # at ff -40 C
    slowest = FIRST_GUESS
    for number in BANDS:
        result = measure_band(folder / f"band{number}", number, slowest, workers=len(VCTRL))
        for key, values in qs.items():
            values[number] = result[key]
        table[number] = result["freq"]
        tail[number] = result["tail"]
        supply[number] = result["supply"]
        amplitude[number] = result["amplitude"]
        slowest = 0.95 * table[number].min()

    for band in BANDS:
        gains = measure.kvco(table[band], VCTRL)
        kvco = (gains[0], (table[band, 2] - table[band, 0]) / (VCTRL[2] - VCTRL[0]) / 1e9, gains[1])
        print(f"band {band:2d}: f {' '.join(f'{value / 1e9:.3f}' for value in table[band])} GHz,"
              f" tail {' '.join(f'{value:.3f}' for value in tail[band])} V,"
              f" kvco {' '.join(f'{value:.2f}' for value in kvco)} GHz/V,"
              f" amplitude {' '.join(f'{value:.3f}' for value in amplitude[band])} V,"
              f" core {' '.join(f'{value * 1e3:.2f}' for value in supply[band])} mA")

    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vctrl_v", "freq_ghz", "tail_v", "amplitude_v", "core_ma"])
            for band in BANDS:
                for point, vctrl in enumerate(VCTRL):
                    writer.writerow([band, vctrl, f"{table[band, point] / 1e9:.4f}",
                                     f"{tail[band, point]:.4f}", f"{amplitude[band, point]:.4f}",
                                     f"{supply[band, point] * 1e3:.4f}"])

    for band in BANDS:
        print(f"band {band:2d}: Q difference at the falling crossings of I "
              f"{' '.join(f'{value:+.3f}' for value in qs['q_fall'][band])} V, at the rising "
              f"{' '.join(f'{value:+.3f}' for value in qs['q_rise'][band])} V")
    signs(gm.result(), table, qs)
    pool.shutdown()

    result = measure.band_table(table)
    print(f"fmin_ghz = {result['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {result['fmax_ghz']:.4f}")
    if result["disorder"]:
        # the range stands; an overlap of bands out of order has no meaning, so none is printed and the row fails
        print(f"overlap_pct is not given: {result['disorder']}", file=sys.stderr)
        return
    print(f"least overlap between bands {result['overlap_band']} and {result['overlap_band'] + 1}")
    print(f"overlap_pct = {result['overlap_pct']:.2f}")


if __name__ == "__main__":
    spice.entry("osc", main)
