import math

import numpy as np
import pytest

from model import noise as loop_noise
from model import params
from obeliq import noise

PERIOD = 250e-12
Q_MAX = 5e-15
CHARGE = 0.015 * Q_MAX


def kicked_crossings(gamma, count=20, spacing=6, first=8):
    """Rising crossings of a ring whose phase advances by gamma(phase) * CHARGE / Q_MAX at each kick.

    Kick j comes at a fraction (j + 0.5) / count of the cycle after a crossing.
    """
    crossings, kicks = [], []
    shift = 0.0
    for cycle in range(first + spacing * count + 4):
        time = 1e-12 + cycle * PERIOD + shift
        crossings.append(time)
        index, remainder = divmod(cycle - first, spacing)
        if cycle >= first and remainder == 0 and index < count:
            fraction = (index + 0.5) / count
            kicks.append(time + fraction * PERIOD)
            shift -= gamma(2 * np.pi * fraction) * CHARGE / Q_MAX * PERIOD / (2 * np.pi)
    return np.array(crossings), np.array(kicks)


# impulse sensitivity

def test_isf_of_a_known_sine():
    def gamma(phase):
        return 0.3 + np.sin(phase)

    crossings, kicks = kicked_crossings(gamma)
    period, shifts = noise.crossing_fit(crossings, kicks)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    phases = noise.kick_phases(crossings, kicks, period)
    values = noise.isf_samples(shifts, period, CHARGE, Q_MAX)
    assert values == pytest.approx(gamma(phases), abs=1e-6)
    isf = noise.Isf(phases, values)
    assert isf.dc == pytest.approx(0.3, abs=1e-6)
    assert isf.rms == pytest.approx(math.sqrt(0.09 + 0.5), abs=1e-6)


def test_a_later_crossing_is_a_negative_gamma():
    crossings, kicks = kicked_crossings(lambda phase: -0.5 + 0 * phase)
    period, shifts = noise.crossing_fit(crossings, kicks)
    assert np.all(shifts > 0)
    assert noise.isf_samples(shifts, period, CHARGE, Q_MAX) == pytest.approx(-0.5, abs=1e-6)


def test_isf_samples_scale_with_q_max_over_charge():
    one = noise.isf_samples([1e-12], PERIOD, CHARGE, Q_MAX)
    two = noise.isf_samples([1e-12], PERIOD, CHARGE, 2 * Q_MAX)
    assert two[0] == pytest.approx(2 * one[0])
    assert one[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD / 0.015)


@pytest.mark.parametrize("crossings", [[], [1e-9, 2e-9, np.nan, 3e-9, 4e-9], None, "garbled"])
def test_fit_refuses_missing_or_garbled_crossings(crossings):
    with pytest.raises(ValueError):
        noise.crossing_fit(crossings, [2.5e-9])


def test_fit_refuses_kicks_outside_the_crossings():
    crossings = np.arange(20) * PERIOD
    with pytest.raises(ValueError, match="between"):
        noise.crossing_fit(crossings, [30 * PERIOD])


def test_isf_needs_enough_samples():
    with pytest.raises(ValueError, match="harmonics"):
        noise.Isf([0.1, 0.2, 0.3], [1, 2, 3])


# noise sources

def test_flicker_fit_of_a_known_spectrum():
    frequency = np.logspace(3, 10, 36)
    white, flicker = noise.flicker_fit(frequency, 3e-23 + 2e-17 / frequency)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_flicker_fit_refuses_a_zero_density():
    with pytest.raises(ValueError):
        noise.flicker_fit([1e3, 1e4, 1e5], [1e-20, 0.0, 1e-22])


def test_white_phase_noise_of_a_known_level():
    gamma = np.full(8, 0.5)
    white = np.full(8, 4e-23)
    offsets = np.array([1e6, 1e7])
    spectrum = noise.oscillator_noise(gamma, white, np.zeros(8), Q_MAX, offsets)
    expected = 0.25 * 4e-23 / (2 * Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert spectrum == pytest.approx(expected, rel=1e-12)
    assert spectrum[0] / spectrum[1] == pytest.approx(100)


def test_cyclostationary_noise_weighs_gamma_where_the_noise_is():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    gamma = np.sin(phases)
    on_peak = (np.abs(np.sin(phases)) > 0.9).astype(float)
    on_zero = (np.abs(np.sin(phases)) < 0.4).astype(float)
    offsets = np.array([1e6])
    loud = noise.oscillator_noise(gamma, on_peak, 0 * phases, Q_MAX, offsets)
    quiet = noise.oscillator_noise(gamma, on_zero, 0 * phases, Q_MAX, offsets)
    assert loud[0] > 5 * quiet[0]


def test_flicker_folds_down_by_the_dc_term_and_counts_nodes():
    gamma = np.array([1.0, -1.0, 1.0, -1.0])
    flicker = np.full(4, 1e-17)
    offsets = np.array([1e5])
    assert noise.oscillator_noise(gamma, np.zeros(4), flicker, Q_MAX, offsets)[0] == 0
    shifted = noise.oscillator_noise(gamma + 0.2, np.zeros(4), flicker, Q_MAX, offsets, nodes=4)
    expected = 4 * 0.04 * 1e-17 / 1e5 / (2 * Q_MAX ** 2 * (2 * np.pi * 1e5) ** 2)
    assert shifted[0] == pytest.approx(expected, rel=1e-12)
    assert noise.flicker_corner(gamma + 0.2, np.full(4, 1e-23), flicker) == pytest.approx(
        0.04 * 1e-17 / (1.04 * 1e-23), rel=1e-12)


def test_oscillator_noise_refuses_nan():
    with pytest.raises(ValueError, match="NaN"):
        noise.oscillator_noise([0.5, np.nan], [1e-23, 1e-23], [0, 0], Q_MAX, [1e6])


# integration

def test_jitter_of_a_one_over_f_squared_spectrum():
    offsets = noise.log_grid(1e5, 1e8, 50)
    level = 1e-10
    spectrum = level * (1e6 / offsets) ** 2
    expected = math.sqrt(2 * level * 1e12 * (1 / 1e5 - 1 / 1e8)) / (2 * np.pi * 4e9)
    assert noise.jitter(offsets, spectrum, 4e9) == pytest.approx(expected, rel=1e-4)


def test_jitter_of_a_flat_decade():
    offsets = noise.log_grid(1e6, 1e7, 20)
    spectrum = np.full(offsets.size, 10 ** (-110 / 10))
    expected = math.sqrt(2 * 1e-11 * 9e6) / (2 * np.pi * 4e9)
    assert noise.jitter(offsets, spectrum, 4e9) == pytest.approx(expected, rel=1e-6)
    assert noise.jitter(offsets, spectrum, 2e9) == pytest.approx(2 * expected, rel=1e-6)


def test_jitter_refuses_a_band_outside_the_offsets():
    offsets = noise.log_grid(1e6, 1e7, 20)
    with pytest.raises(ValueError, match="band"):
        noise.jitter(offsets, np.full(20, 1e-11), 4e9, low=1e5)


@pytest.mark.parametrize("spectrum", [[], [1e-11, np.nan], [1e-11, -1e-12]])
def test_jitter_refuses_empty_nan_or_negative(spectrum):
    with pytest.raises(ValueError):
        noise.jitter([1e6, 1e7][:max(len(spectrum), 1)], spectrum, 4e9)


def test_unequal_spectra_sum_alike_in_both_orders():
    small, large = np.array([1e-12, 2e-12]), np.array([5e-11, 1e-11])
    assert noise.total([small, large]) == pytest.approx([5.1e-11, 1.2e-11])
    assert noise.total([large, small]) == pytest.approx(noise.total([small, large]))
    with pytest.raises(ValueError):
        noise.total([])
    with pytest.raises(ValueError):
        noise.total([small, np.ones(3)])


# loop shaping

LOOP = params.LoopParams(kpd_v=0.14, gm_s=60e-6, kvco_hz_per_v=1e9)


def test_ring_noise_is_high_passed_and_inputs_low_passed():
    offsets = np.array([1e4, 1e9])
    flat = np.full(2, 1e-12)
    shaped, total = loop_noise.output(LOOP, offsets, {"ring": flat}, {"sampler": flat})
    assert shaped["ring"][0] < 1e-3 * flat[0]
    assert shaped["ring"][1] == pytest.approx(flat[1], rel=0.01)
    assert shaped["sampler"][0] == pytest.approx(flat[0], rel=0.01)
    assert shaped["sampler"][1] < 1e-3 * flat[1]
    assert total == pytest.approx(shaped["ring"] + shaped["sampler"])


def test_sources_sum_alike_in_both_orders():
    offsets = noise.log_grid(1e5, 1e8, 11)
    first = loop_noise.sampled_white(1e-4, 250e6, offsets)
    second = loop_noise.sampled_white(3e-6, 250e6, offsets)
    _, forward = loop_noise.output(LOOP, offsets, {}, {"a": first, "b": second})
    _, backward = loop_noise.output(LOOP, offsets, {}, {"b": second, "a": first})
    assert forward == pytest.approx(backward)
    with pytest.raises(ValueError, match="no noise"):
        loop_noise.output(LOOP, offsets, {}, {})


def test_sampled_sources_of_known_size():
    offsets = np.array([1e6])
    assert loop_noise.sampled_white(4e-6, 250e6, offsets)[0] == pytest.approx(1.6e-14)
    ktc = loop_noise.sampler_ktc(3.5e-15, 0.2, 25, 250e6, offsets)[0]
    assert ktc == pytest.approx(2 * noise.BOLTZMANN * 298.15 / 3.5e-15 / 0.04 / 250e6)
    jitter = loop_noise.edge_jitter(1e-12, 4e9, 250e6, offsets)[0]
    assert jitter == pytest.approx((2 * np.pi * 4e9 * 1e-12) ** 2 / 250e6)
    gm = loop_noise.gm_thermal(60e-6, 0.5e-9, 0.2, 25, 250e6, offsets)[0]
    assert gm == pytest.approx(2 * noise.BOLTZMANN * 298.15 * 4 / 30e-15 / 0.04 / 250e6)


def test_filter_current_referred_through_the_detector():
    offsets = np.array([1e6])
    spectrum = loop_noise.filter_current([1e3, 1e9], [4e-26, 4e-26], 2e-6, offsets)
    assert spectrum[0] == pytest.approx(4e-26 / 4e-12 / 2)
    with pytest.raises(ValueError):
        loop_noise.filter_current([1e3, 1e9], [4e-26, np.nan], 2e-6, offsets)
