import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import dtc, gain, linear
from model.chip import FractionalRun, from_figures
from model.fraction import FractionPath, divide_word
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


# first cut and delay table

def test_first_cut_keeps_the_measured_range_and_inl():
    line = dtc.first_cut("tt")
    table = dtc.delay_table(line)
    assert len(table) == 256
    # the bow is zero at code 256, so code 255 keeps 0.03 ps of it
    assert table[255] - table[0] == pytest.approx(525.0e-12, abs=0.05e-12)
    assert line.inl_peak_s == pytest.approx(1.83e-12)
    assert dtc.table_gain(table) == pytest.approx(4e-9 / (525.0e-12 / 255), rel=1e-4)
    # ss is the slowest line, so it has the fewest steps a reference period
    assert dtc.table_gain(dtc.delay_table(dtc.first_cut("ss"))) < dtc.table_gain(table)


@pytest.mark.parametrize("process", ["nokit", "", "TT"])
def test_a_process_without_dtc_figures_is_refused(process):
    with pytest.raises(ValueError):
        dtc.first_cut(process)
    with pytest.raises(ValueError):
        dtc.second_cut(process)


def test_second_cut_keeps_its_measured_range_and_inl():
    table = dtc.delay_table(dtc.second_cut("ss"))
    assert table[255] - table[0] == pytest.approx(503.5e-12, abs=0.05e-12)
    assert dtc.second_cut("ss").inl_peak_s == pytest.approx(0.41e-12)
    assert dtc.second_cut("tt").inl_peak_s == pytest.approx(0.26e-12)
    # ff is the fastest line, so it has the most steps a reference period
    assert dtc.table_gain(dtc.delay_table(dtc.second_cut("ff"))) > dtc.table_gain(table)


@pytest.mark.parametrize("table", [(1e-12,), (0.0, float("nan")), (2e-12, 1e-12), ((0.0, 1e-12), (2e-12, 3e-12))])
def test_a_garbled_table_has_no_gain(table):
    with pytest.raises(ValueError):
        dtc.table_gain(table)


# tones

def test_tones_read_a_known_sine_and_the_nyquist_bin():
    k = np.arange(1024)
    errors = 2e-12 * np.cos(2 * np.pi * 5 * k / 1024 + 0.4) + 0.5e-12 * (-1.0) ** k + 3e-12
    amplitudes, cycles = dtc.tones_s(errors)
    assert cycles[4] == pytest.approx(5 / 1024)
    assert amplitudes[4] == pytest.approx(2e-12, rel=1e-9)
    assert amplitudes[-1] == pytest.approx(0.5e-12, rel=1e-9)
    assert np.max(np.delete(amplitudes, [4, amplitudes.size - 1])) < 1e-20


@pytest.mark.parametrize("errors", [[1e-12, 2e-12, 3e-12], [0.0, float("nan"), 0.0, 0.0], [[0.0] * 4] * 2, None])
def test_garbled_error_sequences_are_refused(errors):
    with pytest.raises((ValueError, TypeError)):
        dtc.tones_s(errors)


def test_the_worst_spur_takes_the_tone_through_h():
    k = np.arange(4096)
    # 1 ps at 1/256 of f_ref, inside the band, and 3 ps at 1/4, far outside it
    errors = 1e-12 * np.sin(2 * np.pi * k / 256) + 3e-12 * np.sin(2 * np.pi * k / 4)
    level, offset = dtc.worst_spur(errors, 4e9, nominal())
    transfer = abs(dtc.transfer_at(nominal(), 250e6 / 256))
    assert offset == pytest.approx(250e6 / 256)
    assert level == pytest.approx(dtc.spur_dbc(1e-12, 4e9, transfer), abs=1e-6)
    assert level == pytest.approx(-38.0, abs=0.5)


# the logic's codes along the delay table

def ideal_table(steps=2000):
    return tuple(code * 4e-9 / steps for code in range(256))


def test_an_exact_gain_leaves_only_rounding():
    word = divide_word(16 + 3 / 256)
    errors = dtc.fraction_errors(ideal_table(), word, 2000, cycles=8192)
    lsb = 2e-12
    # the dithered error feedback spreads the rounding over a few steps
    assert np.ptp(errors) < 4 * lsb
    # the rounding is shaped up to high offsets, where the loop filters it
    amplitudes, cycles = dtc.tones_s(errors)
    assert np.max(amplitudes[cycles < 1 / 16]) < 0.01 * lsb
    assert np.max(amplitudes) < 0.2 * lsb


@pytest.mark.parametrize("error", [0.01, -0.01, 0.003])
def test_a_gain_error_gives_its_sawtooth(error):
    # G too high by a fraction makes the codes too long by that fraction along u
    word = divide_word(16 + 2 / 256)
    errors = dtc.fraction_errors(ideal_table(), word, round(2000 * (1 + error)))
    amplitudes, cycles = dtc.tones_s(errors)
    fundamental = amplitudes[np.argmin(np.abs(cycles - 2 / 256))]
    assert fundamental == pytest.approx(abs(error) / (16 + 2 / 256) / 250e6 / np.pi, rel=0.05)
    u = np.array([step.u for step in FractionPath(word, 2000).run(errors.size)])
    assert np.sign(np.corrcoef(errors, u)[0, 1]) == np.sign(error)


def test_a_code_past_the_table_is_refused():
    with pytest.raises(ValueError):
        dtc.fraction_errors(ideal_table()[:100], divide_word(13.75), 2000)


# worst-of picks

def run(handoff, lock=100, qualified=0):
    return FractionalRun(divide=16.0, handoff=handoff, lock=lock, qualified=qualified)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_handoff_and_pulses_in_either_order(order):
    runs = dict(list({13.25: run(70, qualified=0), 16.5: run(300, qualified=4), 19.75: run(90, qualified=1)}.items())
                [::order])
    assert dtc.worst_handoff(runs) == (300, 16.5)
    assert dtc.worst_qualified(runs) == (4, 16.5)
    runs[14.0] = run(None, lock=None)
    assert dtc.worst_handoff(runs) == (math.inf, 14.0)
    assert dtc.worst_qualified(runs) == (math.inf, 14.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spur_in_either_order(order):
    spurs = dict(list({13.5: (-62.0, 1e6), 16.25: (-48.5, 2e6), 18.75: (-55.0, 3e6)}.items())[::order])
    assert dtc.worst_of(spurs) == (-48.5, 16.25)


@pytest.mark.parametrize("pick", [dtc.worst_handoff, dtc.worst_qualified, dtc.worst_of])
def test_worst_of_nothing_is_refused(pick):
    with pytest.raises(ValueError):
        pick({})


# codes at N + alpha

@pytest.mark.parametrize(("divide", "even"), [(12, 12), (12 + 2 ** -16, 12), (13 - 2 ** -16, 12), (13, 14),
                                               (14.5, 14), (15 - 2 ** -16, 14), (15, 16), (19, 20), (20, 20)])
def test_a_divide_takes_the_table_of_the_nearest_even_divide(divide, even):
    # the higher even divide at an odd N, as rtl/obeliq_sequencer.sv's slot (N + alpha - 11) / 2 floors it
    assert dtc.table_divide(divide) == even


def test_the_pump_code_doubles_its_current_up_to_full_scale():
    assert [dtc.blanked_pump_code(code) for code in (0, 1, 6, 7, 8, 14)] == [1, 3, 13, 15, 15, 15]
    text = (Path(__file__).resolve().parent.parent / "rtl/obeliq_sequencer.sv").read_text()
    assert "else if (blanking) ps <= pump_code[3] ? 4'd15 : {pump_code[2:0], 1'b1};" in text
    assert "assign slot_in_use = 3'((in_use - 21'(11 << 16)) >> 17);" in text
    assert "assign predicted = level_valid[divide_slot] && divide_value[16:0] == '0;" in text


def typical_chip():
    figures = json.loads((Path(__file__).resolve().parent / "cases/logic_tt.json").read_text())
    return from_figures(figures)


def test_the_setting_of_an_integer_divide_follows_the_gain_rules():
    chip = typical_chip()
    counts, tp_count = dtc.counted(chip)
    setting = dtc.setting(chip, 16, counts, tp_count)
    band, kcount = counts[16]
    assert setting["band"] == band
    assert setting["gain_code"] == gain.code(kcount, tp_count, gain.rtl_targets()[16])
    assert setting["pump_code"] == gain.pump_code(kcount, gain.rtl_targets(kind="PUMP")[16])
    low, high = gain.level_counts(chip, band)
    assert abs(setting["level_code"] - gain.predicted_code(low, high, 16)) <= 1


# on the typical table 15 and 19 + 2^-8 search the bands of 14 and 18, the other side of their nearest
@pytest.mark.parametrize(("divide", "even"), [(16 + 2 ** -8, 16), (15, 14), (17.75, 18), (19 + 2 ** -8, 18)])
def test_a_blanking_divide_takes_the_codes_of_the_even_divide_holding_its_band(divide, even):
    chip = typical_chip()
    counts, tp_count = dtc.counted(chip)
    # unequal counts at every even divide, so that a wrong slot gives other codes
    counts = {n: (band, kcount * (1 + 0.07 * index)) for index, (n, (band, kcount)) in enumerate(counts.items())}
    setting = dtc.setting(chip, divide, counts, tp_count)
    kcount = counts[even][1]
    table = gain.pump_code(kcount, gain.rtl_targets(kind="PUMP")[even])
    assert setting["gain_code"] == gain.code(kcount, tp_count, gain.rtl_targets()[even])
    assert setting["pump_code"] == min(2 * table + 1, 15) and setting["pump_code"] % 2 == 1
    assert setting["band"] == gain.band_for(chip, divide) and setting["level_code"] is None
    assert setting["band"] == counts[even][0] and setting["code_divide"] == even


@pytest.mark.parametrize("divide", [11.5, 20.5, float("nan")])
def test_a_setting_outside_the_divides_is_refused(divide):
    chip = typical_chip()
    with pytest.raises(ValueError):
        dtc.setting(chip, divide, *dtc.counted(chip))


def test_a_fractional_loop_matches_the_integer_one_at_an_integer_divide():
    chip = typical_chip()
    counts, tp_count = dtc.counted(chip)
    figures = dtc.fractional_bandwidths(chip, counts, tp_count, divides=(16,), fractions=(2 ** -8,))
    entry = figures[16 + 2 ** -8]
    integer = linear.figures(gain.loop_params(chip, entry["band"], 16, (1 + entry["gain_code"]) / gain.CODES))
    assert entry["bandwidth_mhz"] == pytest.approx(integer["bandwidth_mhz"], rel=0.01)
    assert entry["peaking_db"] == pytest.approx(integer["peaking_db"], abs=0.05)


def test_the_spur_sweep_finds_the_gain_error_in_band():
    chip = replace(typical_chip(), dtc_delay_s=ideal_table())
    counts, tp_count = dtc.counted(chip)
    exact = dtc.spur_sweep(chip, ideal_table(), 2000, counts, tp_count, divides=(16,), fractions=(2 ** -8,))
    off = dtc.spur_sweep(chip, ideal_table(), 2006, counts, tp_count, divides=(16,), fractions=(2 ** -8,))
    level, offset = off[16 + 2 ** -8]
    # 0.3% of gain error is 20 log10(0.003 |H|), about -50 dBc in band
    assert offset == pytest.approx(250e6 / 256)
    assert level == pytest.approx(20 * np.log10(0.003), abs=1.0)
    assert exact[16 + 2 ** -8][0] < level - 15
