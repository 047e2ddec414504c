import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from model import chip as chip_model
from model import gain, linear, loop, noise
from model.params import LoopParams, from_blocks, nominal
from obeliq import measure

QUARTER_CYCLE_S = 62.5e-12


def scaled(factor):
    return replace(nominal(), gm_s=nominal().gm_s * factor)


def open_loop_gain(params, frequency):
    """|L(j 2 pi f)| written out by hand, as an independent check of model.linear."""
    s = 2j * np.pi * frequency
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    current_per_radian = params.kpd_v * params.gm_s * params.tp_s / params.t_ref
    return abs(current_per_radian * impedance * 2 * np.pi * params.kvco_hz_per_v / s)


# linear loop

def test_nominal_linear_figures():
    figures = linear.figures(nominal())
    assert figures["crossover_mhz"] == pytest.approx(6.1, rel=0.02)
    assert open_loop_gain(nominal(), figures["crossover_mhz"] * 1e6) == pytest.approx(1.0, rel=1e-3)
    # the computed bandwidth is 7.86 MHz, a little under the plan's 8.3 MHz
    assert figures["bandwidth_mhz"] == pytest.approx(7.86, rel=0.02)
    assert 0.1 < figures["peaking_db"] < 0.5
    assert figures["phase_margin_deg"] == pytest.approx(76.8, abs=1.0)


def test_double_gain_nearly_doubles_crossover():
    ratio = linear.figures(scaled(2))["crossover_mhz"] / linear.figures(nominal())["crossover_mhz"]
    assert 1.8 < ratio < 2.05


def test_sampled_loop_is_close_to_the_continuous_one():
    continuous = linear.figures(nominal())
    sampled = linear.sampled_figures(nominal())
    assert sampled["bandwidth_mhz"] == pytest.approx(continuous["bandwidth_mhz"], rel=0.1)
    assert sampled["peaking_db"] == pytest.approx(continuous["peaking_db"], abs=0.1)


def test_sweep_over_divides():
    table = linear.sweep(nominal())
    assert sorted(table) == [12, 14, 16, 18, 20]
    assert {round(entry["bandwidth_mhz"], 6) for entry in table.values()} == {
        round(table[16]["bandwidth_mhz"], 6)}
    faster = linear.sweep(nominal(), kvco_by_n={20: 1.4e9})
    assert faster[20]["bandwidth_mhz"] > 1.3 * faster[12]["bandwidth_mhz"]


# per-cycle loop

def test_propagator_matches_the_matrix_exponential():
    params = nominal()
    for duration in (1e-12, 60e-12, 0.5e-9, 3.44e-9, 1e-6):
        expected = expm(loop.system_matrix(params) * duration)
        assert np.allclose(loop.propagator(params, duration), expected, rtol=1e-6, atol=1e-12)


def test_gm_pulse_charge_lands_on_the_filter():
    params = nominal()
    start = loop.LoopState(v_ctrl=params.vmid_v, v_c1=params.vmid_v, phase=0.3)
    after, record = loop.Loop(params).step(start)
    charge = params.c1_f * (after.v_c1 - start.v_c1) + params.c2_f * (after.v_ctrl - start.v_ctrl)
    assert record.sampled_v == pytest.approx(0.2 * np.sin(0.3))
    assert charge == pytest.approx(params.gm_s * record.sampled_v * params.tp_s, rel=1e-9)


def test_zero_error_stays_zero():
    _, errors = loop.lock_run(nominal(), phase0_deg=0, dv_ctrl=0, cycles=30)
    assert np.max(np.abs(errors)) < 1e-18


def test_a_late_reference_starts_the_ring_early():
    _, errors = loop.lock_run(nominal(), phase0_deg=90, dv_ctrl=0, cycles=2)
    assert errors[0] == pytest.approx(-QUARTER_CYCLE_S)


@pytest.mark.parametrize("phase0_deg", [-30, 30])
def test_the_loop_pulls_the_error_in(phase0_deg):
    _, errors = loop.lock_run(nominal(), phase0_deg=phase0_deg, dv_ctrl=0, cycles=4)
    assert np.all(np.abs(np.diff(errors)) > 0)
    assert np.all(np.abs(errors[1:]) < np.abs(errors[:-1]))
    assert np.all(np.sign(errors) == np.sign(errors[0]))


def test_model_errors_read_back_through_the_measurement():
    times, errors = loop.lock_run(nominal(), cycles=60)
    period = 1 / nominal().f_out
    ring = np.sort(np.concatenate([times + 40e-12 + errors + shift * period for shift in (-1, 0, 1)]))
    _, measured = measure.phase_error(times, ring, period)
    # the model still carries the slow C1 tail at the end, which the measurement takes as settled
    assert np.allclose(measured, errors - np.mean(errors[-12:]), atol=1e-15)
    assert abs(np.mean(errors[-12:])) < 3e-12


def test_lock_from_a_quarter_cycle_at_nominal_gain():
    lock = loop.lock_ns(nominal())
    assert 40 < lock < 100


@pytest.mark.parametrize("factor", [0.65, 1.6])
@pytest.mark.parametrize("phase0_deg, dv_ctrl", [(90, 0.01), (90, -0.01), (-90, 0.01), (-90, -0.01)])
def test_lock_over_the_gain_spread(factor, phase0_deg, dv_ctrl):
    assert loop.lock_ns(scaled(factor), phase0_deg, dv_ctrl) < 104


def test_double_gm_doubles_the_first_correction():
    corrections = []
    for factor in (1, 2):
        _, errors = loop.lock_run(scaled(factor), phase0_deg=5, dv_ctrl=0, cycles=2)
        corrections.append(errors[1] - errors[0])
    assert corrections[1] / corrections[0] == pytest.approx(2.0, rel=0.01)


def test_whole_filter_high_is_slow_to_pull_in():
    assert 600 < loop.pull_in(nominal()) < 20000


def test_frequency_acquisition_hands_off_and_locks():
    table = ((3.60e9, 3.78e9, 3.95e9), (3.85e9, 4.08e9, 4.30e9))
    params = replace(nominal(), band_table_hz=table)
    result = loop.acquire(params, band=1, phase0_deg=90)
    assert result["handoff_ns"] < result["lock_ns"] < 2000
    assert result["state"].v_c1 == pytest.approx(params.v_lock(1), abs=1e-3)


# parameters

@pytest.mark.parametrize("change", [
    {"r1_ohm": -10e3}, {"c1_f": 0.0}, {"c2_f": -1e-12}, {"gm_s": float("nan")}, {"kvco_hz_per_v": 0},
    {"n": 15}, {"tp_s": 4e-9}, {"dead_zone_locked_s": -1e-12}, {"band_table_hz": ((1e9, 2e9),)},
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ValueError):
        LoopParams(**change)


def test_from_blocks_scales_the_passives():
    params = from_blocks({"rfactor": 1.2, "cfactor": 0.8, "gm_s": 30e-6})
    assert params.r1_ohm == pytest.approx(12e3)
    assert params.c1_f == pytest.approx(48e-12)
    assert params.c2_f == pytest.approx(0.4e-12)
    assert params.gm_s == pytest.approx(30e-6)


@pytest.mark.parametrize("figures", [None, {"gm": 25e-6}, {"gm_s": "fast"}, {"c1_f": 0}])
def test_from_blocks_with_garbled_figures_raises(figures):
    with pytest.raises(ValueError):
        from_blocks(figures)


# the loop at N + alpha

def test_response_is_the_closed_loop_of_the_control_model():
    offsets = np.array([1e4, 1e6, 8e6, 3e7, 1.2e8])
    assert np.allclose(linear.response(nominal(), offsets), noise.transfer(nominal(), offsets), rtol=1e-9)
    assert abs(linear.response(nominal(), [1e3])[0]) == pytest.approx(1.0, abs=1e-4)
    # two decades past the bandwidth the loop falls as its one pole of the ring, and more
    assert abs(linear.response(nominal(), [800e6])[0]) < 0.02


def typical_chip():
    figures = json.loads((Path(__file__).resolve().parent / "cases/logic_tt.json").read_text())
    return chip_model.from_figures(figures)


def test_lock_params_at_an_integer_divide_are_the_gain_rules_own():
    chip = typical_chip()
    ours = linear.lock_params(chip, 3, 16, 3 / 8)
    theirs = gain.loop_params(chip, 3, 16, 3 / 8)
    for name in ("kpd_v", "gm_s", "kvco_hz_per_v", "vmid_v"):
        assert getattr(ours, name) == pytest.approx(getattr(theirs, name), rel=1e-12)


def test_lock_params_follow_the_divide_and_the_gm_fraction():
    chip = typical_chip()
    low, high = linear.lock_params(chip, 3, 15.25, 3 / 8), linear.lock_params(chip, 3, 16.75, 3 / 8)
    # a higher N + alpha needs a higher vctrl in the same band
    assert high.vmid_v > low.vmid_v
    assert linear.lock_params(chip, 3, 15.25, 6 / 8).gm_s == pytest.approx(2 * low.gm_s)


@pytest.mark.parametrize("band, divide, fraction", [(3, 21.0, 0.5), (3, 11.5, 0.5), (0, 16.5, 0.5), (3, 16.5, 0.0),
                                                    (3, 16.5, float("nan"))])
def test_lock_params_refuse_what_no_band_or_gain_gives(band, divide, fraction):
    with pytest.raises(ValueError):
        linear.lock_params(typical_chip(), band, divide, fraction)
