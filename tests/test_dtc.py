import math

import numpy as np
import pytest

from model import dtc
from model.params import nominal


def test_lsb_and_range():
    line = dtc.Dtc(400e-12, 8)
    assert line.lsb_s == pytest.approx(1.5625e-12)
    assert dtc.quantisation_rms_s(line) == pytest.approx(1.5625e-12 / math.sqrt(12))
    assert dtc.required_range_s(3.0e9, 0.2) == pytest.approx(400e-12)
    assert dtc.required_range_s(5.0e9, 0.0) == pytest.approx(200e-12)


def test_targets_follow_the_ring_zero_crossing():
    # N + 1/4: the ring is a quarter turn ahead at edge 1, so its next crossing is three quarters away
    assert dtc.targets(0.25, 5) == pytest.approx([0.0, 0.75, 0.5, 0.25, 0.0])


def test_an_ideal_line_leaves_only_rounding():
    line = dtc.Dtc(400e-12, 10)
    errors = dtc.time_errors(line, 0.3712, 4.0e9, 20000)
    assert np.max(np.abs(errors)) <= line.lsb_s / 2 * (1 + 1e-9)
    assert np.std(errors) == pytest.approx(dtc.quantisation_rms_s(line), rel=0.02)


def test_a_period_past_the_range_is_refused():
    with pytest.raises(ValueError, match="exceeds"):
        dtc.time_errors(dtc.Dtc(300e-12, 8), 0.25, 3.0e9, 16)


def test_inl_tone_matches_the_sequence():
    # fine codes, so that the bow is all that is left at the fundamental
    for f_out in (3.0e9, 4.0e9, 5.0e9):
        line = dtc.Dtc(400e-12, 16, inl_peak_s=1e-12)
        errors = dtc.time_errors(line, 1 / 64, f_out, 64 * 40)
        assert dtc.tone_s(errors, 1 / 64) == pytest.approx(dtc.inl_tone_s(line, f_out), rel=0.01)


def test_gain_tone_matches_the_sequence():
    line = dtc.Dtc(400e-12, 16, gain_error=0.01)
    errors = dtc.time_errors(line, 3 / 64, 4.0e9, 64 * 40)
    assert dtc.tone_s(errors, 3 / 64) == pytest.approx(0.01 * 250e-12 / math.pi, rel=0.01)


def test_known_spur_and_a_factor_of_two():
    # a bow of 1 ps over exactly one period: 4/pi^2 ps at the fundamental, -45.86 dBc at 4 GHz in band
    line = dtc.Dtc(250e-12, 12, inl_peak_s=1e-12)
    tone = dtc.inl_tone_s(line, 4.0e9)
    assert tone == pytest.approx(4e-12 / math.pi ** 2)
    assert dtc.spur_dbc(tone, 4.0e9) == pytest.approx(-45.86, abs=0.01)
    doubled = dtc.inl_tone_s(dtc.Dtc(250e-12, 12, inl_peak_s=2e-12), 4.0e9)
    assert dtc.spur_dbc(doubled, 4.0e9) - dtc.spur_dbc(tone, 4.0e9) == pytest.approx(6.02, abs=0.01)
    assert dtc.spur_dbc(0.0, 4.0e9) == -math.inf


def test_spur_offset_folds():
    assert dtc.spur_offset_hz(1 / 64, 250e6) == pytest.approx(3.90625e6)
    assert dtc.spur_offset_hz(63 / 64, 250e6) == pytest.approx(3.90625e6)
    assert dtc.spur_offset_hz(0.5, 250e6) == pytest.approx(125e6)


def test_noise_bandwidth_of_a_first_order_loop():
    corner = 10e6
    params = nominal()
    bandwidth = dtc.noise_bandwidth_hz(params, lambda offsets: 1 / (1 + 1j * offsets / corner), points=20000)
    assert bandwidth == pytest.approx(corner * math.atan(params.f_ref_hz / 2 / corner), rel=1e-3)
    assert dtc.output_jitter_s(1e-12, 250e6, 12.5e6) == pytest.approx(1e-12 * math.sqrt(0.1))


def test_noise_bandwidth_of_the_nominal_loop():
    # the nominal loop's -3 dB bandwidth is 7.9 MHz and it peaks by 0.3 dB
    assert 8e6 < dtc.noise_bandwidth_hz(nominal()) < 13e6


@pytest.mark.parametrize("arguments", [(0.0, 8), (-400e-12, 8), (float("nan"), 8), (400e-12, 0), (400e-12, 8.0),
                                       (400e-12, True), (400e-12, 8, float("inf")), (400e-12, 8, 0.0, float("nan"))])
def test_a_garbled_design_is_refused(arguments):
    with pytest.raises(ValueError):
        dtc.Dtc(*arguments)


@pytest.mark.parametrize("alpha", [0.0, 1.0, -0.25, 1.5, float("nan")])
def test_a_fraction_outside_0_to_1_is_refused(alpha):
    with pytest.raises(ValueError):
        dtc.targets(alpha, 8)
    with pytest.raises(ValueError):
        dtc.spur_offset_hz(alpha, 250e6)


def test_a_garbled_frequency_is_refused():
    line = dtc.Dtc(400e-12, 8)
    for frequency in (0.0, -4e9, float("nan")):
        with pytest.raises(ValueError):
            dtc.inl_tone_s(line, frequency)
        with pytest.raises(ValueError):
            dtc.time_errors(line, 0.25, frequency, 8)
