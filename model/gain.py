"""Gain trim code as the control logic chooses it, and the design targets it compares against.

The logic counts K_VCO as the difference of two both-edge dclk counts over WK
reference cycles at preset levels LEVEL_HIGH and LEVEL_LOW, times Tp with a copy
of the pulser's ramp that is TIMER_RATIO times slower, and picks the code whose
(code + 1) * KCOUNT * TP_COUNT is nearest the divide's target. The FLL pump
scale is the code whose (code + 1) * KCOUNT is nearest the divide's pump
target, and the preset level of a divide is interpolated from the two counts.

    python3 -m model.gain FIGURES_JSON [--bandwidth MHZ] [--rtl rtl/obeliq_ctrl.sv]

prints the five gain and pump targets for the design bandwidth and FLL
damping from one corner's figures, and with --rtl writes them as the reset
values of the RTL.
"""

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from model import linear
from model.chip import LEVEL_CODES, LEVEL_HIGH, LEVEL_LOW, PUMP_CODES, TIMER_RATIO, from_figures
from model.params import DIVIDES

WK = 32
CODES = 8
SYNC_CYCLES = 2
# design bandwidth at tt by divide. gm's trim steps by (c + 1)/8, so at ff, where N = 16 sits between codes 0 and
# 1, one step halves the gain; N = 16 is set higher so that ff keeps code 1 on the chord's counts, under which the
# settling run does not lock within the lock row, while ss takes code 5 and stays under 15 MHz
DESIGN_BANDWIDTH_MHZ = {12: 9.5, 14: 9.5, 16: 12.3, 18: 9.5, 20: 9.5}
DESIGN_ZETA = 1.0
RTL = Path(__file__).resolve().parent.parent / "rtl/obeliq_ctrl.sv"


def level_counts(chip, band, wk=WK):
    """Both-edge counts over wk cycles at LEVEL_LOW and LEVEL_HIGH, without quantisation."""
    row = chip.band_table_hz[band]
    levels = [chip.level(LEVEL_LOW), chip.level(LEVEL_HIGH)]
    return tuple(wk * float(value) / chip.loop.f_ref_hz for value in np.interp(levels, chip.band_vctrl_v, row))


def kcount(chip, band, wk=WK):
    """Both-edge count difference between the two preset levels, without quantisation."""
    low, high = level_counts(chip, band, wk)
    return high - low


def kcount_of_row(row_hz, points_v, low_v, high_v, f_ref_hz, wk=WK):
    """kcount of one band given as its frequencies at the tuning points."""
    low, high = np.interp([low_v, high_v], points_v, row_hz)
    return wk * (high - low) / f_ref_hz


def timer_count(tp_s, f_ref_hz):
    """tp_count of a pulser whose pulse width is tp_s."""
    return math.ceil(TIMER_RATIO * tp_s * f_ref_hz) + SYNC_CYCLES


TARGET_BITS = {"GAIN": 24, "PUMP": 16}


def rtl_targets(path=RTL, kind="GAIN"):
    """The five GAIN_TARGET (or PUMP_TARGET) reset values of the RTL, by divide."""
    bits = TARGET_BITS[kind]
    found = dict(re.findall(rf"{kind}_TARGET_RESET_(\d+)\s*=\s*{bits}'d(\d+)", Path(path).read_text()))
    missing = [divide for divide in DIVIDES if str(divide) not in found]
    if missing:
        raise ValueError(f"{path} gives no {kind.lower()} target for N = {missing}")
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


def pump_code(kcount_value, target):
    """Pump scale, 0 to 15, whose (code + 1) * KCOUNT is nearest the target."""
    if kcount_value <= 0 or target <= 0:
        raise ValueError("count and target must be positive")
    return sum(1 for c in range(PUMP_CODES - 1) if (2 * c + 3) * kcount_value <= 2 * target)


def predicted_code(count_low, count_high, divide, wk=WK):
    """Preset level code that puts the ring on N * f_ref, from the counts at LEVEL_LOW and LEVEL_HIGH.

    The code is nearest LEVEL_LOW + (LEVEL_HIGH - LEVEL_LOW) * (wk * N - low) / (high - low),
    rounded half up, and None where that lies outside the codes.
    """
    slope = count_high - count_low
    if slope <= 0:
        return None
    span = LEVEL_HIGH - LEVEL_LOW
    # (2c - 2 LOW - 1) * slope <= 2 span (wk N - low) for every code c at or under the rounded point
    offset = 2 * span * (wk * divide - count_low)
    if (-2 * LEVEL_LOW - 1) * slope > offset or (2 * (LEVEL_CODES - LEVEL_LOW) - 1) * slope <= offset:
        return None
    return sum(1 for c in range(1, LEVEL_CODES) if (2 * c - 2 * LEVEL_LOW - 1) * slope <= offset)


def fll_dynamics(icp_a, kvco_hz_per_v, divide, r1_ohm, c1_f, boost_ratio):
    """Natural frequency (Hz) and damping of the FLL, a type-2 pump loop through the divider.

    wn^2 = (1 + b) Icp Kvco / (N C1) and zeta = (R1 / 2) sqrt(Icp Kvco C1 / (N (1 + b))),
    with Kvco in Hz/V, so that the PFD's 1/(2 pi) and the ring's 2 pi cancel.
    """
    if min(icp_a, kvco_hz_per_v, divide, r1_ohm, c1_f) <= 0 or boost_ratio < 0:
        raise ValueError("pump, gain, divide and filter must be positive")
    drive = icp_a * kvco_hz_per_v / divide
    wn = math.sqrt((1 + boost_ratio) * drive / c1_f)
    zeta = r1_ohm / 2 * math.sqrt(drive * c1_f / (1 + boost_ratio))
    return wn / (2 * math.pi), zeta


def pump_for_zeta(kvco_hz_per_v, divide, r1_ohm, c1_f, boost_ratio, zeta=DESIGN_ZETA):
    """Pump current that gives the FLL the damping zeta."""
    return (2 * zeta / r1_ohm) ** 2 * divide * (1 + boost_ratio) / (kvco_hz_per_v * c1_f)


def band_for(chip, divide):
    """Usable band whose middle point is nearest N * f_ref, as the search picks it."""
    target = divide * chip.loop.f_ref_hz
    middles = [chip.frequency(band, chip.vmid_v)[0] for band in range(chip.bands)]
    return int(np.argmin(np.abs(np.asarray(middles) - target)))


def lock_point(chip, band, divide):
    """Control voltage of the band at N * f_ref, and the ring's gain and the detector's gain there."""
    row = np.asarray(chip.band_table_hz[band])
    target = divide * chip.loop.f_ref_hz
    vctrl = float(np.interp(target, row, chip.band_vctrl_v))
    _, kvco = chip.frequency(band, vctrl)
    return vctrl, kvco, chip.detector_gain(band, vctrl, divide)


def loop_params(chip, band, divide, fraction):
    """LoopParams at the lock point with gm at a fraction of full scale."""
    from dataclasses import replace

    vctrl, kvco, detector = lock_point(chip, band, divide)
    full = float(np.interp(vctrl, chip.band_vctrl_v, chip.gm_full_s)) if chip.gm_full_s else chip.loop.gm_s
    return replace(chip.loop, n=divide, kpd_v=detector, gm_s=full * fraction, kvco_hz_per_v=kvco,
                   vmid_v=vctrl)


def scale_for_bandwidth(loop_at, bandwidth_mhz, low, high):
    """Scale s between low and high at which loop_at(s) has the bandwidth, by bisection on a log scale."""
    for _ in range(60):
        middle = math.sqrt(low * high)
        if linear.figures(loop_at(middle))["bandwidth_mhz"] < bandwidth_mhz:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fraction_for(chip, band, divide, bandwidth_mhz):
    """Fraction of full-scale gm that gives the bandwidth."""
    return scale_for_bandwidth(lambda fraction: loop_params(chip, band, divide, fraction), bandwidth_mhz, 1e-3, 4.0)


def targets(chip, bandwidth_mhz=None):
    """GAIN_TARGET of each divide: (8 * fraction) * KCOUNT * TP_COUNT at the design corner, for one design
    bandwidth or one a divide (DESIGN_BANDWIDTH_MHZ when None)."""
    if bandwidth_mhz is None:
        bandwidth_mhz = DESIGN_BANDWIDTH_MHZ
    if not isinstance(bandwidth_mhz, dict):
        bandwidth_mhz = {divide: bandwidth_mhz for divide in DIVIDES}
    result = {}
    for divide in DIVIDES:
        band = band_for(chip, divide)
        fraction = fraction_for(chip, band, divide, bandwidth_mhz[divide])
        result[divide] = round(CODES * fraction * kcount(chip, band) * tp_count(chip))
    return result


def pump_targets(chip, zeta=DESIGN_ZETA):
    """PUMP_TARGET of each divide: (Icp for zeta / Icp of code 0) * KCOUNT at the design corner."""
    loop = chip.loop
    result = {}
    for divide in DIVIDES:
        band = band_for(chip, divide)
        _, kvco, _ = lock_point(chip, band, divide)
        icp = pump_for_zeta(kvco, divide, loop.r1_ohm, loop.c1_f, loop.boost_ratio, zeta)
        result[divide] = round(icp / chip.pump(0) * kcount(chip, band))
    return result


def write_rtl(path, values, kind="GAIN"):
    """Replace the GAIN_TARGET_RESET (or PUMP_TARGET_RESET) values of the RTL in place."""
    bits = TARGET_BITS[kind]
    text = Path(path).read_text()
    for divide, value in values.items():
        if not 0 < value < 2 ** bits:
            raise ValueError(f"{kind.lower()} target {value} for N = {divide} does not fit {bits} bits")
        text, count = re.subn(rf"({kind}_TARGET_RESET_{divide}\s*=\s*{bits}'d)\d+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"{path} has {count} {kind.lower()} reset values for N = {divide}, not one")
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.gain")
    parser.add_argument("figures", help="JSON of one corner's chip figures")
    parser.add_argument("--bandwidth", type=float, help="one design bandwidth for every divide, MHz")
    parser.add_argument("--rtl", help="write the targets into this RTL file")
    arguments = parser.parse_args()
    with open(arguments.figures) as handle:
        chip = from_figures(json.load(handle))
    values = targets(chip, arguments.bandwidth)
    pumps = pump_targets(chip)
    for divide in DIVIDES:
        print(f"gain_target_{divide} = {values[divide]}")
        print(f"pump_target_{divide} = {pumps[divide]}")
    if arguments.rtl:
        write_rtl(arguments.rtl, values)
        write_rtl(arguments.rtl, pumps, "PUMP")


if __name__ == "__main__":
    main()
