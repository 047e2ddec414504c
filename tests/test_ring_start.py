import numpy as np
import pytest

from obeliq import measure

PERIOD = 250e-12
STEP = 2e-12


def growing_sine(reach, stop=30e-9, enable=1e-9, amplitude=0.3, tau=2e-9, floor=1e-12):
    """A 4 GHz sine off before enable, growing as exp((t - reach)/tau) until it reaches amplitude at reach."""
    time = np.arange(0, stop, STEP)
    envelope = amplitude * np.minimum(np.exp((time - reach) / tau), 1.0)
    envelope = np.where(time < enable, floor, envelope)
    return time, 0.45 + envelope * np.sin(2 * np.pi * time / PERIOD)


def expected(reach, enable=1e-9, tau=2e-9, tolerance=0.1):
    return reach + tau * np.log(1 - tolerance) - enable


@pytest.mark.parametrize("reach", [6e-9, 12e-9])
def test_start_time_of_a_growing_sine(reach):
    time, signal = growing_sine(reach)
    found = measure.start_time(time, signal, enable=1e-9)
    assert found == pytest.approx(expected(reach), abs=PERIOD / 4)


def test_start_time_counts_from_enable():
    time, signal = growing_sine(12e-9, enable=5e-9)
    assert measure.start_time(time, signal, enable=5e-9) == pytest.approx(expected(12e-9, enable=5e-9),
                                                                           abs=PERIOD / 4)


def test_start_time_waits_for_an_overshoot_to_settle():
    time, signal = growing_sine(6e-9)
    bump = (time > 10e-9) & (time < 11e-9)
    signal = np.where(bump, 0.45 + 1.5 * (signal - 0.45), signal)
    assert measure.start_time(time, signal, enable=1e-9) == pytest.approx(10e-9, abs=PERIOD)


def test_a_latched_ring_has_not_started():
    time = np.arange(0, 30e-9, STEP)
    latched = np.where(time < 1e-9, 0.0, 0.25 * (1 - np.exp(-(time - 1e-9) / 0.2e-9)))
    with pytest.raises(measure.NotStarted):
        measure.start_time(time, latched, enable=1e-9)


def test_a_ring_still_growing_at_the_end_has_not_started():
    time, signal = growing_sine(40e-9)
    with pytest.raises(measure.NotStarted):
        measure.start_time(time, signal, enable=1e-9)


def test_a_missing_waveform_raises():
    time, _ = growing_sine(6e-9)
    with pytest.raises(ValueError, match="missing"):
        measure.start_time(time, None, enable=1e-9)
    with pytest.raises(ValueError, match="values against"):
        measure.start_time(time, np.zeros(10), enable=1e-9)


def test_enable_outside_the_record_raises():
    time, signal = growing_sine(6e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.start_time(time, signal, enable=40e-9)
