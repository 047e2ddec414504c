"""Gain bench: the loop's bandwidth and peaking at N = 16 with the trim code of the logic's gain rule, and the
detector's slope and K_VCO at lock from the top level's blocks.

    python3 benches/gain_bench.py [FOLDER]
"""

import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import gain, linear  # noqa: E402
from obeliq import spice  # noqa: E402
import detector_gain  # noqa: E402
from block_figures import operating_point  # noqa: E402
from deck import F_REF, N_LOCK, bench_folder, log  # noqa: E402


def main():
    folder = bench_folder(sys.argv[1:], __doc__)
    point, blocks, code, _ = operating_point(folder)
    loop_params, _, offset = blocks.parameters("lock", point, code)
    measured = detector_gain.measure_gain(folder / "detector", point["band"], code, point["vctrl"],
                                          loop_params.gm_s * loop_params.tp_s)
    loop_params = replace(loop_params, kpd_v=measured["slope_v"], kvco_hz_per_v=measured["kvco"])
    figures = linear.figures(loop_params.with_divide(N_LOCK))
    log(f"n {N_LOCK}: band {point['band']}, vctrl {point['vctrl']:.3f} V, kvco {measured['kvco'] / 1e9:.3f} GHz/V "
        f"on the top level ({point['kvco'] / 1e9:.3f} GHz/V of the band), detector {measured['slope_v']:.3f} V/rad "
        f"(amplitude {point['amplitude']:.3f} V), Tp {loop_params.tp_s * 1e9:.3f} ns, gm {loop_params.gm_s * 1e6:.2f} "
        f"uS at code {code}{' (full scale)' if code == gain.CODES - 1 else ''}, gm offset {offset * 1e3:+.1f} mV")
    log(f"n {N_LOCK} at {N_LOCK * F_REF / 1e9:.1f} GHz: bandwidth {figures['bandwidth_mhz']:.2f} MHz, peaking "
        f"{figures['peaking_db']:.2f} dB, the linear loop with the block figures and the loop gain at lock")
    print(f"bandwidth_16_mhz = {figures['bandwidth_mhz']:.4g}")
    print(f"peaking_16_db = {figures['peaking_db']:.4g}")


if __name__ == "__main__":
    spice.entry("gain", main)
