"""Loop bench: the lock row's settling run and the locked run of the whole deck, against the model.

    python3 benches/loop.py [FOLDER] [--plot PNG --run NAME]
"""

import dataclasses
import json
import subprocess
import sys
from concurrent.futures import Future
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
import sspd  # noqa: E402
from sspd import detector_table  # noqa: E402
from model import loop as model_loop  # noqa: E402
from obeliq import measure, spice  # noqa: E402
from block_figures import operating_point  # noqa: E402
from deck import FIRST_EDGE, F_REF, N_LOCK, RUN_NS, SETTLE_CYCLES, T_REF, bench_folder, find_lock_voltage, in_parallel, log  # noqa: E402
from locked import CYCLES, locked_cycles  # noqa: E402
from settling import model_settling, settling_run  # noqa: E402
from window import decisions  # noqa: E402


LOCK_LIMIT = 5e-12
LOCKED_CYCLES = 6
CHARGE_LEAD = 0.5e-9
CORRECTION_SPAN = 1e-12
# the gm charge characteristic carries gm's compression at large held differences, which the held one leaves out
DETECTOR = "charge"


def measured_detector(folder, search, late, v_lock, code, charge_per_volt):
    """Detector characteristics of the sampler deck on the whole deck's own ring at the lock voltage.

    held is the held difference over the gm pulse. charge is the gm's charge
    per pulse over its small-signal charge per volt, so it also holds the
    gm's compression.
    """
    ring = (search["time"][late], search["common"][late] + search["ring"][late] / 2,
            search["common"][late] - search["ring"][late] / 2)
    phases, held, charges = sspd.detector_run(folder, ring, N_LOCK * F_REF, v_lock, code)
    tables = dict(held=detector_table(phases, held, charges),
                  charge=detector_table(phases, charges / charge_per_volt, charges))
    for name, table in tables.items():
        values = np.array(table)
        around = np.interp([-0.2, 0.2], values[:, 0], values[:, 1], period=2 * np.pi)
        quarter = np.interp([-np.pi / 2, np.pi / 2], values[:, 0], values[:, 1], period=2 * np.pi)
        log(f"detector ({name}): {values[:, 1].min() * 1e3:+.1f} to {values[:, 1].max() * 1e3:+.1f} mV about the "
            f"lock point over {len(table)} sampling phases, {(around[1] - around[0]) / 0.4 * 1e3:.1f} mV/rad at "
            f"lock, {quarter[0] * 1e3:+.1f} and {quarter[1] * 1e3:+.1f} mV at -90 and +90 degrees")
    return tables


def transistor_loop(folder, blocks, band, code, pump, v_estimate, kvco_estimate):
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    v_lock, kvco, search = find_lock_voltage(folder, band, code, pump, v_estimate, kvco_estimate)
    late = search["time"] > 3e-9
    amplitude = (search["ring"][late].max() - search["ring"][late].min()) / 2
    common = float(np.mean(search["common"][late]))
    log(f"locked state: band {band}, C1 {v_lock:.5f} V, K_VCO {kvco / 1e9:.3f} GHz/V in the whole deck, "
        f"ring amplitude {amplitude:.3f} V, common mode {common:.3f} V")
    point = dict(vctrl=v_lock, kvco=kvco, amplitude=amplitude, common=common)
    cycles = int((RUN_NS * 1e-9 - FIRST_EDGE) / T_REF)

    ring = behavioural.fit_ring(search["time"], {name: search[name] for name in behavioural.RING_NETS}, 3e-9)
    divider = behavioural.divider_fit(search["time"], ring, search["dclk"], search["div"], vdd, 3e-9)
    fitted = ring.value("vip", ring.phase(search["time"])) - ring.value("vin", ring.phase(search["time"]))
    residual = np.sqrt(np.mean((fitted - search["ring"])[search["time"] >= ring.start] ** 2))
    log(f"behavioural ring from the last search run: period {ring.period * 1e12:.3f} ps, ring difference within "
        f"{residual * 1e3:.2f} mV rms; dclk at {divider[0]:.3f} rad of ring phase, divided edge "
        f"{divider[1] * 1e12:.1f} ps after it")

    # gm's charge run at the lock voltage takes the detector's slot ahead of its sweep. The placement decks do
    # not need its figures, so the settling and locked runs read them after their first run, and the gm run
    # leaves the settling run's path
    figures = Future()

    def detector_after_gm():
        try:
            model_params, _, offset_v = blocks.parameters("lock", point, code)
            figures.set_result(dict(model_params=model_params, offset_v=offset_v,
                                    settle=model_settling(model_params, period, cycles)))
        except BaseException as error:
            figures.set_exception(error)
            raise
        return measured_detector(folder / "detector", search, late, v_lock, code,
                                 model_params.gm_s * model_params.tp_s)

    # the gm call goes first, because the other two wait for it
    detector, settling, locked = in_parallel(
        detector_after_gm,
        lambda: settling_run(folder, band, code, pump, v_lock, kvco, common, ring, divider, figures),
        lambda: locked_cycles(folder, band, code, pump, v_lock, common, figures))
    return dict(settling=settling, locked=locked, v_lock=v_lock, kvco=kvco, amplitude=amplitude, period=period,
                vdd=vdd, model_params=figures.result()["model_params"], detector=detector)


def pump_activity(wave, armed, begin, stop, vdd, name):
    pulses = sum(measure.pulse_count(wave["time"], wave[signal], vdd / 2, armed, stop) for signal in ("upq", "dnq"))
    pump = measure.charge(wave["time"], wave["pump"], begin, stop)
    references = measure.crossings(wave["time"], wave["ref_buffered"], level=vdd / 2, edge="rise")
    divided = measure.crossings(wave["time"], wave["div"], level=vdd / 2, edge="rise")
    lags = np.array([edge - references[np.argmin(np.abs(references - edge))] for edge in divided if edge >= begin])
    log(f"{name}: qualified pulses from the pump's enable to the end {pulses}, pump charge into vctrl and C1 "
        f"{pump * 1e15:+.4f} fC from {begin * 1e9:.1f} ns" + (
            f", divided edge {lags.min() * 1e12:+.1f} to {lags.max() * 1e12:+.1f} ps after the reference at the PFD"
            if lags.size else ", no divided edge"))
    return pulses, pump


def correction_expected(result):
    """Charge a second of phase error that the block figures give at lock: gm times Tp times the detector slope."""
    table = np.array(result["detector"][DETECTOR])
    around = np.interp([-0.2, 0.2], table[:, 0], table[:, 1], period=2 * np.pi)
    volts_per_rad = (around[1] - around[0]) / 0.4
    params = result["model_params"]
    return params.gm_s * params.tp_s * volts_per_rad * 2 * np.pi / result["period"]


def loop_figures(result, model_params):
    settling, locked = result["settling"], result["locked"]
    wave, edges, errors, first = settling["wave"], settling["edges"], settling["errors"], settling["first"]
    period, vdd = result["period"], result["vdd"]
    try:
        lock = measure.lock_time(edges, errors, LOCK_LIMIT, start=first)
        log(f"settling run: locked under {LOCK_LIMIT * 1e12:.0f} ps {lock * 1e9:.1f} ns after the first reference "
            "edge")
    except ValueError as error:
        lock = None
        log(f"settling run: not locked within the run ({error}); no lock_ns is printed")
    stop = wave["time"][-1]
    quiet = stop - SETTLE_CYCLES * T_REF if lock is None else min(first + lock, stop - SETTLE_CYCLES * T_REF)
    pump_activity(wave, settling["armed"], quiet, stop, vdd, "settling run")

    # the locked run's spur, power and pump figures come from its last whole cycles, after the pump is armed,
    # because the spur's window leaks the carrier at about -56 dBc over a span of six and a half cycles
    cycles = locked["wave"]
    begin = locked["edges"][CYCLES - LOCKED_CYCLES]
    stop = begin + LOCKED_CYCLES * T_REF
    spur = measure.spur_dbc(cycles["time"], cycles["clk_i"], N_LOCK * F_REF, F_REF, begin, stop)
    power = measure.average_power(cycles["time"], cycles["supply"], vdd, begin, stop)
    pulses, pump = pump_activity(cycles, locked["armed"], begin, stop, vdd, "locked run")
    ring = measure.crossings(cycles["time"], cycles["ring"], level=0.0, edge="rise")
    divided = measure.crossings(cycles["time"], cycles["div"], level=vdd / 2, edge="rise")
    counts = measure.cycle_counts(ring, divided[divided > locked["armed"] - T_REF])
    count = worst_count(counts, N_LOCK)
    charges = measure.cycle_charges(cycles["time"], cycles["gm"], locked["edges"], CHARGE_LEAD)
    gain = measure.correction_gain(locked["errors"][:-1], charges, CORRECTION_SPAN)
    expected = correction_expected(result)
    log(f"locked run: ring cycles per divided period {', '.join(str(value) for value in counts)}")
    log("locked run, edge ns, error ps, gm charge fC: " + ", ".join(
        f"{(edge - locked['edges'][0]) * 1e9:.0f} {error * 1e12:+.2f} {charge * 1e15:+.4f}"
        for edge, error, charge in zip(locked["edges"], locked["errors"], charges)))
    log(f"locked run: gm charge {gain * 1e3:+.4f} fC a picosecond of error, against {expected * 1e3:+.4f} from "
        f"the block figures (gm times Tp times the detector's slope); spur and power from "
        f"{begin * 1e9:.1f} to {stop * 1e9:.1f} ns")
    near_cycles = near_in_lock(cycles, locked["edges"], vdd)

    step = errors[0]
    phase0 = -errors[0] / period * 360
    compared = (edges - first) <= 160e-9
    # the model starts from the filter's state that the settling run has at its first edge
    dv_ctrl = float(np.interp(first, wave["time"], wave["vctrl"])) - result["v_lock"]
    dv_c1 = float(np.interp(first, wave["time"], wave["c1"])) - result["v_lock"]
    log(f"filter at the first edge: vctrl {dv_ctrl * 1e3:+.2f} mV and C1 {dv_c1 * 1e3:+.3f} mV from the lock "
        "voltage; the model starts there")

    def compare(params):
        _, modelled = model_loop.lock_run(params, phase0_deg=phase0, dv_ctrl=dv_ctrl, dv_c1=dv_c1,
                                          cycles=len(edges))
        modelled = measure.wrap(modelled - np.mean(modelled[-SETTLE_CYCLES:]), period)
        return modelled, measure.agreement_pct(modelled[compared], errors[compared], step)

    tables = dict(result["detector"], sine=())
    results = {name: compare(replace(model_params, detector=table)) for name, table in tables.items()}
    log("agreement with the settling run by detector characteristic: " + ", ".join(
        f"{name} {value:.2f}%" for name, (_, value) in results.items()) + f"; the figure takes {DETECTOR}")
    model_errors, agreement = results[DETECTOR]
    log("settling run, edge ns, transistor ps, model ps:")
    for time, transistor, model in zip(edges[compared] - first, errors[compared], model_errors[compared]):
        log(f"  {time * 1e9:6.1f} {transistor * 1e12:+8.2f} {model * 1e12:+8.2f}")
    return dict(lock_ns=None if lock is None else lock * 1e9, spur_dbc=spur, power_mw=power * 1e3, agreement_pct=agreement,
                pump_charge_fc=pump * 1e15, qualified_pulses=pulses, divide_count=count,
                correction_ratio=gain / expected, near_cycles=near_cycles, model_errors=model_errors)


def near_in_lock(wave, edges, vdd, name="locked run"):
    """Cycles of the locked run with near high at the reference edge, each the decision on the edge before.

    The window decides while the reference is low, on the held differences
    of the edge before, and near holds that decision through the next edge,
    where the logic reads it.
    """
    decided = edges[:-1] + T_REF / 2 - 10e-12
    high = decisions(wave["time"], wave["near"], edges[1:] - 30e-12, vdd)
    held = np.interp(decided, wave["time"], wave["held"])
    quadrature = np.interp(decided, wave["time"], wave["held_q"])
    log(f"{name}, held I mV, held Q mV, near at the next edge: " + ", ".join(
        f"{i * 1e3:+.1f} {q * 1e3:+.1f} {int(value)}" for i, q, value in zip(held, quadrature, high)))
    log(f"{name}: near high at {np.count_nonzero(high)} of {high.size} reference edges")
    return int(np.count_nonzero(high))


def worst_count(counts, divide):
    """The count furthest from divide, the first of equals."""
    counts = np.asarray(counts, dtype=int)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no divided period to count")
    return int(counts[np.argmax(np.abs(counts - divide))])


def plot_lock(result, figures, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settling = result["settling"]
    edges = (settling["edges"] - settling["first"]) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(edges, settling["errors"] * 1e12, "o-", markersize=3, label="settling run")
    top.plot(edges, figures["model_errors"] * 1e12, "s--", markersize=3, label="model")
    top.axhspan(-LOCK_LIMIT * 1e12, LOCK_LIMIT * 1e12, color="0.85")
    top.set_ylabel("phase error (ps)")
    top.legend()
    wave = settling["wave"]
    time = (wave["time"] - settling["first"]) * 1e9
    bottom.plot(time, wave["vctrl"] * 1e3, label="vctrl")
    bottom.plot(time, wave["c1"] * 1e3, label="C1")
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time after the first reference edge (ns)")
    bottom.legend()
    corner = spice.corner_name()
    top.set_title(f"lock at 4 GHz, {corner}: settling run (behavioural ring and dividers, other blocks "
                  f"transistors) and model\nrun {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an uncommitted tree"


def main():
    arguments = sys.argv[1:]
    options = {}
    for option in ("--plot", "--run"):
        if option in arguments:
            index = arguments.index(option)
            options[option] = arguments[index + 1]
            del arguments[index:index + 2]
    folder = bench_folder(arguments, __doc__)

    point, blocks, code, pump = operating_point(folder)
    result = transistor_loop(folder, blocks, point["band"], code, pump, point["vctrl"], point["kvco"])
    figures = loop_figures(result, result["model_params"])
    settling = result["settling"]
    (folder / "compare.json").write_text(json.dumps(dict(
        generator="benches/loop.py", edges=list(settling["edges"]), errors=list(settling["errors"]),
        first=settling["first"], model_params=dataclasses.asdict(result["model_params"]),
        detector=result["detector"]), indent=1))
    log("lock_ns and agreement_pct come from the settling run; spur_dbc, power_mw, pump_charge_fc, "
        "qualified_pulses, divide_count, correction_ratio and near_cycles from the locked run on transistors")
    for name in ("lock_ns", "spur_dbc", "power_mw", "agreement_pct", "pump_charge_fc", "qualified_pulses",
                 "divide_count", "correction_ratio", "near_cycles"):
        if figures[name] is None:
            log(f"{name} is not printed, so its row fails")
            continue
        print(f"{name} = {figures[name]:.4g}")
    run = options.get("--run") or f"loop bench at {commit()}"
    plot_lock(result, figures, folder / "lock.png", run)
    if "--plot" in options:
        plot_lock(result, figures, options["--plot"], run)


if __name__ == "__main__":
    spice.entry("loop", main)
