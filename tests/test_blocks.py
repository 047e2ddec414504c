import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import timer  # noqa: E402
import window  # noqa: E402

VDD = 0.7


# window edges

def sweep(edge, start=0.08, stop=0.13, count=51):
    difference = np.linspace(start, stop, count)
    return difference, difference < edge


def test_falling_edge_lies_between_the_last_high_and_first_low():
    difference, near = sweep(0.1043)
    assert window.falling_edge(difference, near) == pytest.approx(0.1045, abs=1e-9)


def test_falling_edge_of_a_factor_two_is_seen():
    difference, near = sweep(0.052, start=0.03, stop=0.13)
    assert window.falling_edge(difference, near) == pytest.approx(0.052, abs=1.5e-3)


def test_falling_edge_refuses_a_rising_near():
    difference, near = sweep(0.1043)
    with pytest.raises(ValueError, match="fall exactly once"):
        window.falling_edge(difference, ~near)


def test_falling_edge_refuses_a_sweep_without_the_edge():
    difference, near = sweep(0.2)
    with pytest.raises(ValueError, match="fall exactly once"):
        window.falling_edge(difference, near)


def test_falling_edge_refuses_a_chattering_near():
    difference, near = sweep(0.1043)
    near[45] = True
    with pytest.raises(ValueError, match="changed 3 times"):
        window.falling_edge(difference, near)


def test_falling_edge_refuses_a_falling_difference():
    difference, near = sweep(0.1043)
    with pytest.raises(ValueError, match="rise"):
        window.falling_edge(difference[::-1], near)


def test_falling_edge_refuses_unequal_lengths_and_levels():
    difference, near = sweep(0.1043)
    with pytest.raises(ValueError, match="one decision"):
        window.falling_edge(difference[:-1], near)
    with pytest.raises(ValueError, match="booleans"):
        window.falling_edge(difference, near.astype(float))


def test_quadrature_sense_of_a_window_near_with_q_negative():
    low, high = np.zeros(3, dtype=bool), np.ones(3, dtype=bool)
    assert window.quadrature_sense(low, high) == -1
    assert window.quadrature_sense(high, low) == 1


@pytest.mark.parametrize("positive, negative", [
    ([True, True, True], [True, False, True]),
    ([False, False, False], [False, False, False]),
    ([True, True, True], [True, True, True]),
    ([], [True]),
    ([0.0, 0.0], [1.0, 1.0]),
])
def test_quadrature_sense_refuses_decisions_that_do_not_tell_the_sign(positive, negative):
    with pytest.raises(ValueError):
        window.quadrature_sense(np.array(positive), np.array(negative))


def test_window_and_offset_in_both_orders():
    assert window.window_and_offset(0.110, 0.098) == pytest.approx((0.104, 0.006))
    assert window.window_and_offset(0.098, 0.110) == pytest.approx((0.104, -0.006))


def test_window_and_offset_refuses_no_window():
    with pytest.raises(ValueError, match="no window"):
        window.window_and_offset(0.05, -0.06)
    with pytest.raises(ValueError, match="no window"):
        window.window_and_offset(float("nan"), 0.1)


def test_decisions_read_logic_levels():
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0])
    near = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])
    assert list(window.decisions(time, near, [0.5, 1.5, 2.5], VDD)) == [True, False, True]


def test_decisions_refuse_a_level_between_the_rails():
    time = np.array([0.0, 1.0, 2.0])
    near = np.array([VDD, VDD / 2, 0.0])
    with pytest.raises(ValueError, match="not a logic level"):
        window.decisions(time, near, [1.0], VDD)


def test_modulus_sources_follow_n():
    text = window.modulus_sources(20)
    assert "vm1_20 m1_20 0 {1*vdd}" in text and "vm3_20 m3_20 0 {1*vdd}" in text
    assert "vm0_20 m0_20 0 {0*vdd}" in text and "vm2_20 m2_20 0 {0*vdd}" in text



# window run settings

def test_the_window_deck_saves_only_near_and_takes_its_solver(tmp_path):
    deck, names = window.window_deck(tmp_path, klu=True)
    assert names == ["upper12", "upper16", "upper20", "lower16"]
    saved = next(line for line in deck.splitlines() if line.startswith(".save")).split()[1:]
    assert saved == [f"v({name})" for name in names]
    assert ".option klu" in deck and window.spice.GEAR not in deck
    plain, _ = window.window_deck(tmp_path, gear=True)
    assert ".option klu" not in plain and window.spice.GEAR in plain
    # the step limit and the start from rest hold under every solver
    for text in (deck, plain):
        words = next(line for line in text.splitlines() if line.startswith(".tran")).split()
        assert float(words[4]) == pytest.approx(window.MAX_STEP) and words[5] == "uic"


def test_a_stopped_window_run_goes_on_without_klu_and_then_with_gear(monkeypatch, tmp_path):
    decks = []

    def stop(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small")
        raise window.spice.SimulationError("stopped")

    monkeypatch.setattr(window.spice, "run", stop)
    with pytest.raises(window.spice.SimulationError):
        window.measure_window(tmp_path)
    assert [".option klu" in deck for deck in decks] == [True, False, False]
    assert [window.spice.GEAR in deck for deck in decks] == [False, False, True]
    assert sorted(path.name for path in tmp_path.glob("window_*.log")) == [
        "window_default_gear.log", "window_default_trap.log", "window_klu_trap.log"]


def test_a_window_run_that_fails_otherwise_is_not_repeated(monkeypatch, tmp_path):
    decks = []

    def fail(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text("Error: unknown subckt: window")
        raise window.spice.SimulationError("failed")

    monkeypatch.setattr(window.spice, "run", fail)
    with pytest.raises(window.spice.SimulationError, match="failed"):
        window.measure_window(tmp_path)
    assert len(decks) == 1


# timer

def run_and_trip(rises, falls, trips, stop=2e-6, step=1e-9):
    time = np.arange(0, stop, step)
    run = np.zeros_like(time)
    trip = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        run[(time >= rise) & (time < fall)] = VDD
    for rise, fall in trips:
        trip[(time >= rise) & (time < fall)] = VDD
    return time, run, trip


def test_trip_times_of_two_runs():
    time, run, trip = run_and_trip([10e-9, 1100e-9], [1000e-9, 2e-6], [(650e-9, 1000e-9), (1740e-9, 2e-6)])
    delays = timer.trip_times(time, run, trip, VDD)
    assert delays == pytest.approx([640e-9, 640e-9], abs=2e-9)


def test_trip_times_see_unequal_runs_in_order():
    time, run, trip = run_and_trip([10e-9, 1100e-9], [1000e-9, 2e-6], [(330e-9, 1000e-9), (1740e-9, 2e-6)])
    first, again = timer.trip_times(time, run, trip, VDD)
    assert first == pytest.approx(320e-9, abs=2e-9) and again == pytest.approx(640e-9, abs=2e-9)


def test_trip_times_refuse_a_trip_left_high():
    time, run, trip = run_and_trip([10e-9, 1100e-9], [1000e-9, 2e-6], [(650e-9, 2e-6)])
    with pytest.raises(ValueError, match="1099.5 ns"):
        timer.trip_times(time, run, trip, VDD)


def test_trip_times_refuse_a_run_that_never_starts():
    time, run, trip = run_and_trip([], [], [(650e-9, 2e-6)])
    with pytest.raises(ValueError, match="never rises"):
        timer.trip_times(time, run, trip, VDD)
