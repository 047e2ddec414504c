import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stable_crossing  # noqa: E402
from obeliq import spice  # noqa: E402

RING_HZ = 4e9
AMPLITUDE = 0.26
VDD = 0.7


def near_record(folder, window_sign=-1, stop_level=None):
    """A near.txt of the ring's I and Q, the samples held at each clock edge, and a window with the given Q sense.

    The ring's Q is A cos, so it is negative at the falling crossings of I.
    """
    period = stable_crossing.clock_period(RING_HZ)
    time = np.arange(0, stable_crossing.FIRST_EDGE + (stable_crossing.SLIDE_STEPS + 2) * period, 1e-12)
    phase = 2 * np.pi * RING_HZ * time + 0.4
    ring_i, ring_q = AMPLITUDE * np.sin(phase), AMPLITUDE * np.cos(phase)
    edges = stable_crossing.FIRST_EDGE + period * np.arange(stable_crossing.SLIDE_STEPS + 2)
    clock = np.where(((time - stable_crossing.FIRST_EDGE) % period < period / 2)
                     & (time >= stable_crossing.FIRST_EDGE), VDD, 0.0)
    held_i, held_q, near = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, edge in enumerate(edges):
        after = time >= edge
        sample_i, sample_q = np.interp(edge, time, ring_i), np.interp(edge, time, ring_q)
        held_i[after], held_q[after] = sample_i, sample_q
        decided = time >= edge + period / 2 + 50e-12
        high = abs(sample_i) < 0.1 and sample_q * window_sign > 0
        near[decided] = VDD if high else 0.0
    if stop_level is not None:
        near[time > edges[len(edges) // 2]] = stop_level
    columns = [ring_i, ring_q, held_i, held_q, near, clock]
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(Path(folder) / "near.txt", data)
    return period


def test_a_window_of_the_stable_sign_is_near_only_at_the_stable_crossing(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_VDD", str(VDD))
    period = near_record(tmp_path)
    quadrature, (stable, missed, unstable, false) = stable_crossing.read_near(tmp_path, period, "fall")
    assert quadrature == pytest.approx(-AMPLITUDE, rel=1e-3)
    assert stable >= 3 and unstable >= 3
    assert (missed, false) == (0, 0)


def test_a_window_of_the_other_sign_misses_every_stable_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_VDD", str(VDD))
    period = near_record(tmp_path, window_sign=1)
    _, (stable, missed, unstable, false) = stable_crossing.read_near(tmp_path, period, "fall")
    assert (missed, false) == (stable, unstable)


def test_the_rising_crossing_as_stable_swaps_the_roles(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_VDD", str(VDD))
    period = near_record(tmp_path)
    quadrature, (stable, missed, unstable, false) = stable_crossing.read_near(tmp_path, period, "rise")
    assert quadrature == pytest.approx(AMPLITUDE, rel=1e-3)
    assert (missed, false) == (stable, unstable)


def test_near_between_the_rails_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_VDD", str(VDD))
    period = near_record(tmp_path, stop_level=VDD / 2)
    with pytest.raises(spice.SimulationError):
        stable_crossing.read_near(tmp_path, period, "fall")


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_VDD", str(VDD))
    with pytest.raises(OSError):
        stable_crossing.read_near(tmp_path, stable_crossing.clock_period(RING_HZ), "fall")
