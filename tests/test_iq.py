import numpy as np
import pytest

from obeliq import measure

FREQ = 5e9
STEP = 1e-12


def pair(spacing_deg, stop=6e-9, q_leads=False):
    """Differential I and Q sines at 5 GHz with Q spacing_deg behind I, or ahead."""
    time = np.arange(0, stop, STEP)
    shift = np.radians(spacing_deg) * (1 if q_leads else -1)
    return time, np.sin(2 * np.pi * FREQ * time), np.sin(2 * np.pi * FREQ * time + shift)


# spacing and error

def test_exact_quadrature_gives_no_error():
    time, i_signal, q_signal = pair(90)
    assert measure.iq_error(time, i_signal, q_signal, start=1e-9) == pytest.approx(0, abs=0.01)


def test_93_degrees_gives_3():
    time, i_signal, q_signal = pair(93)
    assert measure.iq_error(time, i_signal, q_signal, start=1e-9) == pytest.approx(3, abs=0.01)


def test_87_degrees_gives_3_not_minus_3():
    time, i_signal, q_signal = pair(87)
    assert measure.iq_error(time, i_signal, q_signal, start=1e-9) == pytest.approx(3, abs=0.01)


def test_q_ahead_of_i_is_measured_the_same():
    time, i_signal, q_signal = pair(93, q_leads=True)
    spacing = measure.iq_spacing(time, i_signal, q_signal, start=1e-9)
    assert spacing == pytest.approx(93, abs=0.01)
    assert measure.iq_error(time, i_signal, q_signal, start=1e-9) == pytest.approx(3, abs=0.01)


def test_spacing_of_each_edge():
    time, i_signal, q_signal = pair(80)
    for edge in ("rise", "fall"):
        spacing = measure.iq_spacing(time, i_signal, q_signal, start=1e-9, edge=edge)
        assert spacing.size >= 20
        assert spacing == pytest.approx(80, abs=0.01)


def test_error_takes_the_worse_edge():
    time, i_signal, q_signal = pair(90)
    # a duty-cycle error on Q alone moves its falling crossings and not its rising ones
    q_signal = q_signal + 0.1
    rise = np.mean(np.abs(measure.iq_spacing(time, i_signal, q_signal, 1e-9, "rise") - 90))
    fall = np.mean(np.abs(measure.iq_spacing(time, i_signal, q_signal, 1e-9, "fall") - 90))
    assert rise == pytest.approx(fall, rel=0.01) and rise > 5
    assert measure.iq_error(time, i_signal, q_signal, start=1e-9) == pytest.approx(max(rise, fall))


def test_error_averages_the_measured_cycles():
    time, i_signal, q_signal = pair(90)
    late = time >= 3.5e-9
    q_signal = np.where(late, np.sin(2 * np.pi * FREQ * time - np.radians(96)), q_signal)
    error = measure.iq_error(time, i_signal, q_signal, start=1e-9)
    assert 1.5 < error < 4.5


# worst seed

def test_worst_seed_in_both_orders():
    assert measure.worst_seed([4, 9], [1.5, 3.2]) == (9, pytest.approx(3.2))
    assert measure.worst_seed([9, 4], [3.2, 1.5]) == (9, pytest.approx(3.2))


def test_worst_seed_needs_matching_inputs():
    with pytest.raises(ValueError):
        measure.worst_seed([1, 2, 3], [1.0, 2.0])
    with pytest.raises(ValueError):
        measure.worst_seed([], [])
    with pytest.raises(ValueError):
        measure.worst_seed([1, 2], [1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst_seed([1], None)


# bad waveforms

def test_empty_waveform_raises():
    with pytest.raises(ValueError):
        measure.iq_error([], [], [])


def test_nan_in_a_waveform_raises():
    time, i_signal, q_signal = pair(90)
    q_signal[3000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.iq_error(time, i_signal, q_signal, start=1e-9)


def test_no_crossings_raises():
    time, i_signal, _ = pair(90)
    with pytest.raises(ValueError, match="never crosses"):
        measure.iq_error(time, i_signal, np.full_like(time, 0.3), start=1e-9)


def test_missing_q_raises():
    time, i_signal, _ = pair(90)
    with pytest.raises(ValueError, match="missing"):
        measure.iq_error(time, i_signal, None, start=1e-9)
    with pytest.raises(ValueError, match="missing"):
        measure.iq_error(time, None, i_signal, start=1e-9)


def test_q_of_another_length_raises():
    time, i_signal, q_signal = pair(90)
    with pytest.raises(ValueError, match="values against"):
        measure.iq_error(time, i_signal, q_signal[:-10], start=1e-9)


def test_i_or_q_that_stops_raises():
    time, i_signal, q_signal = pair(90)
    stopped = np.where(time > 4e-9, 0.5, q_signal)
    with pytest.raises(ValueError, match="once a period"):
        measure.iq_error(time, i_signal, stopped, start=1e-9)
    stopped = np.where(time > 4e-9, 0.5, i_signal)
    with pytest.raises(ValueError, match="once a period"):
        measure.iq_error(time, stopped, q_signal, start=1e-9)


def test_start_after_the_waveform_raises():
    time, i_signal, q_signal = pair(90)
    with pytest.raises(ValueError):
        measure.iq_error(time, i_signal, q_signal, start=7e-9)


# transition times

def trapezoid(rise, fall, period=200e-12, stop=2e-9, step=0.1e-12):
    """0 to 0.7 V clock with linear edges of the given 0 to 100% times."""
    time = np.arange(0, stop, step)
    phase = time % period
    high = period / 2 - rise
    wave = np.select(
        [phase < rise, phase < rise + high, phase < rise + high + fall],
        [phase / rise, np.ones_like(phase), 1 - (phase - rise - high) / fall],
        np.zeros_like(phase))
    return time, 0.7 * wave


def test_transition_times_of_unequal_edges_in_both_orders():
    time, wave = trapezoid(20e-12, 40e-12)
    rise, fall = measure.transition_times(time, wave, start=100e-12)
    assert rise == pytest.approx(12e-12, rel=0.01)
    assert fall == pytest.approx(24e-12, rel=0.01)
    time, wave = trapezoid(40e-12, 20e-12)
    rise, fall = measure.transition_times(time, wave, start=100e-12)
    assert rise == pytest.approx(24e-12, rel=0.01)
    assert fall == pytest.approx(12e-12, rel=0.01)


def test_transition_times_of_a_flat_or_broken_signal_raise():
    time, wave = trapezoid(20e-12, 40e-12)
    with pytest.raises(ValueError, match="swing"):
        measure.transition_times(time, np.full_like(time, 0.35))
    wave[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.transition_times(time, wave)
    with pytest.raises(ValueError):
        measure.transition_times([], [])
