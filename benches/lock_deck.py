"""Whole-deck lock: the lock row's start on the whole transistor deck, the run that the settling run stands in for.

    python3 benches/lock_deck.py [FOLDER]
"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import loop as model_loop  # noqa: E402
from obeliq import measure, spice  # noqa: E402
from block_figures import operating_point  # noqa: E402
from deck import (DV_START, FIRST_EDGE, F_REF, N_LOCK, RING_START, RUN_NS, SETTLE_CYCLES, T_REF, arming,  # noqa: E402
                  find_lock_voltage, bench_folder, first_edge_error, log, phase_errors, run_whole)
from loop import DETECTOR, LOCK_LIMIT, LOCKED_CYCLES, measured_detector, near_in_lock, pump_activity  # noqa: E402
from settling import model_settling, next_start, placement_status, start_state  # noqa: E402

PLACEMENTS = 7


def placed_start(folder, start, v_lock, offset_v, settle):
    """Reference delay and filter start that put the first error at -90 degrees with vctrl DV_START above C1.

    The ring is transistors here, so the reference moves instead of the ring's
    start phase; a later reference is an earlier ring.
    """
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    shift, aim, lift, instant, previous = 0.0, DV_START, 0.0, None, None
    for index in range(PLACEMENTS):
        edge = FIRST_EDGE + shift
        v_c1, v_ctrl = start_state(v_lock + lift, edge, aim)
        start.update(v_c1=v_c1, v_ctrl=v_ctrl)
        opened = run_whole(folder, f"placement{index}", ref_delay=edge, stop_ns=edge * 1e9 + 0.6, open_loop=True,
                           **start)
        error, instant, excess = first_edge_error(opened, vdd, period, instant, offset_v, settle)
        shortfall = v_lock - float(np.interp(edge, opened["time"], opened["c1"]))
        log(f"placement {index}: reference {shift * 1e12:.1f} ps late, vctrl {excess * 1e3:.2f} mV above C1 and C1 "
            f"{shortfall * 1e3:.3f} mV under the lock voltage, first error expected {error * 1e12:+.2f} ps")
        placed, held = placement_status(error, excess, shortfall, period)
        if placed and held:
            break
        if index == PLACEMENTS - 1:
            log(f"placement not settled after {PLACEMENTS} runs; the run starts from the last of them")
            break
        shift = (shift + error + period / 4) % period
        if held:
            continue
        aim, lift, previous = next_start(previous, aim, lift, excess, shortfall)
    return opened, shift


def main():
    folder = bench_folder(sys.argv[1:], __doc__)
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK

    point, blocks, code, pump = operating_point(folder)
    v_lock, kvco, search = find_lock_voltage(folder, point["band"], code, pump, point["vctrl"], point["kvco"])
    late = search["time"] > 3e-9
    amplitude = (search["ring"][late].max() - search["ring"][late].min()) / 2
    common = float(np.mean(search["common"][late]))
    lock_point = dict(vctrl=v_lock, kvco=kvco, amplitude=amplitude, common=common)
    model_params, _, offset_v = blocks.parameters("lock", lock_point, code)
    settle = model_settling(model_params, period, int((RUN_NS * 1e-9 - FIRST_EDGE) / T_REF))
    detector = measured_detector(folder / "detector", search, late, v_lock, code, model_params.gm_s * model_params.tp_s)

    start = dict(band=point["band"], code=code, pump=pump, ring_ic=RING_START, hold_ic=common)
    opened, shift = placed_start(folder, start, v_lock, offset_v, settle)
    rises, _, _ = arming(opened, vdd)
    wave = run_whole(folder, "lock", ref_delay=FIRST_EDGE + shift, stop_ns=RUN_NS + shift * 1e9, rises=rises, **start)
    log(f"whole-deck run: every block transistors, {RUN_NS:.0f} ns, counter released at {rises['rstn'] * 1e9:.3f} ns")

    edges, errors = phase_errors(wave, vdd)
    kept = edges >= FIRST_EDGE + shift - 0.1e-9
    edges, errors = edges[kept], errors[kept]
    first = edges[0]
    log(f"first error {errors[0] * 1e12:+.1f} ps ({errors[0] / period * 360:+.1f} degrees)")
    try:
        lock = measure.lock_time(edges, errors, LOCK_LIMIT, start=first)
        log(f"locked under {LOCK_LIMIT * 1e12:.0f} ps {lock * 1e9:.1f} ns after the first reference edge")
    except ValueError as error:
        lock = None
        log(f"not locked within the run ({error}); no lock_ns is printed")

    ref_edges = measure.crossings(wave["time"], wave["ref"], level=vdd / 2, edge="rise")
    ref_edges = ref_edges[ref_edges >= first - 1e-12]
    if lock is not None:
        after = ref_edges[ref_edges >= first + lock - 1e-12]
        if after.size >= 2:
            high = near_in_lock(wave, after, vdd, "whole-deck run after lock")
            print(f"near_cycles = {high}")
            print(f"near_checked = {after.size - 1}")

    stop = wave["time"][-1]
    begin = stop - LOCKED_CYCLES * T_REF
    spur = measure.spur_dbc(wave["time"], wave["clk_i"], N_LOCK * F_REF, F_REF, begin, stop)
    pump_activity(wave, rises["fll_en"], begin, stop, vdd, "whole-deck run")

    dv_ctrl = float(np.interp(first, wave["time"], wave["vctrl"])) - v_lock
    dv_c1 = float(np.interp(first, wave["time"], wave["c1"])) - v_lock
    _, modelled = model_loop.lock_run(replace(model_params, detector=detector[DETECTOR]),
                                      phase0_deg=-errors[0] / period * 360, dv_ctrl=dv_ctrl, dv_c1=dv_c1,
                                      cycles=len(edges))
    modelled = measure.wrap(modelled - np.mean(modelled[-SETTLE_CYCLES:]), period)
    agreement = measure.agreement_pct(modelled, errors, errors[0])
    log("whole-deck run, edge ns, transistor ps, model ps:")
    for time, transistor, model in zip(edges - first, errors, modelled):
        log(f"  {time * 1e9:6.1f} {transistor * 1e12:+8.2f} {model * 1e12:+8.2f}")
    if lock is not None:
        print(f"lock_ns = {lock * 1e9:.4g}")
    print(f"spur_dbc = {spur:.4g}")
    print(f"agreement_pct = {agreement:.4g}")


if __name__ == "__main__":
    spice.entry("lock_deck", main)
