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
    assert gain.kcount_of_row(row, points, 0.375, 0.1, 250e6) == pytest.approx(25.6)
    steeper = [4e9 + 2e9 * (point - 0.375) for point in points]
    assert gain.kcount_of_row(steeper, points, 0.375, 0.1, 250e6) == pytest.approx(51.2)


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
