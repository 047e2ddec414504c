import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lpf_preset  # noqa: E402

VDD = 0.7


# settling time

def decay(start, target, tau, stop=400e-9, step=0.1e-9):
    time = np.arange(0.0, stop, step)
    return time, target + (start - target) * np.exp(-time / tau)


@pytest.mark.parametrize("start, target", [(0.6, 0.175), (0.2, 0.55)])
def test_settle_time_of_an_exponential_in_both_directions(start, target):
    tau = 25e-9
    time, signal = decay(start, target, tau)
    expected = tau * np.log(abs(start - target) / 5e-3)
    assert lpf_preset.settle_time(time, signal, target, 5e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_the_last_exit_of_a_ringing_signal():
    time = np.linspace(0.0, 100e-9, 1001)
    signal = np.where(time < 20e-9, 0.0, 0.3)
    signal[(time > 50e-9) & (time < 60e-9)] = 0.31
    settle = lpf_preset.settle_time(time, signal, 0.3, 5e-3)
    assert 59.9e-9 <= settle <= 60e-9


def test_settle_time_is_the_start_when_always_inside():
    time = np.linspace(1e-9, 10e-9, 10)
    assert lpf_preset.settle_time(time, np.full(10, 0.3), 0.302, 5e-3) == pytest.approx(1e-9)


def test_settle_time_refuses_a_signal_that_never_settles():
    time, signal = decay(0.6, 0.175, 200e-9, stop=100e-9)
    with pytest.raises(ValueError, match="still"):
        lpf_preset.settle_time(time, signal, 0.175, 5e-3)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1e-9, 2e-9], [0.1, 0.2]),
    ([0.0, 2e-9, 1e-9], [0.1, 0.2, 0.3]),
    ([0.0, 1e-9, 2e-9], [0.1, np.nan, 0.3]),
    ([0.0], [0.1]),
])
def test_settle_time_refuses_garbled_samples(time, signal):
    with pytest.raises(ValueError):
        lpf_preset.settle_time(time, signal, 0.3, 5e-3)


# release steps

def released(vctrl_kick, c1_step, release=400e-9):
    time = np.arange(300e-9, 460e-9, 0.05e-9)
    after = np.clip(time - release, 0.0, None)
    vctrl = 0.4 + np.where(time > release, c1_step + (vctrl_kick - c1_step) * np.exp(-after / 6e-9), 0.0)
    c1 = 0.4 + np.where(time > release, c1_step * (1 - np.exp(-after / 6e-9)), 0.0)
    return time, c1, vctrl


@pytest.mark.parametrize("kick, step", [(-2e-3, -0.1e-3), (1.5e-3, 0.2e-3)])
def test_release_steps_keep_their_signs(kick, step):
    time, c1, vctrl = released(kick, step)
    steps = lpf_preset.release_steps(time, c1, vctrl, 400e-9)
    assert steps["vctrl"] == pytest.approx(kick, rel=0.02)
    assert steps["c1"] == pytest.approx(step, rel=0.02)


def test_release_steps_refuse_a_run_that_ends_early():
    time, c1, vctrl = released(-2e-3, -0.1e-3)
    keep = time < 420e-9
    with pytest.raises(ValueError, match="does not cover"):
        lpf_preset.release_steps(time[keep], c1[keep], vctrl[keep], 400e-9)


def test_release_steps_refuse_unequal_lengths():
    time, c1, vctrl = released(-2e-3, -0.1e-3)
    with pytest.raises(ValueError, match="equal length"):
        lpf_preset.release_steps(time, c1[:-1], vctrl, 400e-9)


# preset levels

def level_values(levels=None, idle=0.375, supplies=None):
    levels = [VDD * (7 + code) / 28 for code in range(16)] if levels is None else levels
    supplies = supplies or {}
    values = {"level_idle": idle, "supply_idle_ua": 6.0, "bp_idle": 0.45, "bn_idle": 0.25}
    for code, level in enumerate(levels):
        values.update({f"level_code{code}": level, f"supply_code{code}_ua": supplies.get(code, 900.0),
                       f"bp_code{code}": 0.45, f"bn_code{code}": 0.25})
    return values


def test_level_figures_of_an_ideal_string():
    figures = lpf_preset.level_figures(level_values())
    assert figures["level_v"][0] == pytest.approx(0.175)
    assert figures["level_v"][15] == pytest.approx(0.55)
    assert figures["level_mid_v"] == pytest.approx(0.375)
    assert figures["level_step_v"] == pytest.approx(0.025)
    assert figures["level_step_up_v"] == pytest.approx(0.1)
    assert figures["level_step_down_v"] == pytest.approx(0.1)
    assert figures["divider_ua"] == pytest.approx(894.0)


def test_level_steps_up_and_down_are_told_apart():
    levels = [VDD * (7 + code) / 28 for code in range(16)]
    levels[12] += 4e-3
    levels[4] += 2e-3
    figures = lpf_preset.level_figures(level_values(levels))
    assert figures["level_step_up_v"] == pytest.approx(0.104)
    assert figures["level_step_down_v"] == pytest.approx(0.098)


@pytest.mark.parametrize("high, low", [(3, 11), (11, 3)])
def test_divider_current_is_the_worst_code(high, low):
    figures = lpf_preset.level_figures(level_values(supplies={high: 1000.0, low: 800.0}))
    assert figures["divider_ua"] == pytest.approx(994.0)


@pytest.mark.parametrize("case", ["code2", "code13"])
def test_level_bias_shift_is_the_largest_move(case):
    values = level_values()
    values[f"bn_{case}"] = 0.253
    values["bp_code7"] = 0.449
    assert lpf_preset.level_figures(values)["bias_shift_mv"] == pytest.approx(3.0)


def test_level_figures_refuse_swapped_levels():
    levels = [VDD * (7 + code) / 28 for code in range(16)]
    levels[5], levels[6] = levels[6], levels[5]
    with pytest.raises(ValueError, match="out of order: code 6"):
        lpf_preset.level_figures(level_values(levels))


def test_level_figures_refuse_a_missing_value():
    values = level_values()
    del values["level_code9"]
    with pytest.raises(ValueError, match="level_code9"):
        lpf_preset.level_figures(values)


def test_level_errors_against_the_ratio():
    levels = [VDD * (7 + code) / 28 for code in range(16)]
    levels[0] += 2e-3
    levels[15] -= 3e-3
    errors = lpf_preset.level_errors_mv(levels, VDD)
    assert errors[0] == pytest.approx(2.0)
    assert errors[15] == pytest.approx(-3.0)
    assert max(errors, key=abs) == pytest.approx(-3.0)


def test_level_errors_refuse_a_short_table():
    with pytest.raises(ValueError, match="16 levels"):
        lpf_preset.level_errors_mv([0.3] * 15, VDD)


# codes and the worst preset

@pytest.mark.parametrize("code, bits", [(0, "0000"), (1, "1000"), (8, "0001"), (12, "0011"), (15, "1111")])
def test_code_sources_put_l3_as_the_most_significant_bit(code, bits):
    lines = lpf_preset.code_sources(code).splitlines()
    assert [line.split()[-1] for line in lines] == [f"{{{bit}*vdd}}" for bit in bits]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_sources_refuse_a_code_out_of_range(code):
    with pytest.raises(ValueError, match="level code"):
        lpf_preset.code_sources(code)


@pytest.mark.parametrize("first, second", [(120.0, 140.0), (140.0, 120.0)])
def test_worst_preset_is_the_longest(first, second):
    figures = {"preset_ns_600mv_0": first, "preset_ns_200mv_15": second, "release_c1_600mv_0_mv": 500.0}
    assert lpf_preset.worst_preset(figures) == 140.0


def test_worst_preset_refuses_no_preset_time():
    with pytest.raises(ValueError, match="no preset time"):
        lpf_preset.worst_preset({"settle_0mv_ns": 130.0})
