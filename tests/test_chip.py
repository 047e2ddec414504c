from dataclasses import replace

import numpy as np
import pytest

from model.chip import LEVEL_HIGH, LEVEL_LOW, LEVEL_MID, Chip, ChipParams, Controls, from_figures
from model.params import nominal

POINTS = (0.2, 0.375, 0.55)
T_REF = 4e-9


def straight(middle, slope=1e9):
    return tuple(middle + slope * (point - 0.375) for point in POINTS)


def params(**changes):
    table = tuple(straight(3e9 + 0.5e9 * band) for band in range(4))
    # the transistor ring leads I by Q, so the held Q difference is negative at the stable crossing
    base = ChipParams(loop=replace(nominal(), kpd_v=0.25), band_table_hz=table, quadrature_sign=-1,
                      near_quadrature_sign=-1, vmid_v=0.375)
    return replace(base, **changes)


def running(**changes):
    values = dict(band=2, m=8, vco_en=True, rstn=True)
    values.update(changes)
    return Controls(**values)


def locked_chip(phase=0.0, **changes):
    chip = Chip(params(**changes), n=16)
    chip.state.v_ctrl = chip.state.v_c1 = 0.375
    chip.state.phase = phase
    chip.release_divider()
    chip.state.lag_s = 0.0
    return chip


def test_frequency_and_slope_of_a_straight_band():
    chip = params()
    assert chip.frequency(2, 0.375) == pytest.approx((4e9, 1e9))
    assert chip.frequency(2, 0.475)[0] == pytest.approx(4.1e9)
    assert chip.frequency(2, 1.0)[0] == pytest.approx(4e9 + 1e9 * (0.65 - 0.375))


def test_a_ring_on_frequency_keeps_its_phase():
    chip = locked_chip()
    for _ in range(20):
        observation = chip.step(running())
    assert abs(observation.error_s) < 1e-18
    assert observation.dclk_hz == pytest.approx(2e9)


@pytest.mark.parametrize("offset_v, sign", [(0.001, -1), (-0.001, 1)])
def test_a_fast_ring_gains_on_the_reference(offset_v, sign):
    chip = locked_chip()
    chip.state.v_ctrl = chip.state.v_c1 = 0.375 + offset_v
    chip.step(running())
    # 1 mV is 1 MHz, so the ring gains or loses 2 pi 1e6 * 4 ns radians a cycle
    assert chip.state.phase == pytest.approx(-sign * -2 * np.pi * 1e6 * T_REF, rel=1e-6)


def test_the_preset_pulls_both_nodes_to_its_level():
    chip = Chip(params(preset_ohm=500.0), n=16)
    for _ in range(100):
        observation = chip.step(running(preset=True, pl=LEVEL_HIGH, rstn=False))
    assert observation.v_ctrl == pytest.approx(0.475, abs=1e-6)
    assert observation.v_c1 == pytest.approx(0.475, abs=1e-6)


@pytest.mark.parametrize("code, level", [(0, 0.175), (LEVEL_LOW, 0.275), (LEVEL_MID, 0.375), (15, 0.55)])
def test_the_fine_levels_step_by_25_mv(code, level):
    assert params().level(code) == pytest.approx(level)


def test_a_measured_level_table_is_used_as_given():
    levels = tuple(0.17 + 0.026 * code for code in range(16))
    assert params(level_v=levels).level(3) == pytest.approx(0.248)


@pytest.mark.parametrize("levels", [(0.2,) * 16, tuple(0.2 + 0.02 * code for code in range(15)),
                                    tuple(0.6 - 0.02 * code for code in range(16))])
def test_garbled_level_tables_raise(levels):
    with pytest.raises(ValueError):
        params(level_v=levels)


@pytest.mark.parametrize("code", [-1, 16, 1.5])
def test_a_level_code_outside_the_table_raises(code):
    with pytest.raises(ValueError):
        params().level(code)


def test_gm_charge_lands_on_the_filter():
    chip = locked_chip(phase=0.3)
    loop = chip.params.loop
    chip.step(running(ss_en=True, g=7))
    charge = loop.c1_f * (chip.state.v_c1 - 0.375) + loop.c2_f * (chip.state.v_ctrl - 0.375)
    assert charge == pytest.approx(loop.gm_s * 0.25 * np.sin(0.3) * loop.tp_s, rel=1e-6)


def test_trim_code_scales_the_gm_charge():
    charges = []
    for code in (1, 3):
        chip = locked_chip(phase=0.3)
        chip.step(running(ss_en=True, g=code))
        loop = chip.params.loop
        charges.append(loop.c1_f * (chip.state.v_c1 - 0.375) + loop.c2_f * (chip.state.v_ctrl - 0.375))
    assert charges[1] / charges[0] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("phase, near", [(0.0, True), (np.pi, False), (0.5, False), (-0.3, True)])
def test_near_needs_a_small_i_and_the_q_sign_of_the_stable_crossing(phase, near):
    # 0.25 sin(0.5) is 120 mV, outside the 104 mV window at N = 16
    assert locked_chip(phase=phase).step(running()).near is near


@pytest.mark.parametrize("ring, window", [(-1, 1), (1, -1)])
def test_a_window_of_the_wrong_q_sense_is_near_only_at_the_unstable_crossing(ring, window):
    assert not locked_chip(quadrature_sign=ring, near_quadrature_sign=window).step(running()).near
    assert locked_chip(phase=np.pi, quadrature_sign=ring, near_quadrature_sign=window).step(running()).near


@pytest.mark.parametrize("name, value", [("quadrature_sign", 0), ("near_quadrature_sign", 2),
                                         ("quadrature_sign", float("nan"))])
def test_a_quadrature_sign_other_than_one_or_minus_one_raises(name, value):
    with pytest.raises(ValueError):
        params(**{name: value})


def test_the_window_follows_the_modulus():
    # 0.25 sin(0.45) is 109 mV: outside 104 mV at N = 16, inside 130 mV at N = 20
    assert not locked_chip(phase=0.45).step(running()).near
    chip = locked_chip(phase=0.45)
    chip.n = 20
    assert chip.step(running(m=10)).near


@pytest.mark.parametrize("lag_s, up, down", [(300e-12, True, False), (-300e-12, False, True), (50e-12, False, False)])
def test_pump_flags_beyond_the_acquire_zone(lag_s, up, down):
    chip = locked_chip()
    chip.state.lag_s = lag_s
    observation = chip.step(running(fll_en=True, dz_sel=False))
    assert (observation.up, observation.down) == (up, down)


def test_a_disabled_pump_still_flags_but_moves_nothing():
    chip = locked_chip()
    chip.state.lag_s = 300e-12
    observation = chip.step(running(fll_en=False, dz_sel=False))
    assert observation.up
    assert observation.v_c1 == pytest.approx(0.375, abs=1e-12)


def test_the_pump_raises_vctrl_for_a_late_divider():
    chip = locked_chip()
    chip.state.lag_s = 300e-12
    observation = chip.step(running(fll_en=True, dz_sel=False, boost_en=True))
    loop = chip.params.loop
    charge = loop.c1_f * (observation.v_c1 - 0.375) + loop.c2_f * (observation.v_ctrl - 0.375)
    width = 300e-12 - loop.dead_zone_acquire_s
    assert charge == pytest.approx(width * chip.params.pump(0) * (1 + loop.boost_ratio), rel=1e-6)


@pytest.mark.parametrize("boost_en, dz_sel, boosted", [(False, False, False), (True, False, True),
                                                     (True, True, False)])
def test_the_boost_runs_only_when_enabled_in_the_acquire_zone(boost_en, dz_sel, boosted):
    chip = locked_chip()
    loop = chip.params.loop
    lag = 300e-12 if not dz_sel else loop.dead_zone_locked_s + 300e-12 - loop.dead_zone_acquire_s
    chip.state.lag_s = lag
    observation = chip.step(running(fll_en=True, dz_sel=dz_sel, boost_en=boost_en))
    charge = loop.c1_f * (observation.v_c1 - 0.375) + loop.c2_f * (observation.v_ctrl - 0.375)
    width = 300e-12 - loop.dead_zone_acquire_s
    ratio = 1 + loop.boost_ratio if boosted else 1.0
    assert charge == pytest.approx(ratio * chip.params.pump(0) * width, rel=1e-6)


def test_the_pump_scale_multiplies_the_pump_charge():
    charges = []
    for code in (0, 3):
        chip = locked_chip()
        chip.state.lag_s = 300e-12
        observation = chip.step(running(fll_en=True, dz_sel=False, boost_en=True, ps=code))
        loop = chip.params.loop
        charges.append(loop.c1_f * (observation.v_c1 - 0.375) + loop.c2_f * (observation.v_ctrl - 0.375))
    assert charges[1] / charges[0] == pytest.approx(4.0, rel=1e-6)


def test_a_measured_pump_table_is_used_as_given():
    pumps = tuple(5e-6 + 7e-6 * code for code in range(16))
    assert params(pump_a=pumps).pump(2) == pytest.approx(19e-6)
    with pytest.raises(ValueError):
        params(pump_a=pumps[:15])
    with pytest.raises(ValueError):
        params().pump(16)


@pytest.mark.parametrize("into, sign", [("leak_ctrl_a", 1), ("leak_c1_a", 1), ("leak_ctrl_a", -1)])
def test_the_idle_pump_leaks_its_current_into_the_filter(into, sign):
    leak = sign * 10e-9
    chip = Chip(params(**{into: leak}), n=16)
    chip.state.v_ctrl = chip.state.v_c1 = 0.375
    chip.release_divider()
    chip.state.lag_s = 0.0
    cycles = 25
    for _ in range(cycles):
        observation = chip.step(running(fll_en=True, dz_sel=True, vco_en=False))
    loop = chip.params.loop
    charge = loop.c1_f * (observation.v_c1 - 0.375) + loop.c2_f * (observation.v_ctrl - 0.375)
    assert charge == pytest.approx(leak * cycles * T_REF, rel=1e-6)


def test_the_timer_trips_after_its_time():
    chip = Chip(params(tp_timer_s=40e-9), n=16)
    trips = [chip.step(running(tp_run=True, rstn=False)).tp_trip for _ in range(12)]
    assert trips.index(True) == 9


def test_a_divider_limit_halves_dclk():
    chip = Chip(params(divider_limit_hz=4.2e9), n=16)
    chip.state.v_ctrl = chip.state.v_c1 = 0.375
    assert chip.step(running(band=3, rstn=False)).dclk_hz == pytest.approx(4.5e9 / 4)
    assert chip.step(running(band=2, rstn=False)).dclk_hz == pytest.approx(4e9 / 2)


def test_a_stopped_ring_gives_no_clock_and_no_error():
    observation = Chip(params(), n=16).step(Controls(m=0))
    assert observation.dclk_hz == 0
    assert np.isnan(observation.error_s)


@pytest.mark.parametrize("table", [((1e9, 2e9),), ((2e9, 1e9, 3e9), (3e9, 4e9, 5e9)), ((1e9, 2e9, -3e9),) * 2])
def test_garbled_band_tables_raise(table):
    with pytest.raises(ValueError):
        params(band_table_hz=table)


def test_a_running_counter_with_no_valid_modulus_raises():
    with pytest.raises(ValueError):
        locked_chip().step(running(m=5))


def test_figures_without_a_band_table_raise():
    with pytest.raises(ValueError):
        from_figures({"kpd_v": 0.25})


@pytest.mark.parametrize("missing", ["quadrature_sign", "near_quadrature_sign"])
def test_figures_without_a_quadrature_sign_raise(missing):
    figures = dict(kpd_v=0.25, band_table_hz=[[3e9, 3.5e9, 4e9], [3.5e9, 4e9, 4.5e9]], quadrature_sign=-1,
                   near_quadrature_sign=-1)
    del figures[missing]
    with pytest.raises(ValueError):
        from_figures(figures)


def pulled(**controls):
    """C1 and vctrl after one pump pulse of 300 ps less the zone and 12 quiet cycles."""
    chip = Chip(params(preset_ohm=500.0), n=16)
    chip.state.v_ctrl = chip.state.v_c1 = 0.375
    chip.release_divider()
    chip.state.lag_s = 300e-12
    first = chip.step(running(pl=LEVEL_MID, fll_en=True, dz_sel=False, **controls))
    for _ in range(12):
        chip.state.lag_s = 0.0
        last = chip.step(running(pl=LEVEL_MID, fll_en=True, dz_sel=False, **controls))
    return first, last


def test_pull_opens_the_vctrl_switch_and_keeps_c1_at_the_level():
    first, last = pulled(preset=True, pull=True)
    both, _ = pulled(preset=True, pull=False)
    _, free = pulled()
    # vctrl moves with the pulse only while its switch is open
    assert first.v_ctrl - 0.375 > 1e-3
    assert abs(both.v_ctrl - 0.375) < 0.5 * (first.v_ctrl - 0.375)
    # C1's switch takes the pulse's charge back, which stays on a free C1
    assert free.v_c1 - 0.375 > 1e-5
    assert abs(last.v_c1 - 0.375) < 0.3 * (free.v_c1 - 0.375)
