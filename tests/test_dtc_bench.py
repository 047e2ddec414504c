import re
import sys
from pathlib import Path

import numpy as np
import pytest

from obeliq import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402

STEP = 1e-12
PERIOD = 4e-9
LEVEL = 0.35


def square(edges_high, stop, step=STEP, edge=10e-12):
    """A 0.7 V waveform high between each (rise, fall) pair, with linear edges."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for rise, fall in edges_high:
        wave = np.maximum(wave, np.clip((time - rise) / edge, 0, 1) * np.clip((fall + edge - time) / edge, 0, 1))
    return time, 0.7 * wave


def delayed(rise_delays, fall_delay, cycles=4, high=1.6e-9):
    """Reference and output, the output's rising edge late by rise_delays[k] in cycle k."""
    ref_edges = [(0.5e-9 + k * PERIOD, 0.5e-9 + k * PERIOD + high) for k in range(cycles)]
    out_edges = [(rise + rise_delays[k], fall + fall_delay) for k, (rise, fall) in enumerate(ref_edges)]
    stop = 0.5e-9 + cycles * PERIOD
    time, ref = square(ref_edges, stop)
    _, out = square(out_edges, stop)
    return time, ref, out


# edge delays

def test_rising_and_falling_delays_known_answer():
    time, ref, out = delayed([300e-12, 450e-12, 120e-12, 200e-12], 20e-12)
    rising, falling = measure.edge_delays(time, ref, out, LEVEL)
    assert rising == pytest.approx([300e-12, 450e-12, 120e-12], abs=0.5e-12)
    assert falling == pytest.approx([20e-12] * 3, abs=0.5e-12)


def test_swapped_edges_are_told_apart():
    # an output that moves its falling edge and not its rising one gives the delays the other way round
    time, ref, out = delayed([20e-12] * 4, 300e-12)
    rising, falling = measure.edge_delays(time, ref, out, LEVEL)
    assert rising == pytest.approx([20e-12] * 3, abs=0.5e-12)
    assert falling == pytest.approx([300e-12] * 3, abs=0.5e-12)


def test_missing_output_edge_raises():
    time, ref, out = delayed([300e-12] * 4, 20e-12)
    # the second cycle's output pulse is removed
    out[(time > 4.5e-9) & (time < 8.4e-9)] = 0.0
    with pytest.raises(ValueError, match="no rise edge"):
        measure.edge_delays(time, ref, out, LEVEL)


def test_edge_delays_refuse_garbled_waveforms():
    time, ref, out = delayed([300e-12] * 4, 20e-12)
    with pytest.raises(ValueError):
        measure.edge_delays(time, ref, out[:-5], LEVEL)
    with pytest.raises(ValueError):
        measure.edge_delays(time, ref, np.where(time > 5e-9, np.nan, out), LEVEL)
    with pytest.raises(ValueError):
        measure.edge_delays(time, np.zeros_like(ref), out, LEVEL)


# linearity

def line(step=1.8e-12, offset=150e-12, count=256):
    codes = np.arange(count)
    return codes, offset + step * codes


def test_straight_line_has_its_range_and_step():
    codes, delays = line()
    figures = measure.dtc_linearity(codes, delays)
    assert figures["range"] == pytest.approx(255 * 1.8e-12, rel=1e-9)
    assert figures["step"] == pytest.approx(1.8e-12, rel=1e-9)
    assert figures["inl"] == pytest.approx(0, abs=1e-18)


def test_one_code_off_the_line_known_answer():
    codes, delays = line()
    delays = delays.copy()
    delays[100] += 0.8e-12
    figures = measure.dtc_linearity(codes, delays)
    # the fit moves by about 1/256 of the bump, so the peak is close to the bump itself
    assert figures["inl"] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert figures["inl_code"] == 100
    assert figures["step_max"] == pytest.approx(1.8e-12 + 0.8e-12, abs=1e-16)
    assert figures["step_min"] == pytest.approx(1.8e-12 - 0.8e-12, abs=1e-16)


def test_peak_inl_takes_the_larger_of_either_sign():
    codes, delays = line()
    for low, high in ((-0.9e-12, 0.5e-12), (0.5e-12, -0.9e-12)):
        bent = delays.copy()
        bent[60] += low
        bent[190] += high
        figures = measure.dtc_linearity(codes, bent)
        assert figures["inl"] == pytest.approx(0.9e-12, abs=0.02e-12)
        assert figures["inl_code"] == (60 if abs(low) > abs(high) else 190)


def test_codes_in_any_order_give_the_same_figures():
    codes, delays = line()
    delays = delays + 0.3e-12 * np.sin(codes / 40)
    order = np.array(dtc.code_order())
    assert measure.dtc_linearity(codes[order], delays[order]) == measure.dtc_linearity(codes, delays)


def test_bow_in_both_directions():
    codes, delays = line()
    bow = 4 * 1e-12 * (codes / 255) * (1 - codes / 255)
    up = measure.dtc_linearity(codes, delays + bow)["inl"]
    down = measure.dtc_linearity(codes, delays - bow)["inl"]
    assert up == pytest.approx(down, rel=1e-9)
    # the least-squares line of a bow of peak p lies at 2p/3, so the peak is 2p/3, at the end codes
    assert up == pytest.approx(2e-12 / 3, abs=0.01e-12)


def test_garbled_codes_raise():
    codes, delays = line(count=8)
    with pytest.raises(ValueError, match="once each"):
        measure.dtc_linearity([0, 1, 1, 3, 4, 5, 6, 7], delays)
    with pytest.raises(ValueError, match="once each"):
        measure.dtc_linearity([0, 1, 2, 3, 4, 5, 6, 9], delays)
    with pytest.raises(ValueError, match="whole numbers"):
        measure.dtc_linearity(codes + 0.5, delays)
    with pytest.raises(ValueError):
        measure.dtc_linearity(codes, delays[:-1])
    with pytest.raises(ValueError):
        measure.dtc_linearity(codes, np.where(codes == 3, np.nan, delays))
    with pytest.raises(ValueError):
        measure.dtc_linearity(None, delays)


# worst over seeds

def test_worst_inl_over_seeds_in_both_orders():
    assert measure.worst_seed([3, 7], [0.4e-12, 0.9e-12]) == (7, pytest.approx(0.9e-12))
    assert measure.worst_seed([7, 3], [0.9e-12, 0.4e-12]) == (7, pytest.approx(0.9e-12))


# jitter estimate

def test_slope_at_a_known_ramp():
    time = np.arange(0, 1e-9, STEP)
    ramp = 0.7 - 0.5e9 * time
    assert measure.slope_at(time, ramp, 0.35, "fall") == pytest.approx(0.5e9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.slope_at(time, ramp, 0.35, "rise")


def test_timing_noise_sums_in_power():
    # 100 uV over 1 mV/ps is 100 fs; with 75 fs more in power it is 125 fs
    assert measure.timing_noise([(100e-6, 1e9), (75e-6, 1e9)]) == pytest.approx(125e-15, rel=1e-9)
    assert measure.timing_noise([(100e-6, 2e9)]) == pytest.approx(50e-15, rel=1e-9)


def test_timing_noise_refuses_bad_parts():
    with pytest.raises(ValueError):
        measure.timing_noise([])
    with pytest.raises(ValueError):
        measure.timing_noise([(100e-6, 0.0)])
    with pytest.raises(ValueError):
        measure.timing_noise([(-1e-6, 1e9)])
    with pytest.raises(ValueError):
        measure.timing_noise([(None, 1e9)])


# bench inputs

def test_code_order_visits_every_code_once():
    order = dtc.code_order()
    assert sorted(order) == list(range(256))
    assert order[:3] == [0, 37, 74]


def test_code_sources_follow_the_codes():
    text = dtc.code_sources([0, 5, 5, 2], 0.7)
    # bit 0 rises in cycle 1 and falls in cycle 3, each just after the rising edge
    bit0 = re.search(r"^vd0 dsource0 0 pwl\((.*)\)$", text, re.M).group(1).split()
    values = list(zip(bit0[::2], bit0[1::2]))
    assert values[0] == ("0", "0.0")
    moves = [float(time) for time, _ in values[1:]]
    assert moves[0] == pytest.approx(dtc.FIRST_EDGE + dtc.PERIOD + dtc.CODE_MOVE)
    assert moves[2] == pytest.approx(dtc.FIRST_EDGE + 3 * dtc.PERIOD + dtc.CODE_MOVE)
    assert [level for _, level in values[1:]] == ["0.0", "0.7", "0.7", "0.0"]


def test_seeded_blocks_draw_every_device_once_and_repeat():
    text, name = dtc.seeded_blocks(3)
    again, _ = dtc.seeded_blocks(3)
    other, _ = dtc.seeded_blocks(4)
    assert name == "dtc_seed3" and text == again and text != other
    devices = [line for line in text.splitlines() if line[:1].lower() == "n"]
    assert devices and all(line.count("delvtrand=") == 1 for line in devices)
    # each of the eight code bits gets its own copy
    assert len(re.findall(r"^\.subckt dtcbit\w*_xbit\d_seed3 ", text, re.M)) == 8
    source = (Path(dtc.__file__).resolve().parent.parent / "circuits/dtc.sp").read_text()
    assert len(devices) == len(re.findall(r"^N", subcircuit_lines(source, "dtc"), re.M)) + sum(
        len(re.findall(r"^N", subcircuit_lines(source, block), re.M))
        for block in re.findall(r"^Xbit\d .* (dtcbit\w*)\s*$", subcircuit_lines(source, "dtc"), re.M))


def subcircuit_lines(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)


def test_seeded_blocks_refuse_a_device_without_fins(monkeypatch):
    monkeypatch.setattr(dtc, "source_text", lambda: ".subckt dtc a b\nNone a b 0 0 nmos_slvt\n.ends\n")
    with pytest.raises(ValueError, match="no nfin"):
        dtc.seeded_blocks(1)


def test_early_code_moves_just_after_the_edge():
    text = dtc.code_sources([0, 1, 0], 0.7, early=[False, True, False])
    bit0 = re.search(r"^vd0 dsource0 0 pwl\((.*)\)$", text, re.M).group(1).split()
    moves = [float(time) for time in bit0[2::4]]
    assert moves[0] == pytest.approx(dtc.FIRST_EDGE + dtc.PERIOD + dtc.HOLD_MOVE)
    assert moves[1] == pytest.approx(dtc.FIRST_EDGE + 2 * dtc.PERIOD + dtc.CODE_MOVE)
    with pytest.raises(ValueError, match="early"):
        dtc.code_sources([0, 1, 0], 0.7, early=[False, True])


def test_trim_sources_set_both_bits_and_refuse_a_bad_trim():
    text = dtc.trim_sources(2, 0.7)
    assert "vt0 t0 0 0.0" in text and "vt1 t1 0 0.7" in text
    for bad in (-1, 4, 1.5):
        with pytest.raises(ValueError):
            dtc.trim_sources(bad, 0.7)


# trim choice from G

def gains_from_steps(steps_ps):
    return [dtc.PERIOD / (step * 1e-12) for step in steps_ps]


def test_trim_choice_stays_inside_the_window():
    assert dtc.choose_trim(gains_from_steps([2.1, 1.85, 1.65, 1.45])) == 1


def test_trim_choice_moves_either_way():
    # steps too long at the start trim: more current, so a higher trim
    assert dtc.choose_trim(gains_from_steps([2.6, 2.3, 2.05, 1.8])) == 3
    # steps too short: fewer fingers, so a lower trim
    assert dtc.choose_trim(gains_from_steps([1.7, 1.5, 1.35, 1.2])) == 0


def test_trim_choice_stops_at_an_end():
    assert dtc.choose_trim(gains_from_steps([3.2, 2.9, 2.6, 2.3])) == 3
    assert dtc.choose_trim(gains_from_steps([1.4, 1.3, 1.2, 1.1])) == 0


def test_trim_choice_window_is_the_range_and_step_rows():
    assert dtc.G_LOW == pytest.approx(2000)
    assert dtc.G_HIGH == pytest.approx(2550)


def test_trim_choice_refuses_garbled_gains():
    with pytest.raises(ValueError):
        dtc.choose_trim([2000, 2100, 2200])
    with pytest.raises(ValueError, match="rise"):
        dtc.choose_trim([2300, 2200, 2400, 2500])
    with pytest.raises(ValueError):
        dtc.choose_trim([2000, float("nan"), 2400, 2500])


# seeded code set

def test_seed_order_spreads_over_the_range():
    order = dtc.seed_order()
    assert len(order) == len(set(order)) == dtc.SEED_CODES
    assert min(order) == 0 and max(order) == dtc.CODES - 1
    spacing = dtc.CODES // dtc.SEED_CODES
    assert {code % spacing for code in order} == set(range(spacing))
    assert sorted(order)[:3] == [0, spacing + 1, 2 * spacing + 2]
    with pytest.raises(ValueError):
        dtc.seed_order(48)


def test_linearity_agrees_with_the_full_sweep():
    codes, delays = line()
    delays = delays + 0.3e-12 * np.sin(codes / 40)
    full = measure.dtc_linearity(codes, delays)
    own = dtc.linearity(codes[::-1], delays[::-1])
    for key in ("range", "step", "inl", "inl_code"):
        assert own[key] == pytest.approx(full[key], rel=1e-9)


def test_linearity_of_a_subset_known_answer():
    codes, delays = line()
    delays = delays.copy()
    delays[100] += 0.8e-12
    chosen = np.array(sorted(set(dtc.seed_order()) | {100}))
    figures = dtc.linearity(chosen, delays[chosen])
    assert figures["inl_code"] == 100
    assert figures["inl"] == pytest.approx(0.8e-12, abs=0.03e-12)
    assert figures["range"] == pytest.approx(255 * 1.8e-12, rel=1e-9)


def test_linearity_refuses_garbled_input():
    with pytest.raises(ValueError):
        dtc.linearity([0, 4, 4, 8], [1e-12, 2e-12, 3e-12, 4e-12])
    with pytest.raises(ValueError):
        dtc.linearity([0, 4.5, 8], [1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        dtc.linearity([0, 4, 8], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        dtc.linearity([0, 4, 8], [1e-12, float("nan"), 3e-12])


# code settling after the falling edge

def test_code_settling_known_answer():
    time = np.arange(0, 12e-9, STEP)
    ref = np.where((time % PERIOD) < 1.6e-9, 0.7, 0.0)
    bit = np.zeros_like(time)
    # the bit moves 0.3 ns after the first falling edge (1.6 ns) and 0.5 ns after the second (5.6 ns)
    bit[time >= 1.9e-9] = 0.7
    bit[time >= 6.1e-9] = 0.0
    other = np.zeros_like(time)
    assert dtc.code_settling(time, ref, [other, bit], 0.7, 0.5e-9) == pytest.approx(0.5e-9, abs=2 * STEP)


def test_code_settling_refuses_a_bit_that_moves_before_any_fall():
    time = np.arange(0, 8e-9, STEP)
    ref = np.where((time % PERIOD) < 1.6e-9, 0.7, 0.0)
    bit = np.where(time >= 1.0e-9, 0.7, 0.0)
    with pytest.raises(ValueError, match="before"):
        dtc.code_settling(time, ref, [bit], 0.7, 0.5e-9)
    with pytest.raises(ValueError, match="no code bit"):
        dtc.code_settling(time, ref, [np.zeros_like(time)], 0.7, 0.5e-9)


# nominal sweep in parts

def test_split_keeps_every_code_in_order():
    codes = dtc.code_order()
    parts = dtc.split(codes, 4)
    assert [len(part) for part in parts] == [64, 64, 64, 64]
    assert sum(parts, []) == codes
    assert [len(part) for part in dtc.split(list(range(10)), 3)] == [3, 4, 3]
    with pytest.raises(ValueError):
        dtc.split(codes, 0)
    with pytest.raises(ValueError):
        dtc.split([1, 2], 3)


def test_combine_joins_delays_and_keeps_the_worst():
    first = dict(codes=np.array([0, 2]), delays=np.array([1e-10, 3e-10]), falling=np.array([2e-11, 2e-11]),
                 powers=np.array([100e-6, 120e-6]), rise=8e-12, fall=9e-12, settle=0.3e-9, step="3p")
    second = dict(codes=np.array([1, 3]), delays=np.array([2e-10, 4e-10]), falling=np.array([2.1e-11, 2e-11]),
                  powers=np.array([140e-6, 100e-6]), rise=10e-12, fall=7e-12, settle=0.2e-9, step="3p")
    for parts in ([first, second], [second, first]):
        joined = dtc.combine(parts)
        assert sorted(joined["codes"]) == [0, 1, 2, 3]
        assert joined["power"] == pytest.approx(115e-6)
        assert joined["power_max"] == pytest.approx(140e-6)
        assert (joined["rise"], joined["fall"], joined["settle"]) == (10e-12, 9e-12, 0.3e-9)
    with pytest.raises(ValueError):
        dtc.combine([])
