import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector_gain  # noqa: E402
from obeliq import spice  # noqa: E402

RING_HZ = 4e9
VDD = 0.7
STEP = 0.5e-12


def square(time, edges, width=2e-9, ramp=20e-12):
    """Pulses rising at edges through VDD / 2 and falling width later, each edge a ramp."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def swept(edges, charges, stop=None):
    """A ring whose falling crossings sit at (k + 1/2) / f, the buffered reference rising at edges, and gm
    delivering each charge in a 0.5 ns pulse 60 ps after its edge."""
    stop = stop or edges[-1] + 4e-9
    time = np.arange(0, stop, STEP)
    gm = np.zeros_like(time)
    for edge, charge in zip(edges, charges):
        gm[(time >= edge + 60e-12) & (time < edge + 560e-12)] = charge / 0.5e-9
    return dict(time=time, ring=np.sin(2 * np.pi * RING_HZ * time), ref=square(time, edges), gm=gm)


def test_sweep_reads_the_phase_after_the_falling_crossing_and_the_charge_of_each_edge():
    step = 2 * np.pi / 80
    edges = [3e-9] + [3e-9 + index * 4e-9 + 0.5 / RING_HZ + (0.2 + index * step) / (2 * np.pi * RING_HZ)
                      for index in range(1, 20)]
    charges = np.linspace(1e-15, -2e-15, 19)
    phases, found = detector_gain.sweep(swept(edges, np.concatenate([[5e-15], charges])), VDD, 5e-9)
    assert phases == pytest.approx(0.2 + step * np.arange(1, 20), abs=2e-3)
    assert found == pytest.approx(charges, rel=1e-3, abs=1e-19)


def test_sweep_refuses_too_few_edges_and_a_phase_that_goes_back():
    edges = [3e-9 + index * 4e-9 + 0.5 / RING_HZ for index in range(6)]
    with pytest.raises(spice.SimulationError, match="needs"):
        detector_gain.sweep(swept(edges, np.ones(6) * 1e-15), VDD, 2e-9)
    backwards = [3e-9 + index * 4e-9 + 0.5 / RING_HZ - index * 2e-12 for index in range(20)]
    with pytest.raises(spice.SimulationError, match="does not advance"):
        detector_gain.sweep(swept(backwards, np.ones(20) * 1e-15), VDD, 2e-9)


@pytest.mark.parametrize("delay", [30e-12, 70e-12])
def test_placed_edges_close_the_window_at_the_asked_phases(delay):
    time = np.arange(0, 7e-9, STEP)
    source = square(time, [detector_gain.FIRST_EDGE], 20e-12 + 2e-9)
    window = square(time, [detector_gain.FIRST_EDGE], delay)
    trial = dict(time=time, ring=np.sin(2 * np.pi * RING_HZ * time), ref_in=source, window=window)
    edges, ring_hz = detector_gain.placed_edges(trial, VDD, count=6)
    assert ring_hz == pytest.approx(RING_HZ, rel=1e-4)
    assert edges[0] == detector_gain.FIRST_EDGE
    for index, edge in enumerate(edges[1:], start=1):
        close = edge + delay
        # phase of the close after a falling crossing, which lie at (k + 1/2) / f
        phase = (close * RING_HZ - 0.5) % 1 * 2 * np.pi
        aim = -detector_gain.ADVANCE_RAD + (index - 1) * 2 * np.pi / detector_gain.STEPS
        assert np.angle(np.exp(1j * (phase - aim))) == pytest.approx(0, abs=0.01)
        assert abs(edge - detector_gain.FIRST_EDGE - index * 4e-9) < 0.5 / RING_HZ


def test_placed_edges_refuse_a_trial_without_a_ring():
    time = np.arange(0, 7e-9, STEP)
    trial = dict(time=time, ring=np.zeros_like(time), ref_in=square(time, [3e-9]), window=square(time, [3e-9], 40e-12))
    with pytest.raises((ValueError, spice.SimulationError)):
        detector_gain.placed_edges(trial, VDD)


def test_the_top_level_lines_hold_every_kept_block_and_no_filter():
    lines = detector_gain.top_lines()
    names = {line.split()[0].lower() for line in lines.splitlines()}
    assert set(detector_gain.KEPT) <= names
    assert not names & {"xlpf", "xcp", "xpfd", "xcounter", "cw_c1"}


def test_the_top_level_lines_refuse_a_top_without_a_kept_block(monkeypatch):
    text = spice.top_text().replace("xgm ", "* xgm ")
    monkeypatch.setattr(spice, "top_text", lambda: text)
    with pytest.raises(spice.SimulationError, match="xgm"):
        detector_gain.top_lines()


def advance_case(zero, span=1.4, points=18, advance=0.7):
    """Phases over span from zero, with a charge falling through zero at zero rad."""
    phases = np.linspace(0.0, span, points)
    return advance, phases, -np.sin(phases - zero)


def test_next_advance_keeps_a_sweep_that_holds_the_crossing():
    assert detector_gain.next_advance(*advance_case(0.7)) is None
    assert detector_gain.next_advance(*advance_case(0.5)) is None


@pytest.mark.parametrize("zero", [0.05, 1.35])
def test_next_advance_puts_a_crossing_near_an_end_in_the_middle(zero):
    # an early crossing needs a larger advance, so that the sweep starts earlier
    assert detector_gain.next_advance(*advance_case(zero)) == pytest.approx(0.7 + (0.7 - zero), abs=0.005)


def test_next_advance_moves_toward_the_smaller_charge_without_a_crossing():
    advance, phases, _ = advance_case(0.0)
    falling = 1.0 - phases / 2
    assert detector_gain.next_advance(advance, phases, falling) == pytest.approx(0.7 - 1.0)
    assert detector_gain.next_advance(advance, phases, falling[::-1]) == pytest.approx(0.7 + 1.0)
    assert detector_gain.next_advance(advance, phases, -falling) == pytest.approx(0.7 - 1.0)
    assert detector_gain.next_advance(advance, phases, -falling[::-1]) == pytest.approx(0.7 + 1.0)


def test_next_advance_refuses_two_crossings_and_a_garbled_sweep():
    advance, phases, _ = advance_case(0.0)
    with pytest.raises(spice.SimulationError, match="2 times"):
        detector_gain.next_advance(advance, phases, np.cos(6 * phases))
    with pytest.raises(ValueError):
        detector_gain.next_advance(advance, phases[::-1], np.cos(phases))
    with pytest.raises(ValueError):
        detector_gain.next_advance(advance, phases, np.cos(phases)[:-1])
    with pytest.raises(ValueError):
        detector_gain.next_advance(advance, phases, np.where(phases > 1, np.nan, 1.0))
