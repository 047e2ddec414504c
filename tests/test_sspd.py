import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sspd  # noqa: E402

VDD = 0.7
STEP = 1e-12
EDGES = (sspd.FIRST_EDGE, sspd.FIRST_EDGE + sspd.PERIOD)


def pulses(time, starts, width, edge=10e-12):
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def pulser_record(tp, start=120e-12, close=60e-12, stop=sspd.FIRST_EDGE + 2 * sspd.PERIOD - 0.1e-9):
    time = np.arange(0, stop, STEP)
    clock = pulses(time, EDGES, sspd.PERIOD / 2)
    window = pulses(time, [edge + 20e-12 for edge in EDGES], close - 20e-12)
    pulse = pulses(time, [edge + start for edge in EDGES], tp)
    return time, clock, pulse, window


@pytest.mark.parametrize("tp", [0.5e-9, 1.0e-9, 1.8e-9])
def test_pulser_width_start_and_margin(tp):
    figures = sspd.pulser_figures(*pulser_record(tp), VDD)
    assert figures["tp_ns"] == pytest.approx(tp * 1e9, abs=2e-3)
    assert figures["start_ps"] == pytest.approx(120, abs=2)
    assert figures["margin_ps"] == pytest.approx(60, abs=2)


def test_a_pulse_before_the_window_closes_gives_a_negative_margin():
    figures = sspd.pulser_figures(*pulser_record(0.5e-9, start=40e-12, close=90e-12), VDD)
    assert figures["margin_ps"] == pytest.approx(-50, abs=2)


def test_a_pulse_that_the_record_cuts_off_fails():
    time, clock, pulse, window = pulser_record(1.0e-9, stop=EDGES[1] + 1e-9)
    with pytest.raises(ValueError, match="fall"):
        sspd.pulser_figures(time, clock, pulse, window, VDD)


def test_a_pulse_past_the_reference_cycle_fails():
    time, clock, _, window = pulser_record(0.5e-9, stop=EDGES[1] + 6e-9)
    pulse = pulses(time, [EDGES[1] + 120e-12], 4.5e-9)
    with pytest.raises(ValueError, match="outlasts"):
        sspd.pulser_figures(time, clock, pulse, window, VDD)


def test_a_missing_pulse_fails():
    time, clock, _, window = pulser_record(0.5e-9)
    with pytest.raises(ValueError):
        sspd.pulser_figures(time, clock, np.zeros_like(time), window, VDD)


def test_a_garbled_record_fails():
    time, clock, pulse, window = pulser_record(0.5e-9)
    with pytest.raises(ValueError):
        sspd.pulser_figures(time, clock, pulse[:-5], window, VDD)
