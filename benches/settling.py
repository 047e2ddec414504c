"""The settling run: the lock row's start with the ring and dividers behavioural, every other block transistors."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
from model import loop as model_loop  # noqa: E402
from obeliq import measure, spice  # noqa: E402
from deck import ARM_DELAY, DV_START, FIRST_EDGE, F_REF, N_LOCK, RUN_NS, SETTLE_CYCLES, STEP_DEG, T_REF, first_edge_error, log, phase_errors, run_whole, start_phase_move  # noqa: E402


def model_settling(model_params, period, cycles):
    """Settled offset that the measurement will see, from the model run of the lock row's start."""
    _, errors = model_loop.lock_run(model_params, phase0_deg=STEP_DEG, dv_ctrl=DV_START, cycles=cycles)
    angles = 2 * np.pi * errors[-SETTLE_CYCLES:] / period
    return float(np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi))


def start_state(v_lock, edge, aim=DV_START):
    """C1 and vctrl at t = 0 that leave vctrl aim above C1 at the first edge.

    The difference relaxes through R1 against C2 in series with C1 before the
    edge, and C1 takes its share of the charge.
    """
    r1 = 10e3 * spice.corner_value("rfactor")
    c1, c2 = 60e-12 * spice.corner_value("cfactor"), 0.5e-12 * spice.corner_value("cfactor")
    tau = r1 * c1 * c2 / (c1 + c2)
    excess = aim * math.exp(edge / tau)
    v_c1 = v_lock - c2 / (c1 + c2) * (excess - DV_START)
    return v_c1, v_c1 + excess


def placement_status(error, excess, shortfall, period):
    """Whether a placement run put the first error at -90 degrees, and vctrl and C1 where the start aims."""
    return abs(error + period / 4) < 0.5e-12, abs(excess - DV_START) < 0.3e-3 and abs(shortfall) < 0.1e-3


# the response of the excess to the aim and of C1 to the lift was 0.70 to 0.90 in the first step at the three corners
START_GAIN = 0.8


def next_start(previous, aim, lift, excess, shortfall):
    """The start's next aim and lift from a placement run, and the record for the one after.

    The power-up takes more charge as the start rises, so each step is scaled
    by the response of the last.
    """
    aim_gain, lift_gain = START_GAIN, START_GAIN
    if previous is not None:
        last_aim, last_lift, last_excess, last_shortfall = previous
        if aim != last_aim:
            aim_gain = min(max((excess - last_excess) / (aim - last_aim), 0.2), 1.5)
        if lift != last_lift:
            lift_gain = min(max((last_shortfall - shortfall) / (lift - last_lift), 0.2), 1.5)
    return aim + (DV_START - excess) / aim_gain, lift + shortfall / lift_gain, (aim, lift, excess, shortfall)


def settling_run(folder, band, code, pump, v_lock, kvco, common, ring, divider, figures, placements=7):
    """The lock row's start and settling with the ring and dividers behavioural, every other block transistors.

    The reference is placed as for the whole deck, by open-loop runs of the
    same deck, and the divided clock is put where the transistor counter's
    release would put it. figures is a future of the gm input offset
    (offset_v) and the model's settled offset (settle). The placement decks
    do not depend on them, so they are first read after the first placement
    run.
    """
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    dclk_phase, delay = divider

    def behaviour(divided, phase, release=1.0):
        return behavioural.oscillator_lines(ring, N_LOCK * F_REF, kvco, v_lock, divided, N_LOCK, vdd,
                                            release), phase

    # the reference stays at FIRST_EDGE and the ring's start phase moves instead. The blocks' power-up takes
    # charge off vctrl and C1, so the start's aim and C1 are set by runs, and the phase last, without a run
    phase0, instant, aim, lift, moved = 0.0, None, DV_START, 0.0, 0.0
    previous = None
    for index in range(placements):
        v_c1, v_ctrl = start_state(v_lock + lift, FIRST_EDGE, aim)
        start = dict(band=band, code=code, pump=pump, v_c1=v_c1, v_ctrl=v_ctrl, hold_ic=common)
        opened = run_whole(folder, f"settle_placement{index}", ref_delay=FIRST_EDGE, stop_ns=FIRST_EDGE * 1e9 + 0.6,
                           open_loop=True, behaviour=behaviour(0.0, phase0), **start)
        offset_v, settle = figures.result()["offset_v"], figures.result()["settle"]
        error, instant, excess = first_edge_error(opened, vdd, period, instant, offset_v, settle)
        shortfall = v_lock - float(np.interp(FIRST_EDGE, opened["time"], opened["c1"]))
        log(f"settling placement {index}: ring start phase {phase0:+.4f} rad, sampling instant "
            f"{instant * 1e12:.1f} ps after the edge, vctrl {excess * 1e3:.2f} mV above C1 and C1 "
            f"{shortfall * 1e3:.3f} mV under the lock voltage, first error expected {error * 1e12:+.2f} ps with "
            f"{settle * 1e12:+.2f} ps of model settling")
        placed, held = placement_status(error, excess, shortfall, period)
        if placed and held:
            break
        if held:
            moved, own = start_phase_move(opened, vdd, period, instant, offset_v, settle, -period / 4)
            phase0 += moved
            log(f"settling placement: the ring's start phase moves by {moved:+.4f} rad, in its own period of "
                f"{own * 1e12:.2f} ps at the edge, to put the first error at {-period / 4 * 1e12:+.2f} ps; no run "
                "confirms it, and the settling run's first error is printed")
            break
        if index == placements - 1:
            log(f"settling placement not settled after {placements} runs; the run starts from the last of them")
            break
        aim, lift, previous = next_start(previous, aim, lift, excess, shortfall)

    reference = measure.crossings(opened["time"], opened["ref_buffered"], level=vdd / 2, edge="rise")[0]
    phase = (2 * np.pi * N_LOCK * F_REF * reference + float(np.interp(reference, opened["time"], opened["phase"]))
             + moved)
    divided = behavioural.divided_phase(phase, dclk_phase, delay, period, N_LOCK)
    # as in the whole deck, the first divided edge comes on the second reference edge, and the pump is enabled
    # after that pair
    rises = dict(fll_en=reference + T_REF + ARM_DELAY)
    wave = run_whole(folder, "settle", ref_delay=FIRST_EDGE, stop_ns=RUN_NS, rises=rises, paced=True,
                     behaviour=behaviour(divided, phase0, reference + 0.75 * T_REF), **start)
    edges, errors = phase_errors(wave, vdd)
    kept = edges >= FIRST_EDGE - 0.1e-9
    edges, errors = edges[kept], errors[kept]
    log(f"settling run: ring and dividers behavioural (the ring's Fourier shape, {behavioural.HARMONICS} "
        f"harmonics, K_VCO {kvco / 1e9:.3f} GHz/V about C1 {v_lock:.5f} V; the divided edge {delay * 1e12:.1f} ps "
        f"after the dclk phase {dclk_phase:.3f} rad), every other block transistors")
    log(f"settling start: vctrl {excess * 1e3:.2f} mV above C1 at the first edge, first error "
        f"{errors[0] * 1e12:+.1f} ps ({errors[0] / period * 360:+.1f} degrees; negative is a late reference)")
    return dict(wave=wave, edges=edges, errors=errors, first=edges[0], armed=rises["fll_en"])
