import numpy as np
import pytest

from obeliq import measure

REF_PERIOD = 4e-9
RING_PERIOD = 250e-12


def sine(freq, stop=10e-9, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def ring_crossings(offset, count=60, skew=0.0):
    """Rising crossings of a 4 GHz ring whose timing offset at time t is offset(t)."""
    nominal = np.arange(count * 16) * RING_PERIOD
    return nominal + skew + offset(nominal)


def reference_edges(count=60):
    return np.arange(count) * REF_PERIOD


# crossings and frequency

def test_frequency_of_a_4ghz_sine():
    time, signal = sine(4e9)
    assert measure.frequency(time, signal) == pytest.approx(4e9, rel=1e-5)


def test_frequency_of_a_3ghz_sine_with_offset_and_settle():
    time, signal = sine(3e9)
    assert measure.frequency(time, 0.35 + 0.2 * signal, settle=2e-9) == pytest.approx(3e9, rel=1e-5)


def test_frequency_needs_four_cycles():
    time, signal = sine(4e9, stop=0.9e-9)
    with pytest.raises(ValueError, match="cycles"):
        measure.frequency(time, signal)


def test_tuning_point_pairs_the_frequency_with_the_mean_control():
    # a ring whose frequency follows a control that decays from 3 mV above 0.35 V with 5 ns
    time = np.arange(0, 10e-9, 0.5e-12)
    control = 0.35 + 0.003 * np.exp(-time / 5e-9)
    freq = 4e9 + 3e9 * (control - 0.35)
    ring = np.sin(2 * np.pi * np.cumsum(freq) * 0.5e-12)
    volts, hz = measure.tuning_point(time, ring, control, settle=3e-9)
    rising = measure.crossings(time[time >= 3e-9], ring[time >= 3e-9])
    span = (rising[0] < time) & (time < rising[-1])
    assert volts == pytest.approx(np.mean(control[span]), abs=2e-6)
    # the decayed control sits about 1.1 mV above its end value, not at either end of the span
    assert 0.3508 < volts < 0.3518
    assert hz == pytest.approx(4e9 + 3e9 * (volts - 0.35), rel=2e-5)


def test_tuning_point_refuses_a_short_or_broken_record():
    time, ring = sine(4e9, stop=0.9e-9)
    with pytest.raises(ValueError, match="cycles"):
        measure.tuning_point(time, ring, np.full_like(time, 0.35))
    time, ring = sine(4e9)
    with pytest.raises(ValueError):
        measure.tuning_point(time, ring, np.full(time.size - 1, 0.35))
    broken = np.full_like(time, 0.35)
    broken[500] = np.nan
    with pytest.raises(ValueError):
        measure.tuning_point(time, ring, broken)


def test_rise_and_fall_crossings_are_half_a_period_apart():
    time, signal = sine(4e9, phase=0.3)
    rise = measure.crossings(time, signal, edge="rise")
    fall = measure.crossings(time, signal, edge="fall")
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 4e9)
    assert rise[0] == pytest.approx(first_rise, abs=1e-15)
    assert fall[0] == pytest.approx(first_rise - 125e-12, abs=1e-15)
    assert rise[1] - fall[1] == pytest.approx(125e-12, abs=1e-15)


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_with_an_unknown_edge_raise():
    time, signal = sine(4e9)
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(time, signal, edge="both")


def test_crossings_of_a_flat_signal_raise():
    with pytest.raises(ValueError, match="never crosses"):
        measure.crossings([0, 1, 2], [1, 1, 1], 0.5)


# band table and gain

def table_ghz(rows):
    return np.array(rows) * 1e9


def test_band_table_range_and_overlap():
    result = measure.band_table(table_ghz([[2.0, 2.3, 2.6], [2.4, 2.7, 3.0], [2.8, 3.1, 3.4]]))
    assert result["fmin_ghz"] == pytest.approx(2.0)
    assert result["fmax_ghz"] == pytest.approx(3.4)
    assert result["steps_ghz"] == pytest.approx([0.4, 0.4])
    assert result["overlap_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("rows, band, least", [
    ([[2.0, 2.3, 2.6], [2.5, 2.7, 3.0], [2.8, 3.1, 3.4]], 0, 25.0),
    ([[2.0, 2.3, 2.6], [2.4, 2.7, 2.9], [2.8, 3.1, 3.4]], 1, 25.0),
])
def test_band_table_picks_the_least_overlap_in_either_pair(rows, band, least):
    result = measure.band_table(table_ghz(rows))
    assert result["overlap_band"] == band
    assert result["overlap_pct"] == pytest.approx(least)


def test_band_table_reports_a_gap_as_negative_overlap():
    result = measure.band_table(table_ghz([[2.0, 2.2, 2.4], [2.6, 2.8, 3.0]]))
    assert result["overlap_pct"] == pytest.approx(-100 / 3)


def test_band_table_with_a_band_out_of_order_gives_the_range_and_no_overlap():
    rows = [[2.0, 2.3, 2.6], [2.8, 3.1, 3.4], [2.4, 2.7, 3.0]]
    result = measure.band_table(table_ghz(rows))
    assert result["fmin_ghz"] == pytest.approx(2.0)
    assert result["fmax_ghz"] == pytest.approx(3.4)
    assert result["overlap_pct"] is None
    assert "1->2" in result["disorder"] and "0->1" not in result["disorder"]
    # the same bands in order give an overlap and no disorder
    ordered = measure.band_table(table_ghz([rows[0], rows[2], rows[1]]))
    assert ordered["disorder"] is None and ordered["overlap_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("table", [None, [], [[1e9, 2e9, 3e9]], [[1e9, 2e9], [3e9, 4e9]],
                                   [[1e9, np.nan, 3e9], [2e9, 3e9, 4e9]], [["a", "b", "c"]] * 2])
def test_band_table_with_garbled_input_raises(table):
    with pytest.raises(ValueError):
        measure.band_table(table)


def test_kvco_between_points():
    gain = measure.kvco([3.76e9, 4.0e9, 4.12e9], [0.2, 0.4, 0.5])
    assert gain == pytest.approx([1.2, 1.2])


def test_kvco_with_falling_vctrl_raises():
    with pytest.raises(ValueError, match="increasing"):
        measure.kvco([4.0e9, 4.1e9], [0.4, 0.3])


# phase error and lock time

def test_static_skew_reads_zero_after_settling():
    edges, errors = measure.phase_error(reference_edges(), ring_crossings(lambda t: 0 * t, skew=40e-12),
                                        RING_PERIOD)
    assert edges.size == 60
    assert np.max(np.abs(errors)) < 1e-15


@pytest.mark.parametrize("lag", [20e-12, -20e-12])
def test_a_late_ring_reads_positive(lag):
    crossings = ring_crossings(lambda t: np.where(t < 30e-9, lag, 0.0), skew=40e-12)
    edges, errors = measure.phase_error(reference_edges(), crossings, RING_PERIOD)
    assert errors[0] == pytest.approx(lag, abs=1e-15)
    assert errors[-1] == pytest.approx(0.0, abs=1e-15)


def test_error_wraps_into_half_a_period():
    crossings = ring_crossings(lambda t: np.where(t < 30e-9, 150e-12, 0.0))
    _, errors = measure.phase_error(reference_edges(), crossings, RING_PERIOD)
    assert errors[0] == pytest.approx(-100e-12, abs=1e-15)


def test_settled_offset_across_the_wrap():
    crossings = ring_crossings(lambda t: np.where(t < 30e-9, 10e-12, 0.0), skew=124e-12)
    _, errors = measure.phase_error(reference_edges(), crossings, RING_PERIOD)
    assert errors[0] == pytest.approx(10e-12, abs=1e-15)


def decaying_step(tau=20e-9, skew=40e-12):
    crossings = ring_crossings(lambda t: 62.5e-12 * np.exp(-t / tau), skew=skew)
    return measure.phase_error(reference_edges(), crossings, RING_PERIOD)


def test_quarter_cycle_step_and_its_lock_time():
    edges, errors = decaying_step()
    assert errors[0] == pytest.approx(62.5e-12, rel=1e-3)
    # 62.5 ps * exp(-t / 20 ns) falls under 5 ps at 50.5 ns, so the first edge inside is 52 ns
    assert measure.lock_time(edges, errors) == pytest.approx(52e-9, rel=1e-9)
    assert measure.lock_time(edges, errors, start=8e-9) == pytest.approx(44e-9, rel=1e-9)
    assert measure.lock_time(edges, errors, limit=10e-12) == pytest.approx(40e-9, rel=1e-9)


def test_lock_time_of_a_loop_that_never_locks_raises():
    edges = reference_edges()
    with pytest.raises(ValueError, match="never locked"):
        measure.lock_time(edges, np.full(edges.size, 20e-12))


def test_lock_time_needs_enough_edges_in_lock():
    edges = reference_edges()
    errors = np.where(edges < 200e-9, 20e-12, 0.0)
    with pytest.raises(ValueError, match="only"):
        measure.lock_time(edges, errors)


def test_phase_error_with_too_few_edges_raises():
    with pytest.raises(ValueError, match="needs 12"):
        measure.phase_error(reference_edges(10), ring_crossings(lambda t: 0 * t, count=10), RING_PERIOD)


# reference spur

def spur_waveform(lower, upper, carrier=4e9, offset=250e6, jitter_step=True):
    generator = np.random.default_rng(7)
    step = 0.5e-12 * (1 + 0.5 * generator.random(200000)) if jitter_step else np.full(200000, 0.5e-12)
    time = np.cumsum(step)
    time = time[time < 71e-9]
    signal = (np.sin(2 * np.pi * carrier * time) + 0.2 * np.sin(6 * np.pi * carrier * time)
              + lower * np.sin(2 * np.pi * (carrier - offset) * time)
              + upper * np.sin(2 * np.pi * (carrier + offset) * time + 0.4))
    return time, 0.35 + 0.2 * signal


def test_am_sidebands_at_minus_40_dbc():
    time = np.arange(0, 71e-9, 0.5e-12)
    signal = (1 + 0.02 * np.cos(2 * np.pi * 250e6 * time)) * np.sin(2 * np.pi * 4e9 * time)
    assert measure.spur_dbc(time, signal, 4e9, 250e6, 22e-9, 70e-9) == pytest.approx(-40, abs=1)


def test_pm_sidebands_at_minus_40_dbc():
    time = np.arange(0, 71e-9, 0.5e-12)
    signal = np.sin(2 * np.pi * 4e9 * time + 0.02 * np.sin(2 * np.pi * 250e6 * time))
    assert measure.spur_dbc(time, signal, 4e9, 250e6, 22e-9, 70e-9) == pytest.approx(-40, abs=1)


# twelve and six reference cycles
@pytest.mark.parametrize("stop", [69.3e-9, 45.3e-9])
@pytest.mark.parametrize("lower, upper", [(0.01, 0.001), (0.001, 0.01)])
def test_spur_takes_the_larger_sideband(lower, upper, stop):
    time, signal = spur_waveform(lower, upper)
    assert measure.spur_dbc(time, signal, 4e9, 250e6, 21.3e-9, stop) == pytest.approx(-40, abs=1)


def test_spur_of_a_clean_carrier_is_far_down():
    time, signal = spur_waveform(0, 0, jitter_step=False)
    assert measure.spur_dbc(time, signal, 4e9, 250e6, 22e-9, 70e-9) < -80


def test_spur_of_six_reference_cycles():
    time = np.arange(0, 71e-9, 0.5e-12)
    clean = np.sin(2 * np.pi * 4e9 * time + 0.3)
    assert measure.spur_dbc(time, clean, 4e9, 250e6, 20e-9, 44e-9) < -100
    # six and a half offset cycles leave the carrier's leakage near -56 dBc
    assert measure.spur_dbc(time, clean, 4e9, 250e6, 20e-9, 46e-9) == pytest.approx(-56, abs=3)
    modulated = np.sin(2 * np.pi * 4e9 * time + 0.02 * np.sin(2 * np.pi * 250e6 * time))
    assert measure.spur_dbc(time, modulated, 4e9, 250e6, 20e-9, 44e-9) == pytest.approx(-40, abs=0.2)


def test_spur_window_outside_the_waveform_raises():
    time, signal = spur_waveform(0.01, 0)
    with pytest.raises(ValueError, match="outside"):
        measure.spur_dbc(time, signal, 4e9, 250e6, 30e-9, 78e-9)


def test_spur_on_a_coarse_waveform_raises():
    time = np.arange(0, 71e-9, 100e-12)
    with pytest.raises(ValueError, match="coarse"):
        measure.spur_dbc(time, np.sin(2 * np.pi * 1e9 * time), 4e9, 250e6, 22e-9, 70e-9)


# power

def test_power_of_a_supply_delivering_current():
    time = np.arange(0, 21e-9, 1e-12)
    current = -np.where((time % 4e-9) < 1e-9, 4e-3, 0.0) - 1e-3
    assert measure.average_power(time, current, 0.7, 4e-9, 20e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_power_with_current_counted_into_the_circuit():
    time = np.linspace(0, 10e-9, 101)
    assert measure.average_power(time, np.full(101, 2e-3), 0.7, 0, 10e-9, sign=1) == pytest.approx(1.4e-3)


def test_power_with_the_wrong_sign_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        measure.average_power(time, np.full(101, 2e-3), 0.7, 0, 10e-9)


# agreement

@pytest.mark.parametrize("model, transistor", [
    ([62.5e-12, 30e-12, 5e-12], [60e-12, 35e-12, 5e-12]),
    ([62.5e-12, 30e-12, 5e-12], [57.5e-12, 32.5e-12, 5e-12]),
])
def test_agreement_takes_the_largest_difference(model, transistor):
    assert measure.agreement_pct(model, transistor, 62.5e-12) == pytest.approx(8.0)
    assert measure.agreement_pct(transistor, model, -62.5e-12) == pytest.approx(8.0)


def test_agreement_with_unmatched_edges_raises():
    with pytest.raises(ValueError, match="against"):
        measure.agreement_pct([1e-12, 2e-12], [1e-12], 62.5e-12)


def test_agreement_with_a_zero_step_raises():
    with pytest.raises(ValueError, match="step"):
        measure.agreement_pct([1e-12], [1e-12], 0)


@pytest.mark.parametrize("values, key, expected", [
    ([3.0, 1.0, 2.0], "max", (0, 3.0)), ([1.0, 2.0, 3.0], "max", (2, 3.0)),
    ([3.0, 1.0, 2.0], "min", (1, 1.0)), ([1.0, 2.0, 0.5], "min", (2, 0.5)),
])
def test_worst_in_either_order(values, key, expected):
    assert measure.worst(values, key) == expected


# missing and garbled input

GOOD_TIME = np.arange(0, 10e-9, 1e-12)
GOOD_SIGNAL = np.sin(2 * np.pi * 4e9 * GOOD_TIME)
BAD_SERIES = {
    "missing": (None, GOOD_SIGNAL),
    "empty": ([], []),
    "nan": (GOOD_TIME, np.where(GOOD_TIME > 5e-9, np.nan, GOOD_SIGNAL)),
    "text": (GOOD_TIME, ["x"] * GOOD_TIME.size),
    "short": (GOOD_TIME, GOOD_SIGNAL[:-1]),
    "time backwards": (GOOD_TIME[::-1], GOOD_SIGNAL),
    "time repeated": (np.repeat(GOOD_TIME[::2], 2), GOOD_SIGNAL),
    "two-dimensional": (GOOD_TIME, np.vstack([GOOD_SIGNAL, GOOD_SIGNAL])),
}


@pytest.mark.parametrize("case", BAD_SERIES)
@pytest.mark.parametrize("call", [
    lambda t, s: measure.crossings(t, s),
    lambda t, s: measure.frequency(t, s),
    lambda t, s: measure.spur_dbc(t, s, 4e9, 250e6, 1e-9, 9e-9),
    lambda t, s: measure.average_power(t, s, 0.7, 1e-9, 9e-9, sign=1),
])
def test_bad_series_raise(case, call):
    with pytest.raises(ValueError):
        call(*BAD_SERIES[case])


@pytest.mark.parametrize("ref, ring", [
    (None, np.arange(100) * RING_PERIOD),
    ([], np.arange(100) * RING_PERIOD),
    (np.arange(20) * REF_PERIOD, [np.nan] * 400),
    (np.arange(20)[::-1] * REF_PERIOD, np.arange(400) * RING_PERIOD),
    (np.arange(20) * REF_PERIOD, "crossings"),
])
def test_phase_error_with_garbled_input_raises(ref, ring):
    with pytest.raises(ValueError):
        measure.phase_error(ref, ring, RING_PERIOD)


@pytest.mark.parametrize("period", [None, 0, -1e-12, np.nan, "x"])
def test_phase_error_with_a_bad_period_raises(period):
    with pytest.raises(ValueError):
        measure.phase_error(reference_edges(), ring_crossings(lambda t: 0 * t), period)


@pytest.mark.parametrize("times, errors", [
    (None, [0.0]), ([], []), (reference_edges(), np.full(60, np.nan)), (reference_edges(), np.zeros(59)),
])
def test_lock_time_with_garbled_input_raises(times, errors):
    with pytest.raises(ValueError):
        measure.lock_time(times, errors)


@pytest.mark.parametrize("model, transistor", [(None, [1.0]), ([], []), ([np.nan], [1.0]), (["a"], [1.0])])
def test_agreement_with_garbled_input_raises(model, transistor):
    with pytest.raises(ValueError):
        measure.agreement_pct(model, transistor, 62.5e-12)


def test_edges_is_empty_without_a_crossing():
    time = np.linspace(0, 1e-9, 11)
    assert measure.edges(time, np.full(11, 0.2), 0.35).size == 0
    with pytest.raises(ValueError):
        measure.crossings(time, np.full(11, 0.2), 0.35)


def test_first_crossing_after_a_time():
    time = np.linspace(0, 1.8e-9, 1801)
    signal = np.sin(2 * np.pi * 1e9 * time)
    assert measure.first_crossing(time, signal, 0.0, "rise", 0.5e-9) == pytest.approx(1e-9, abs=1e-13)
    assert measure.first_crossing(time, signal, 0.0, "fall", 0.1e-9) == pytest.approx(0.5e-9, abs=1e-13)
    with pytest.raises(ValueError):
        measure.first_crossing(time, signal, 0.0, "rise", 1.5e-9)
    with pytest.raises(ValueError):
        measure.first_crossing(time, signal[:-1], 0.0, "rise", 0.0)


def test_cycle_counts_of_a_divide_by_sixteen():
    ring = np.arange(200) * RING_PERIOD + 3e-12
    divided = ring[5::16][:-1] + 40e-12
    assert list(measure.cycle_counts(ring, divided)) == [16] * (divided.size - 1)


def test_cycle_counts_find_a_slipped_period():
    ring = np.arange(200) * RING_PERIOD
    divided = np.array([10, 26, 41, 57, 73]) * RING_PERIOD + 40e-12
    assert list(measure.cycle_counts(ring, divided)) == [16, 15, 16, 16]


@pytest.mark.parametrize("ring, divided", [
    (None, [1e-9, 5e-9]), ([0, 1e-9], None), ([0.0, 1e-9, 2e-9], [0.5e-9, 3e-9]),
    ([0.0, 2e-9, 1e-9], [0.5e-9, 0.7e-9]), ([0.0, 1e-9, np.nan], [0.5e-9, 0.7e-9])])
def test_cycle_counts_with_garbled_input_raise(ring, divided):
    with pytest.raises(ValueError):
        measure.cycle_counts(ring, divided)


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 20e-9, 20001)
    edges = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    # 10 uA for 0.5 ns after each edge, then -2 uA for the next 0.5 ns
    current = np.zeros_like(time)
    for edge in edges:
        current[(time >= edge + 0.1e-9) & (time < edge + 0.6e-9)] = 10e-6
        current[(time >= edge + 0.6e-9) & (time < edge + 1.1e-9)] = -2e-6
    charges = measure.cycle_charges(time, current, edges, 0.5e-9)
    assert charges == pytest.approx([4e-15] * 3, rel=2e-3)
    assert measure.cycle_charges(time, -current, edges, 0.5e-9) == pytest.approx([-4e-15] * 3, rel=2e-3)
    # with the cycle starting after the first pulse its charge moves to the next edge
    shifted = measure.cycle_charges(time, current, edges, -0.6e-9)
    assert shifted == pytest.approx([-1e-15 + 5e-15] * 3, rel=2e-3)


@pytest.mark.parametrize("current, edges, lead", [
    (None, [2e-9, 6e-9], 0.5e-9), ("time", [2e-9, 6e-9], 3e-9), ("time", [6e-9, 2e-9], 0.5e-9),
    ("time", [2e-9], 0.5e-9), ("time", [2e-9, 6e-9], None)])
def test_cycle_charges_with_garbled_input_raise(current, edges, lead):
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        measure.cycle_charges(time, time if current == "time" else current, edges, lead)


def test_correction_gain_of_a_known_detector():
    errors = np.array([4e-12, 3e-12, 2.2e-12, 1.5e-12, 1e-12])
    # 0.03 fC a picosecond about a 0.8 ps offset of the lock point
    charges = 0.03e-15 / 1e-12 * (errors - 0.8e-12)
    assert measure.correction_gain(errors, charges, 1e-12) == pytest.approx(3e-5, rel=1e-6)
    assert measure.correction_gain(errors, -charges, 1e-12) == pytest.approx(-3e-5, rel=1e-6)
    assert measure.correction_gain(errors[::-1], charges[::-1], 1e-12) == pytest.approx(3e-5, rel=1e-6)
    assert measure.correction_gain(errors, 2 * charges, 1e-12) == pytest.approx(6e-5, rel=1e-6)


@pytest.mark.parametrize("errors, charges, span", [
    ([1e-12, 1.1e-12, 1.2e-12], [1e-16, 2e-16, 3e-16], 1e-12), ([4e-12, 1e-12], [1e-16, 2e-16], 1e-12),
    ([4e-12, 2e-12, 1e-12], [1e-16, 2e-16], 1e-12), (None, [1e-16] * 3, 1e-12),
    ([4e-12, 2e-12, np.nan], [1e-16] * 3, 1e-12), ([4e-12, 2e-12, 1e-12], [1e-16] * 3, 0.0)])
def test_correction_gain_with_garbled_input_raises(errors, charges, span):
    with pytest.raises(ValueError):
        measure.correction_gain(errors, charges, span)


@pytest.mark.parametrize("gm, kvco, edge", [(1.0, 2e9, "fall"), (-1.0, 2e9, "rise"), (1.0, -2e9, "rise"),
                                            (-3e-15, -1e9, "fall")])
def test_stable_edge_follows_the_signs_of_gm_and_kvco(gm, kvco, edge):
    assert measure.stable_edge(gm, kvco) == edge


@pytest.mark.parametrize("gm, kvco", [(0.0, 1e9), (1.0, 0.0), (None, 1e9), (float("nan"), 1e9)])
def test_stable_edge_needs_two_signs(gm, kvco):
    with pytest.raises(ValueError):
        measure.stable_edge(gm, kvco)


def quadrature_ring(lead=np.pi / 2, amplitude=0.26):
    time = np.linspace(0, 2e-9, 4001)
    phase = 2 * np.pi * 4e9 * time + 0.3
    return time, amplitude * np.sin(phase), 0.8 * amplitude * np.sin(phase + lead)


def test_quadrature_at_crossings_of_a_known_ring():
    time, i, q = quadrature_ring()
    # Q = 0.8 A cos: +0.208 V at the rising crossings of I and -0.208 V at the falling ones
    assert measure.quadrature_at_crossings(time, i, q, "rise") == pytest.approx(0.208, rel=1e-3)
    assert measure.quadrature_at_crossings(time, i, q, "fall") == pytest.approx(-0.208, rel=1e-3)
    time, i, q = quadrature_ring(lead=-np.pi / 2)
    assert measure.quadrature_at_crossings(time, i, q, "fall") == pytest.approx(0.208, rel=1e-3)


def test_quadrature_at_crossings_refuses_a_sign_change_and_garbled_input():
    time, i, q = quadrature_ring()
    with pytest.raises(ValueError):
        measure.quadrature_at_crossings(time, i, np.where(time < 1e-9, q, -q), "rise")
    with pytest.raises(ValueError):
        measure.quadrature_at_crossings(time, i, q[:-1], "rise")
    with pytest.raises(ValueError):
        measure.quadrature_at_crossings(time, i, np.where(time < 1e-9, q, np.nan), "rise")
    with pytest.raises(ValueError):
        measure.quadrature_at_crossings(time, i, q, "rise", settle=1.9e-9)


HELD_I = [0.01, -0.02, 0.2, 0.03, -0.01, 0.25, 0.0, 0.02]
HELD_Q = [-0.25, -0.24, 0.1, -0.2, 0.26, -0.1, 0.25, 0.24]
NEAR = [True, False, True, True, True, False, False, False]


def test_near_at_crossings_counts_each_crossing():
    # stable edges (Q negative, I small): 0, 1, 3, one low; unstable: 4, 6, 7, one high
    assert measure.near_at_crossings(HELD_I, HELD_Q, np.array(NEAR), -0.25, 0.06) == (3, 1, 3, 1)
    # with Q positive at the stable crossing the roles swap: 4, 6, 7 stable with two low, 0, 1, 3 with two high
    assert measure.near_at_crossings(HELD_I, HELD_Q, np.array(NEAR), 0.25, 0.06) == (3, 2, 3, 2)


@pytest.mark.parametrize("near, stable_q, width", [
    ([1, 0, 1, 1, 1, 0, 0, 0], -0.25, 0.06),
    (NEAR[:-1], -0.25, 0.06),
    (NEAR, 0.0, 0.06),
    (NEAR, -0.25, 0.0),
    (NEAR, -0.25, 0.015),
])
def test_near_at_crossings_refuses_too_few_edges_and_garbled_input(near, stable_q, width):
    with pytest.raises(ValueError):
        measure.near_at_crossings(HELD_I, HELD_Q, np.array(near), stable_q, width)


def sine_table(amplitude, points=48, shift=0.05):
    lags = np.sort(measure.wrap(np.arange(points) * 2 * np.pi / points + shift, 2 * np.pi))
    return np.column_stack([lags, amplitude * np.sin(lags)])


def test_slope_at_zero_of_a_sine_is_its_amplitude():
    assert measure.slope_at_zero(sine_table(0.2)) == pytest.approx(0.2, rel=0.02)
    assert measure.slope_at_zero(sine_table(0.4)) == pytest.approx(0.4, rel=0.02)


def test_slope_at_zero_is_the_tangent_of_an_uneven_characteristic():
    lags = sine_table(1.0, points=96)[:, 0]
    uneven = np.column_stack([lags, 0.3 * lags + 0.2 * lags ** 2])
    assert measure.slope_at_zero(uneven) == pytest.approx(0.3, rel=0.01)
    mirrored = np.column_stack([lags, 0.3 * lags - 0.2 * lags ** 2])
    assert measure.slope_at_zero(mirrored) == pytest.approx(0.3, rel=0.01)


def test_slope_at_zero_keeps_its_sign_and_sees_a_steeper_crossing():
    lags = sine_table(1.0)[:, 0]
    steep = np.column_stack([lags, 0.1 * (np.sin(lags) + 0.2 * np.sin(3 * lags))])
    assert measure.slope_at_zero(steep) == pytest.approx(0.16, rel=0.03)
    falling = np.column_stack([lags, -0.1 * np.sin(lags)])
    assert measure.slope_at_zero(falling) == pytest.approx(-0.1, rel=0.02)


def test_slope_at_zero_refuses_a_sparse_or_garbled_table():
    with pytest.raises(ValueError, match="two on each side"):
        measure.slope_at_zero(sine_table(0.2, points=12))
    one_sided = sine_table(0.2)
    with pytest.raises(ValueError, match="two on each side"):
        measure.slope_at_zero(one_sided[one_sided[:, 0] > 0])
    with pytest.raises(ValueError, match="missing"):
        measure.slope_at_zero(None)
    with pytest.raises(ValueError, match="shape"):
        measure.slope_at_zero([[0.0, 1.0, 2.0]])
    with pytest.raises(ValueError, match="NaN"):
        measure.slope_at_zero(np.where(sine_table(0.2) > 0.1, np.nan, sine_table(0.2)))
    with pytest.raises(ValueError, match="increasing"):
        measure.slope_at_zero(sine_table(0.2)[::-1])
