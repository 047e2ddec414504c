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
