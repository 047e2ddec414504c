"""Model bench: every block figure of the corner, the logic's closure around the chip model, and the
loop's bandwidth, peaking, relock, cold start, pull-in and jitter estimate.

    python3 benches/model_bench.py [FOLDER]
"""

import json
import math
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise as noise_bench  # noqa: E402
from model import chip as chip_model  # noqa: E402
from model import dtc, gain, linear, params  # noqa: E402
from model import loop as model_loop  # noqa: E402
from obeliq import spice  # noqa: E402
from block_figures import chip_figures, gm_charge, lock_gain  # noqa: E402
from deck import F_REF, N_LOCK, T_REF, WORKERS, bench_folder, in_parallel, log  # noqa: E402


PULL_IN_CYCLES = 5000
BANDWIDTH_MHZ = (5.0, 15.0)
PEAKING_DB = 1.5
RELOCK_NS = 1000
RELOCKS = ((16, 20), (20, 16))
RELOCK_STEPS = ("preset", "acquire", "settle", "lock")
RELOCK_STRETCH_NS = 500
COLD_START_NS = 5000
COLD_START_GOAL_NS = 2000
BANDWIDTH_GOAL_MHZ = 8.0


def closure(figures, folder):
    """The RTL in Icarus closed around the model with these figures: cold start, relock and codes."""
    path = Path(folder) / "chip_figures.json"
    path.write_text(json.dumps(figures, indent=1))
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic/runner.py"), "corner", str(path),
                             str(Path(folder) / "closure")], capture_output=True, text=True)
    (Path(folder) / "closure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the logic closure failed, see {Path(folder) / 'closure.log'}")
    values = spice.figures(result.stdout)
    wanted = ["cold_start_ns", "relock_ns"] + [f"{name}_{divide}" for divide in params.DIVIDES
                                               for name in ("gain_code", "band", "pump_code", "level_code")]
    wanted += [f"relock_{first}_{second}_{step}_ns" for first, second in RELOCKS for step in RELOCK_STEPS]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"the logic closure printed no {', '.join(missing)}")
    for line in result.stdout.splitlines():
        log(f"closure: {line}")
    return values


def model_figures(folder):
    """Relock and cold start from the logic's closure, and bandwidth and peaking at every divide
    with the band and trim code that the logic chose from its own counts."""
    folder = Path(folder)
    figures, blocks, common, measured, locks, commons = chip_figures(folder)
    chip = chip_model.from_figures(figures)
    values = closure(figures, folder)
    points = {}
    for divide in params.DIVIDES:
        band, code = int(values[f"band_{divide}"]), int(values[f"gain_code_{divide}"])
        if band >= measured:
            raise spice.SimulationError(f"the logic chose band {band} for N = {divide}, above the measured bands")
        points[divide] = (band, code) + tuple(gain.lock_point(chip, band, divide))
    # a divide where the logic's band or code differs from those of the chord's unquantised counts is measured again
    # on the top level
    again = [divide for divide, point in points.items() if point[:2] != (locks[divide]["band"], locks[divide]["code"])]
    # the noise estimate's transistor runs need only the lock point, so they run beside the gm charges, and the
    # long runs of the top level start first
    lock_band, _, lock_v, lock_kvco, _ = points[N_LOCK]
    found = in_parallel(
        *[lambda divide=divide: lock_gain(folder / "lock" / f"again{divide}", chip, divide, commons, blocks,
                                          chip.level_v, *points[divide][:2]) for divide in again],
        lambda: noise_bench.device_noise(folder / "noise", lock_band, lock_v, N_LOCK * F_REF, lock_kvco, log=log),
        *[lambda divide=divide, point=point: gm_charge(blocks.folder / f"n{divide}", point[2], point[1], common)
          for divide, point in points.items()],
        workers=WORKERS + len(again))
    locks.update(zip(again, found[:len(again)]))
    devices = found[len(again)]
    charges = dict(zip(points, found[len(again) + 1:]))

    def loop_at(divide, detector, charge, kvco, vctrl):
        return params.from_blocks(dict(
            kpd_v=detector, gm_s=charge / chip.loop.tp_s, tp_s=chip.loop.tp_s, pulse_delay_s=chip.loop.pulse_delay_s,
            kvco_hz_per_v=kvco, vmid_v=vctrl, rfactor=spice.corner_value("rfactor"),
            cfactor=spice.corner_value("cfactor"))).with_divide(divide)

    top = {divide: linear.figures(loop_at(divide, lock["slope_v"], lock["charge"], lock["kvco"], lock["vctrl"]))
           for divide, lock in locks.items()}
    for divide, lock in locks.items():
        log(f"n {divide}: bandwidth {top[divide]['bandwidth_mhz']:.2f} MHz and peaking {top[divide]['peaking_db']:.2f} "
            f"dB with the detector's slope and K_VCO at lock from the top level, band {lock['band']}, code "
            f"{lock['code']}")
    print(f"top_bandwidth_min_mhz = {min(entry['bandwidth_mhz'] for entry in top.values()):.4g}")
    print(f"top_bandwidth_max_mhz = {max(entry['bandwidth_mhz'] for entry in top.values()):.4g}")
    print(f"top_peaking_db = {max(entry['peaking_db'] for entry in top.values()):.4g}")
    results = {}
    base = None
    for divide, (band, code, v_lock, kvco, detector) in points.items():
        charge, offset = charges[divide]
        loop_params = loop_at(divide, detector, charge, kvco, v_lock)
        results[divide] = linear.figures(loop_params)
        log(f"n {divide}: band {band}, code {code}{' (full scale)' if code == gain.CODES - 1 else ''}, vctrl "
            f"{v_lock:.3f} V, kvco {kvco / 1e9:.3f} GHz/V, detector {detector:.3f} V/rad, gm "
            f"{charge / chip.loop.tp_s * 1e6:.2f} uS, gm offset {offset * 1e3:+.1f} mV, bandwidth "
            f"{results[divide]['bandwidth_mhz']:.2f} MHz, peaking {results[divide]['peaking_db']:.2f} dB")
        pump = int(values[f"pump_code_{divide}"])
        fn, zeta = gain.fll_dynamics(chip.pump(pump), kvco, divide, chip.loop.r1_ohm, chip.loop.c1_f,
                                     chip.loop.boost_ratio)
        log(f"n {divide}: fll pump scale {pump}, icp {chip.pump(pump) * 1e6:.1f} uA, boost "
            f"{chip.loop.boost_ratio:.2f} times, natural frequency {fn / 1e6:.2f} MHz, damping {zeta:.2f}, "
            f"preset level code {int(values[f'level_code_{divide}'])}")
        if divide == N_LOCK:
            # the noise estimate refers the held noise through the detector's own slope
            base = replace(loop_params, kpd_v=locks[divide]["slope_v"], kvco_hz_per_v=locks[divide]["kvco"])
    for divide in params.DIVIDES:
        print(f"bandwidth_mhz = {results[divide]['bandwidth_mhz']:.4g}")
        print(f"peaking_db = {results[divide]['peaking_db']:.4g}")
    for first, second in RELOCKS:
        log(f"relock {first} to {second}: " + ", ".join(
            f"{step} at {values[f'relock_{first}_{second}_{step}_ns']:.0f} ns" for step in RELOCK_STEPS)
            + " after the divide write")
    print(f"relock_ns = {values['relock_ns']:.4g}")
    print(f"cold_start_ns = {values['cold_start_ns']:.4g}")
    bandwidths = [entry["bandwidth_mhz"] for entry in results.values()]
    log(f"margins: bandwidth {min(bandwidths) - BANDWIDTH_MHZ[0]:+.2f} MHz above {BANDWIDTH_MHZ[0]} and "
        f"{BANDWIDTH_MHZ[1] - max(bandwidths):+.2f} MHz under {BANDWIDTH_MHZ[1]}, peaking "
        f"{PEAKING_DB - max(entry['peaking_db'] for entry in results.values()):+.2f} dB, relock "
        f"{RELOCK_NS - values['relock_ns']:+.0f} ns ({RELOCK_STRETCH_NS - values['relock_ns']:+.0f} ns to the "
        f"stretch), cold start {COLD_START_NS - values['cold_start_ns']:+.0f} ns "
        f"({COLD_START_GOAL_NS - values['cold_start_ns']:+.0f} ns to the {COLD_START_GOAL_NS} ns goal)")
    inside = sum(abs(value / BANDWIDTH_GOAL_MHZ - 1) <= 0.2 for value in bandwidths)
    log(f"bandwidth goal {BANDWIDTH_GOAL_MHZ} MHz within 20%: {inside} of {len(bandwidths)} divides, "
        f"{min(bandwidths):.2f} to {max(bandwidths):.2f} MHz")
    try:
        pull_in = model_loop.pull_in(base, cycles=PULL_IN_CYCLES)
    except ValueError as error:
        pull_in = PULL_IN_CYCLES * T_REF * 1e9
        log(f"pull-in: {error}; pullin_ns is given as the modelled span")
    print(f"pullin_ns = {pull_in:.4g}")
    print(f"gm_range_ratio = {blocks.headroom():.4g}")
    estimate = noise_bench.estimate(folder / "noise", base, lock_band, lock_v, log=log, devices=devices)
    print(f"jitter_ps = {estimate['jitter_ps']:.4g}")
    fractional(chip, values, spice.corners()[spice.corner_name()]["process"])
    return base


FRACTIONAL_FIGURES = ("frac_spur_dbc", "frac_handoff_cycles", "frac_qualified_pulses", "frac_bandwidth_min_mhz",
                      "frac_bandwidth_max_mhz", "frac_peaking_db")


def closure_counts(values):
    """(band, KCOUNT) of each integer divide and TP_COUNT, as the logic counted them in the closure."""
    wanted = [f"{name}_{divide}" for divide in params.DIVIDES for name in ("band", "kcount")] + ["tp_count"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"the logic closure printed no {', '.join(missing)}")
    counts = {divide: (int(values[f"band_{divide}"]), float(values[f"kcount_{divide}"])) for divide in params.DIVIDES}
    return counts, int(values["tp_count"])


def fractional(chip, values, process, locked_cycles=25000):
    """The fractional mode on the model with the second DTC at this process: hand-off and pulses over the
    FLL cases, the worst spur over alpha, and bandwidth and peaking with the logic's codes at N + alpha."""
    start = time.process_time()
    counts, tp_count = closure_counts(values)
    chip = replace(chip, dtc_delay_s=dtc.delay_table(dtc.second_cut(process)))
    for divide, (band, code) in ((divide, (counts[divide][0], int(values[f"gain_code_{divide}"])))
                                 for divide in params.DIVIDES):
        entry = linear.figures(linear.lock_params(chip, band, divide, (1 + code) / gain.CODES))
        log(f"n {divide}: bandwidth {entry['bandwidth_mhz']:.2f} MHz and peaking {entry['peaking_db']:.2f} dB from "
            f"the chip model's gm, beside the fractional divides")
    figures = dtc.fractional_figures(chip, counts, tp_count, locked_cycles, report=log)
    for name in FRACTIONAL_FIGURES:
        # a case that never hands off or never locks has no figure, so its row fails for want of one
        if not math.isfinite(figures[name]):
            log(f"{name} is not printed: {figures[name]}")
            continue
        print(f"{name} = {figures[name]:.4g}")
    log(f"fractional spur with G {dtc.GAIN_OFF:.1%} off: {figures['frac_spur_gain_off_dbc']:.1f} dBc")
    log(f"the fractional part took {time.process_time() - start:.1f} s of CPU")
    return figures


def main():
    folder = bench_folder(sys.argv[1:], __doc__)
    model_figures(folder)


if __name__ == "__main__":
    spice.entry("model", main)
