import numpy as np
import pytest

from model import gain

PRODUCT = 60 * 160


@pytest.mark.parametrize("ratio, expected", [(4.4, 3), (4.6, 4), (0.2, 0), (1.4, 0), (1.6, 1), (7.6, 7), (40, 7)])
def test_code_is_the_nearest_multiple(ratio, expected):
    assert gain.code(60, 160, ratio * PRODUCT) == expected


def test_code_halves_for_a_ring_twice_as_steep():
    target = 8 * PRODUCT
    assert gain.code(60, 160, target) == 7
    assert gain.code(120, 160, target) == 3
    assert gain.code(160, 60, target) == gain.code(60, 160, target)


@pytest.mark.parametrize("arguments", [(0, 160, 1e5), (60, -1, 1e5), (60, 160, 0)])
def test_code_with_a_bad_count_raises(arguments):
    with pytest.raises(ValueError):
        gain.code(*arguments)


def test_kcount_of_a_straight_band():
    points = (0.2, 0.375, 0.55)
    row = [4e9 + 1e9 * (point - 0.375) for point in points]
    assert gain.kcount_of_row(row, points, 0.275, 0.475, 250e6) == pytest.approx(25.6)
    steeper = [4e9 + 2e9 * (point - 0.375) for point in points]
    assert gain.kcount_of_row(steeper, points, 0.275, 0.475, 250e6) == pytest.approx(51.2)
    assert gain.kcount_of_row(steeper, points, 0.475, 0.275, 250e6) == pytest.approx(-51.2)


@pytest.mark.parametrize("ratio, expected", [(1.4, 0), (1.6, 1), (4.4, 3), (4.6, 4), (15.4, 14), (15.6, 15),
                                             (40, 15), (0.3, 0)])
def test_pump_code_is_the_nearest_multiple(ratio, expected):
    assert gain.pump_code(40, ratio * 40) == expected


def test_pump_code_halves_for_a_ring_twice_as_steep():
    assert gain.pump_code(30, 8 * 30) == 7
    assert gain.pump_code(60, 8 * 30) == 3


@pytest.mark.parametrize("arguments", [(0, 100), (-5, 100), (40, 0)])
def test_pump_code_with_a_bad_count_raises(arguments):
    with pytest.raises(ValueError):
        gain.pump_code(*arguments)


@pytest.mark.parametrize("low, high, divide, expected", [
    (512, 532, 16, 4),    # the target at the low level
    (492, 512, 16, 12),   # at the high level
    (502, 522, 16, 8),    # halfway, vmid
    (505, 525, 16, 7),    # 2.8 codes over low: 6.8 rounds to 7
    (504, 524, 16, 7),    # 3.2 codes: 7.2 rounds to 7
    (505, 521, 16, 8),    # 3.5 codes: 7.5 rounds up
    (625, 645, 20, 10),   # N = 20: target 640, three quarters of the span
])
def test_predicted_code_interpolates_the_two_counts(low, high, divide, expected):
    assert gain.predicted_code(low, high, divide) == expected


def test_predicted_code_in_both_directions_of_the_error():
    # 40 counts over 8 codes: each count is a fifth of a code
    assert gain.predicted_code(500, 540, 16) == 6
    assert gain.predicted_code(524, 564, 16) == 2


@pytest.mark.parametrize("low, high", [(530, 550), (420, 440), (512, 512), (520, 500)])
def test_predicted_code_outside_the_levels_is_none(low, high):
    assert gain.predicted_code(low, high, 16) is None


def test_predicted_code_at_the_ends_of_the_range():
    # code 0 lies 4 codes under the low level, code 15 seven over the high one
    assert gain.predicted_code(522, 542, 16) == 0
    assert gain.predicted_code(490, 506, 16) == 15
    assert gain.predicted_code(477, 497, 16) is None


def test_fll_dynamics_of_the_design_case():
    # 111 uA, 0.6 GHz/V, N = 20, 10 kohm, 60 pF and a fourfold boost: zeta 1, fn 2.65 MHz
    fn, zeta = gain.fll_dynamics(111e-6, 0.6e9, 20, 10e3, 60e-12, 4.0)
    assert zeta == pytest.approx(0.999, rel=2e-3)
    assert fn == pytest.approx(2.652e6, rel=2e-3)
    fn_more, zeta_more = gain.fll_dynamics(4 * 111e-6, 0.6e9, 20, 10e3, 60e-12, 4.0)
    assert zeta_more == pytest.approx(2 * zeta)
    assert fn_more == pytest.approx(2 * fn)


def test_pump_for_zeta_inverts_the_dynamics():
    icp = gain.pump_for_zeta(2.4e9, 16, 10e3, 60e-12, 6.0, zeta=0.8)
    assert gain.fll_dynamics(icp, 2.4e9, 16, 10e3, 60e-12, 6.0)[1] == pytest.approx(0.8)


@pytest.mark.parametrize("arguments", [(0, 1e9, 16, 1e4, 6e-11, 4), (1e-5, -1e9, 16, 1e4, 6e-11, 4),
                                       (1e-5, 1e9, 16, 1e4, 6e-11, -1)])
def test_fll_dynamics_refuses_bad_values(arguments):
    with pytest.raises(ValueError):
        gain.fll_dynamics(*arguments)


def test_timer_count_of_a_half_nanosecond_pulse():
    assert gain.timer_count(0.5e-9, 250e6) == 162
    assert gain.timer_count(1.0e-9, 250e6) == 322


def test_rtl_targets_read_every_divide(tmp_path):
    path = tmp_path / "top.sv"
    path.write_text("\n".join(f"  parameter logic [23:0] GAIN_TARGET_RESET_{n} = 24'd{1000 + n}," for n in
                              (12, 14, 16, 18, 20)))
    assert gain.rtl_targets(path) == {n: 1000 + n for n in (12, 14, 16, 18, 20)}
    path.write_text("parameter logic [23:0] GAIN_TARGET_RESET_12 = 24'd5;")
    with pytest.raises(ValueError):
        gain.rtl_targets(path)


def test_rtl_targets_of_the_tree_are_positive():
    assert all(value > 0 for value in gain.rtl_targets().values())
    assert all(value > 0 for value in gain.rtl_targets(kind="PUMP").values())


def test_write_rtl_replaces_pump_targets_only(tmp_path):
    path = tmp_path / "top.sv"
    lines = [f"  parameter logic [23:0] GAIN_TARGET_RESET_{n} = 24'd{1000 + n}," for n in (12, 14, 16, 18, 20)]
    lines += [f"  parameter logic [15:0] PUMP_TARGET_RESET_{n} = 16'd{10 + n}," for n in (12, 14, 16, 18, 20)]
    path.write_text("\n".join(lines))
    gain.write_rtl(path, {n: 500 + n for n in (12, 14, 16, 18, 20)}, "PUMP")
    assert gain.rtl_targets(path, "PUMP") == {n: 500 + n for n in (12, 14, 16, 18, 20)}
    assert gain.rtl_targets(path) == {n: 1000 + n for n in (12, 14, 16, 18, 20)}
    with pytest.raises(ValueError):
        gain.write_rtl(path, {12: 70000}, "PUMP")


def test_targets_fall_as_the_measured_loop_gain_rises():
    import json
    from dataclasses import replace
    from pathlib import Path

    from model.chip import from_figures

    figures = json.loads((Path(__file__).resolve().parent / "cases/logic_tt.json").read_text())
    figures.pop("lock_gain_ratio", None)
    chip = from_figures(figures)
    plain = gain.targets(chip)
    ratios = (1.2, 1.3, 1.4, 1.5, 1.25)
    steeper = gain.targets(replace(chip, lock_gain_ratio=ratios))
    for divide, ratio in zip(plain, ratios):
        assert steeper[divide] == pytest.approx(plain[divide] / ratio, rel=2e-3)
