import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
import loop  # noqa: E402
import settling  # noqa: E402

PERIOD = 250e-12
STEP = 0.25e-12


def held_ring(instant, lead=0.0, amplitude=0.25, edge=deck.FIRST_EDGE):
    """A 4 GHz ring difference and a sampler that follows it for 40 ps from the edge.

    The sampler's effective instant is `instant` after the edge, and the ring's
    rising zero crossing leads the edge by `lead`.
    """
    time = np.arange(0, edge + 1e-9, STEP)
    ring = amplitude * np.sin(2 * np.pi * (time - edge + lead) / PERIOD)
    held = np.zeros_like(time)
    tracking = (time >= edge) & (time <= edge + instant)
    held[tracking] = ring[tracking]
    after = time > edge + instant
    held[after] = amplitude * np.sin(2 * np.pi * (instant + lead) / PERIOD)
    reference = np.where(time >= edge - 10e-12, 0.7, 0.0)
    return dict(time=time, ring=ring, held=held, ref=reference,
                vctrl=np.full_like(time, 0.41), c1=np.full_like(time, 0.40))


@pytest.mark.parametrize("lead", [0.0, 30e-12, 100e-12, 170e-12])
def test_sampling_instant_of_a_known_sampler(lead):
    wave = held_ring(instant=50e-12, lead=lead)
    edge = deck.FIRST_EDGE - 5e-12
    assert deck.sampling_instant(wave, edge, PERIOD) == pytest.approx(55e-12, abs=1.5e-12)


def test_sampling_instant_needs_a_tracking_window():
    wave = held_ring(instant=50e-12)
    wave["held"] = np.full_like(wave["time"], 0.1)
    with pytest.raises(ValueError):
        deck.sampling_instant(wave, deck.FIRST_EDGE, PERIOD)


def test_first_edge_error_reads_a_late_reference_as_negative():
    # the ring falls through zero at the sampling instant when locked, so a ring whose
    # falling crossing comes 62.5 ps before the instant is 90 degrees early
    instant = 50e-12
    locked = held_ring(instant=instant, lead=PERIOD / 2 - instant)
    early = held_ring(instant=instant, lead=PERIOD / 2 - instant + PERIOD / 4)
    edge_shift = 5e-12
    for wave, expected in ((locked, 0.0), (early, -PERIOD / 4)):
        error, found, excess = deck.first_edge_error(wave, 0.7, PERIOD, instant + edge_shift, 0.0, 0.0)
        assert error == pytest.approx(expected + edge_shift, abs=1e-12)
        assert excess == pytest.approx(0.01)


def test_first_edge_error_takes_the_model_settling_off():
    wave = held_ring(instant=50e-12, lead=PERIOD / 2 - 50e-12)
    error, _, _ = deck.first_edge_error(wave, 0.7, PERIOD, 55e-12, 0.0, 3e-12)
    assert error == pytest.approx(5e-12 - 3e-12, abs=1e-12)


def test_start_state_leaves_ten_millivolts_at_the_edge(monkeypatch):
    monkeypatch.setattr(settling.spice, "corner_value", lambda key: 1.0)
    edge = 2e-9
    v_c1, v_ctrl = settling.start_state(0.4, edge)
    r1, c1, c2 = 10e3, 60e-12, 0.5e-12
    tau = r1 * c1 * c2 / (c1 + c2)
    difference = (v_ctrl - v_c1) * np.exp(-edge / tau)
    charge = c1 * v_c1 + c2 * v_ctrl
    assert difference == pytest.approx(0.010, rel=1e-6)
    assert (charge - c2 * difference) / (c1 + c2) == pytest.approx(0.4, abs=1e-9)
    assert v_ctrl - v_c1 > 0.010


def test_in_parallel_keeps_the_order_of_the_calls():
    import time

    def late(value, wait):
        def call():
            time.sleep(wait)
            return value
        return call

    assert deck.in_parallel(late("a", 0.05), late("b", 0.0), late("c", 0.02), late("d", 0.0)) == ["a", "b", "c", "d"]


def test_in_parallel_raises_a_failure_after_every_call_has_run():
    finished = []

    def fail():
        raise ValueError("no figure")

    def work():
        finished.append(1)
        return 1

    with pytest.raises(ValueError, match="no figure"):
        deck.in_parallel(fail, work, work, work)
    assert len(finished) == 3


def test_worst_count_takes_the_count_furthest_from_the_divide():
    assert loop.worst_count([16, 16, 15, 16], 16) == 15
    assert loop.worst_count([16, 17, 16, 14], 16) == 14
    assert loop.worst_count([14, 16, 17, 16], 16) == 14
    assert loop.worst_count([16] * 8, 16) == 16


def test_worst_count_without_a_period_raises():
    with pytest.raises(ValueError):
        loop.worst_count([], 16)


def turned_ring(instant, own, phase, amplitude=0.25, edge=deck.FIRST_EDGE):
    """A ring difference of its own period, phase rad ahead, sampled from the edge for instant."""
    time = np.arange(0, edge + 1e-9, STEP)
    ring = amplitude * np.sin(2 * np.pi * (time - edge) / own + phase)
    held = np.where((time >= edge) & (time <= edge + instant), ring,
                    amplitude * np.sin(2 * np.pi * instant / own + phase))
    reference = np.where(time >= edge - 10e-12, 0.7, 0.0)
    return dict(time=time, ring=ring, held=held, ref=reference,
                vctrl=np.full_like(time, 0.41), c1=np.full_like(time, 0.40))


@pytest.mark.parametrize("own", [246.5e-12, 250e-12, 253e-12])
@pytest.mark.parametrize("phase", [0.0, 1.0, 3.0, 5.5])
def test_start_phase_move_puts_the_first_error_at_the_aim(own, phase):
    instant, settle = 50e-12, 2e-12
    wave = turned_ring(instant, own, phase)
    move, found = deck.start_phase_move(wave, 0.7, PERIOD, instant, 0.0, settle, -PERIOD / 4)
    assert found == pytest.approx(own, rel=1e-4)
    assert 0 <= move < 2 * np.pi
    error, _, _ = deck.first_edge_error(turned_ring(instant, own, phase + move), 0.7, PERIOD, instant, 0.0, settle)
    assert error == pytest.approx(-PERIOD / 4, abs=0.05e-12)


def test_start_phase_move_needs_a_ring_about_the_edge():
    wave = turned_ring(50e-12, PERIOD, 0.0)
    wave["ring"] = np.where(wave["time"] < deck.FIRST_EDGE - 0.1e-9, 0.1, wave["ring"])
    with pytest.raises(ValueError):
        deck.start_phase_move(wave, 0.7, PERIOD, 50e-12, 0.0, 0.0, -PERIOD / 4)


def clocked(reference_edge, vdd=0.7):
    """An open-loop run's dclk at 2 GHz and its buffered reference rising at reference_edge."""
    time = np.arange(0, 14e-9, 1e-12)
    dclk = np.where(np.sin(2 * np.pi * 2e9 * time + 0.3) > 0, vdd, 0.0)
    return dict(time=time, dclk=dclk, ref_buffered=np.where(time >= reference_edge, vdd, 0.0))


@pytest.mark.parametrize("shift", [0.0, 40e-12, 180e-12])
def test_arming_with_a_shift_matches_a_run_with_the_later_reference(shift):
    moved = deck.arming(clocked(9.02e-9), 0.7, shift)
    run = deck.arming(clocked(9.02e-9 + shift), 0.7)
    assert moved[0]["rstn"] == pytest.approx(run[0]["rstn"], abs=1.5e-12)
    assert moved[0]["fll_en"] == pytest.approx(run[0]["fll_en"], abs=1.5e-12)
    assert moved[2] == pytest.approx(run[2], abs=1.5e-12)
    assert moved[0]["fll_en"] == pytest.approx(9.02e-9 + shift + deck.T_REF + deck.ARM_DELAY, abs=1.5e-12)


def searched(monkeypatch, frequency):
    runs = []

    def run_whole(folder, name, v_c1, v_ctrl, **settings):
        runs.append(v_ctrl)
        return dict(v=v_ctrl)

    monkeypatch.setattr(deck, "run_whole", run_whole)
    monkeypatch.setattr(deck, "tuning_point", lambda wave, settle: (wave["v"] + 1e-3, frequency(wave["v"] + 1e-3)))
    return runs


@pytest.mark.parametrize("guess", [0.385, 0.40, 0.41])
def test_find_lock_voltage_meets_the_target(monkeypatch, guess):
    runs = searched(monkeypatch, lambda v: 4e9 + 1.3e9 * (v - 0.4) + 8e9 * (v - 0.4) ** 2)
    v_lock, slope, wave = deck.find_lock_voltage("unused", 7, 6, 10, guess, 1.0e9)
    assert v_lock == pytest.approx(0.4, abs=0.05e-3)
    assert slope == pytest.approx(1.3e9, rel=0.15)
    assert len(runs) <= 5
    assert sorted(runs[:3]) == pytest.approx([guess - deck.SEARCH_SPREAD, guess, guess + deck.SEARCH_SPREAD])


@pytest.mark.parametrize("guess, count", [(0.399, 3), (0.401, 3), (0.385, 4), (0.415, 4)])
def test_find_lock_voltage_runs_again_only_when_the_first_runs_miss_the_target(monkeypatch, guess, count):
    runs = searched(monkeypatch, lambda v: 4e9 + 1.3e9 * (v - 0.4))
    v_lock, _, _ = deck.find_lock_voltage("unused", 7, 6, 10, guess, 1.3e9)
    assert v_lock == pytest.approx(0.4, abs=1e-6)
    assert len(runs) == count


def test_find_lock_voltage_without_the_target_in_reach_raises(monkeypatch):
    searched(monkeypatch, lambda v: 3.9e9 + 1e6 * v)
    with pytest.raises(deck.spice.SimulationError):
        deck.find_lock_voltage("unused", 7, 6, 10, 0.4, 1.3e9)


def test_pace_lines_centre_a_burst_after_every_reference_edge():
    lines = deck.pace_lines(deck.FIRST_EDGE).splitlines()
    assert [line.split()[0] for line in lines] == [
        "bpace_s", "cpace_s", "bpace_c", "cpace_c", "bpacepulse_s", "cpacepulse_s", "bpacepulse_c", "cpacepulse_c",
        "bpacestart_s", "cpacestart_s", "bpacestart_c", "cpacestart_c"]
    assert all(" 0 " in line and "xdut" not in line for line in lines)
    centre = (deck.FIRST_EDGE + deck.PACE_LEAD) * 1e12
    spacing = deck.T_REF / 2 * 1e12
    for line in lines[0], lines[2]:
        assert f"(time-{centre:.4f}p)/{spacing:.4f}p" in line
    pulse = (deck.FIRST_EDGE + deck.PACE_PULSE_LEAD) * 1e12
    for line in lines[4], lines[6]:
        assert f"(time-{pulse:.4f}p)/{deck.T_REF * 1e12:.4f}p" in line
        assert f"{deck.PACE_PULSE_HZ:.6g}*time" in line


def burst_window(line):
    expression = re.sub(r"([0-9.]+)p\b", r"(\1e-12)", line.split("*time)*", 1)[1]).replace("^", "**")

    def window(time):
        return eval(expression, dict(exp=np.exp, cos=np.cos, pi=np.pi, time=time))

    return window


def test_pace_window_is_open_at_the_edges_and_shut_between_them():
    window = burst_window(deck.pace_lines(deck.FIRST_EDGE).splitlines()[0])
    assert window(deck.FIRST_EDGE + deck.PACE_LEAD + deck.T_REF / 2) == pytest.approx(1.0)
    assert window(deck.FIRST_EDGE + deck.T_REF) == pytest.approx(window(deck.FIRST_EDGE))
    assert window(deck.FIRST_EDGE) > 0.1
    assert window(deck.FIRST_EDGE + 3 * deck.T_REF / 4) < 1e-6


def test_pulse_window_covers_gm_pulse_after_rising_edges_only():
    window = burst_window(deck.pace_lines(deck.FIRST_EDGE).splitlines()[4])
    rising = deck.FIRST_EDGE + deck.T_REF
    assert window(rising + deck.PACE_PULSE_LEAD) == pytest.approx(1.0)
    assert window(rising - 150e-12) > 0.4
    assert window(rising + 100e-12) > 0.9
    assert window(rising + 750e-12) > 0.4
    assert window(rising + deck.PACE_PULSE_LEAD + 1e-9) < 1e-4
    assert window(rising + deck.T_REF / 2) < 1e-6
    assert window(rising + deck.T_REF / 2 + deck.PACE_PULSE_LEAD) < 1e-6


def test_start_window_covers_the_supply_rise_and_shuts_before_the_first_edge():
    window = burst_window(deck.pace_lines(deck.FIRST_EDGE).splitlines()[8])
    assert window(deck.PACE_START) == pytest.approx(1.0)
    assert window(0.5e-9) > 0.5
    assert window(3e-9) < 1e-3
    assert window(deck.FIRST_EDGE - 50e-12) < 1e-30


def test_solver_label_names_each_fallback_of_a_whole_deck_run():
    assert [deck.solver_label(choice) for choice in deck.SOLVERS] == ["klu", "default", "klu_gear"]
    assert deck.solver_label(dict(deck.SOLVERS[0], paced=True)) == "klu_paced"


def test_a_paced_deck_takes_the_longer_limit_and_its_pace_elements(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_CORNER", "tt")
    start = dict(band=3, code=2, pump=1, v_c1=0.35, v_ctrl=0.36, ref_delay=9e-9, stop_ns=10)
    plain = deck.whole_deck(tmp_path, **start)
    paced = deck.whole_deck(tmp_path, paced=True, **start)
    assert f"0 {deck.MAX_STEP_PS}p uic" in plain and "bpace_" not in plain
    assert f"0 {deck.PACED_STEP_PS}p uic" in paced and "bpace_s" in paced and "bpace_c" in paced


def near_wave(highs, vdd=0.7, low_level=0.0):
    """near as the window drives it: each decision made 50 ps after a falling edge, held to the next."""
    edges = 9e-9 + deck.T_REF * np.arange(len(highs) + 1)
    time = np.arange(0, edges[-1] + 1e-9, 5e-12)
    near = np.full_like(time, low_level)
    for edge, high, following in zip(edges[:-1], highs, edges[1:]):
        decided = (time >= edge + deck.T_REF / 2 + 50e-12) & (time < following + deck.T_REF / 2 + 50e-12)
        near[decided] = vdd if high else low_level
    held = np.zeros_like(time)
    return dict(time=time, near=near, held=held, held_q=held - 0.26), edges


def test_near_in_lock_counts_the_decisions_read_at_each_next_edge():
    wave, edges = near_wave([True, True, False, True, True])
    assert loop.near_in_lock(wave, edges, 0.7) == 4
    wave, edges = near_wave([False, True, True, True, True])
    assert loop.near_in_lock(wave, edges, 0.7) == 4
    wave, edges = near_wave([True] * 10)
    assert loop.near_in_lock(wave, edges, 0.7) == 10


def test_near_in_lock_refuses_a_level_between_the_rails():
    wave, edges = near_wave([True, False, True], low_level=0.35)
    with pytest.raises(ValueError):
        loop.near_in_lock(wave, edges, 0.7)
