"""Gain trim code as the control logic chooses it, and the design targets it compares against.

The logic counts K_VCO as the difference of two both-edge dclk counts over WK
reference cycles at vmid + step and vmid - step, times Tp with a copy of the
pulser's ramp that is TIMER_RATIO times slower, and picks the code whose
(code + 1) * KCOUNT * TP_COUNT is nearest the divide's target.

    python3 -m model.gain FIGURES_JSON [--bandwidth MHZ] [--rtl rtl/obeliq_ctrl.sv]

prints the five targets for the design bandwidth from one corner's figures,
and with --rtl writes them as the reset values of the RTL.
"""

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from model import linear
from model.chip import TIMER_RATIO, from_figures
from model.params import DIVIDES

WK = 32
CODES = 8
SYNC_CYCLES = 2
DESIGN_BANDWIDTH_MHZ = 9.5
RTL = Path(__file__).resolve().parent.parent / "rtl/obeliq_ctrl.sv"


def kcount(chip, band, wk=WK):
    """Both-edge count difference between the two preset levels, without quantisation."""
    return kcount_of_row(chip.band_table_hz[band], chip.band_vctrl_v, chip.vmid_v, chip.level_step_v,
                         chip.loop.f_ref_hz, wk)


def kcount_of_row(row_hz, points_v, vmid_v, step_v, f_ref_hz, wk=WK):
    """kcount of one band given as its frequencies at the tuning points."""
    low, high = np.interp([vmid_v - step_v, vmid_v + step_v], points_v, row_hz)
    return wk * (high - low) / f_ref_hz


def timer_count(tp_s, f_ref_hz):
    """tp_count of a pulser whose pulse width is tp_s."""
    return math.ceil(TIMER_RATIO * tp_s * f_ref_hz) + SYNC_CYCLES


def rtl_targets(path=RTL):
    """The five GAIN_TARGET reset values of the RTL, by divide."""
    found = dict(re.findall(r"GAIN_TARGET_RESET_(\d+)\s*=\s*24'd(\d+)", Path(path).read_text()))
    missing = [divide for divide in DIVIDES if str(divide) not in found]
    if missing:
        raise ValueError(f"{path} gives no gain target for N = {missing}")
    return {divide: int(found[str(divide)]) for divide in DIVIDES}


def tp_count(chip):
    """Reference cycles from tp_run to the synchronised trip."""
    return math.ceil(chip.tp_timer_s * chip.loop.f_ref_hz) + SYNC_CYCLES


def code(kcount_value, tp_count_value, target):
    """Code c, 0 to 7, whose (c + 1) * KCOUNT * TP_COUNT is nearest the target."""
    if kcount_value <= 0 or tp_count_value <= 0 or target <= 0:
        raise ValueError("counts and target must be positive")
    product = kcount_value * tp_count_value
    return sum(1 for c in range(CODES - 1) if (2 * c + 3) * product <= 2 * target)


def band_for(chip, divide):
    """Usable band whose middle point is nearest N * f_ref, as the search picks it."""
    target = divide * chip.loop.f_ref_hz
    middles = [chip.frequency(band, chip.vmid_v)[0] for band in range(chip.bands)]
    return int(np.argmin(np.abs(np.asarray(middles) - target)))


def lock_point(chip, band, divide):
    """Control voltage of the band at N * f_ref, and the ring's gain and amplitude there."""
    row = np.asarray(chip.band_table_hz[band])
    target = divide * chip.loop.f_ref_hz
    vctrl = float(np.interp(target, row, chip.band_vctrl_v))
    _, kvco = chip.frequency(band, vctrl)
    return vctrl, kvco, chip.amplitude(band, vctrl)


def loop_params(chip, band, divide, fraction):
    """LoopParams at the lock point with gm at a fraction of full scale."""
    from dataclasses import replace

    vctrl, kvco, amplitude = lock_point(chip, band, divide)
    full = float(np.interp(vctrl, chip.band_vctrl_v, chip.gm_full_s)) if chip.gm_full_s else chip.loop.gm_s
    return replace(chip.loop, n=divide, kpd_v=amplitude, gm_s=full * fraction, kvco_hz_per_v=kvco,
                   vmid_v=vctrl)


def fraction_for(chip, band, divide, bandwidth_mhz):
    """Fraction of full-scale gm that gives the bandwidth, by bisection on a log scale."""
    low, high = 1e-3, 4.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if linear.figures(loop_params(chip, band, divide, middle))["bandwidth_mhz"] < bandwidth_mhz:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def targets(chip, bandwidth_mhz=DESIGN_BANDWIDTH_MHZ):
    """GAIN_TARGET of each divide: (8 * fraction) * KCOUNT * TP_COUNT at the design corner."""
    result = {}
    for divide in DIVIDES:
        band = band_for(chip, divide)
        fraction = fraction_for(chip, band, divide, bandwidth_mhz)
        result[divide] = round(CODES * fraction * kcount(chip, band) * tp_count(chip))
    return result


def write_rtl(path, values):
    """Replace the GAIN_TARGET_RESET values of the RTL in place."""
    text = Path(path).read_text()
    for divide, value in values.items():
        text, count = re.subn(rf"(GAIN_TARGET_RESET_{divide}\s*=\s*24'd)\d+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"{path} has {count} reset values for N = {divide}, not one")
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.gain")
    parser.add_argument("figures", help="JSON of one corner's chip figures")
    parser.add_argument("--bandwidth", type=float, default=DESIGN_BANDWIDTH_MHZ, help="design bandwidth, MHz")
    parser.add_argument("--rtl", help="write the targets into this RTL file")
    arguments = parser.parse_args()
    with open(arguments.figures) as handle:
        chip = from_figures(json.load(handle))
    values = targets(chip, arguments.bandwidth)
    for divide, value in values.items():
        print(f"gain_target_{divide} = {value}")
    if arguments.rtl:
        write_rtl(arguments.rtl, values)


if __name__ == "__main__":
    main()
