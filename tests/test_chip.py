import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import chip as chip_model
from model import dtc
from model.chip import (ACQUIRE_TIMEOUT, LEVEL_HIGH, LEVEL_LOW, LEVEL_MID, LOCK_CYCLES, PATH_CYCLES, QUIET_TOP,
                        STEADY_CYCLES, STEADY_TOP, WINDOW_CYCLES, WINDOWS, Chip, ChipParams, Controls, flag_counts,
                        code_divide, even_divide, fraction_controls, fractional_run, from_figures, search_cycles,
                        usable_top)
from model.fraction import FractionPath, divide_word
from model.params import nominal

ROOT = Path(__file__).resolve().parent.parent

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


# fractional divide

G_TEST = 2000
LSB_S = T_REF / G_TEST


def fractional_params(**changes):
    # an ideal DTC of G_TEST steps a reference period
    return params(dtc_delay_s=tuple(code * LSB_S for code in range(256)), **changes)


def fractional_chip(divide, **changes):
    # band 2 runs at N + alpha in the middle of its range
    table = tuple(straight(divide * 250e6 + 0.5e9 * (band - 2)) for band in range(4))
    chip = Chip(fractional_params(band_table_hz=table, **changes), n=16)
    chip.state.v_ctrl = chip.state.v_c1 = 0.375
    chip.release_divider()
    chip.state.lag_s = 0.0
    return chip


def locked_cycles(divide, cycles=1500, codes_of=None):
    """Errors, lags and blanking of a ring started on N + alpha with gm on, the codes from model.fraction."""
    word = divide_word(divide)
    chip = fractional_chip(divide)
    controls = fraction_controls(FractionPath(word, G_TEST))
    codes = fraction_controls(FractionPath(divide_word(codes_of or divide), G_TEST))
    records = []
    for _ in range(cycles):
        m, _, blank = next(controls)
        code = next(codes)[1]
        observation = chip.step(running(m=m, g=3, ss_en=True, word=word, code=code, blank=blank))
        records.append((observation.error_s, observation.pfd_lag_s, blank))
    errors, lags, blanks = (np.array(column) for column in zip(*records[cycles // 2:]))
    return errors, lags, blanks.astype(bool)


@pytest.mark.parametrize("divide", [16 + 2 ** -8, 16.25, 15.5, 14.75])
def test_a_ring_on_n_plus_alpha_stays_locked_and_lags_by_one_period_when_blanked(divide):
    errors, lags, blanks = locked_cycles(divide)
    period = 1 / (divide * 250e6)
    # the dithered codes spread the edge over a few 2 ps steps, and the ring follows well under one
    assert np.std(errors) < 0.5e-12
    assert np.ptp(lags[~blanks]) < 4 * LSB_S
    assert np.mean(lags[blanks]) - np.mean(lags[~blanks]) == pytest.approx(period, abs=LSB_S)
    assert 0.3 < np.mean(blanks) < 0.7


def test_codes_of_the_mirrored_fraction_misplace_the_sampling_edge():
    # the delay must fall by alpha a cycle; one that rises by alpha leaves the sampler half a period off
    errors, _, _ = locked_cycles(16.25, codes_of=16.75)
    assert np.std(errors) > 5e-12


def test_the_dtc_delay_moves_the_sample_later():
    # 30 codes of 2 ps at 4.25 GHz: the sampler sees the ring 0.255 ps * 2 pi * 4.25 GHz * 60 ps past its crossing
    chip = fractional_chip(16.25)
    loop = chip.params.loop
    v_start = chip.state.v_ctrl
    chip.step(running(m=8, g=7, ss_en=True, word=divide_word(16.25), code=30))
    charge = loop.c1_f * (chip.state.v_c1 - v_start) + loop.c2_f * (chip.state.v_ctrl - v_start)
    phase = -2 * np.pi * 16.25 * 250e6 * 30 * LSB_S
    assert charge == pytest.approx(loop.gm_s * 0.25 * np.sin(phase) * loop.tp_s, rel=1e-3)


@pytest.mark.parametrize("code, up", [(0, True), (125, False)])
def test_the_pfd_sees_the_divided_edge_against_the_delayed_edge(code, up):
    # 300 ps of lag less 250 ps of delay leaves 50 ps, inside the 60 ps zone
    chip = fractional_chip(16.25)
    chip.state.lag_s = 300e-12
    observation = chip.step(running(m=8, fll_en=True, word=divide_word(16.25), code=code))
    assert observation.up == up
    assert observation.pfd_lag_s == pytest.approx(300e-12 - code * LSB_S)


def test_blanking_takes_both_pump_legs_and_leaves_their_flags():
    # the pump bench's pfd still raises its qualified flags in a blanked cycle
    for lag in (300e-12, -300e-12):
        chip = fractional_chip(16.25)
        v_c1 = chip.state.v_c1
        chip.state.lag_s = lag
        observation = chip.step(running(m=8, fll_en=True, boost_en=True, word=divide_word(16.25), blank=True))
        assert (observation.up, observation.down) == (lag > 0, lag < 0)
        assert abs(chip.state.v_c1 - v_c1) < 1e-9


def test_the_modulus_sets_the_divided_edge():
    # a ring on 16.25 counting 2 * 9 ring cycles puts its divided edge 1.75 periods later than the reference
    chip = fractional_chip(16.25)
    chip.step(running(m=9, word=divide_word(16.25)))
    assert chip.state.lag_s == pytest.approx(1.75 / (16.25 * 250e6), rel=1e-6)


@pytest.mark.parametrize("change", [dict(code=256), dict(code=-1), dict(m=5), dict(m=11), dict(word=(1 << 16) | 21)])
def test_garbled_fractional_controls_raise(change):
    values = dict(m=8, word=divide_word(16.25))
    values.update(change)
    with pytest.raises(ValueError):
        fractional_chip(16.25).step(running(**values))


def test_the_fractional_mode_needs_a_dtc_table():
    with pytest.raises(ValueError):
        locked_chip().step(running(m=8, word=divide_word(16.25)))


@pytest.mark.parametrize("table", [(1e-12,), (0.0, float("nan"), 2e-12), (2e-12, 1e-12, 0.0), ((0.0, 1e-12),)])
def test_garbled_dtc_tables_raise(table):
    with pytest.raises(ValueError):
        params(dtc_delay_s=table)


def test_a_measured_table_comes_in_through_the_figures():
    figures = dict(kpd_v=0.25, band_table_hz=[[3e9, 3.5e9, 4e9], [3.5e9, 4e9, 4.5e9]], quadrature_sign=-1,
                   near_quadrature_sign=-1, dtc_delay_s=[180e-12, 182.5e-12, 184.1e-12])
    assert from_figures(figures).dtc_delay(2) == pytest.approx(4.1e-12)


def test_fraction_controls_register_the_code_and_lag_of_the_step_before():
    word = divide_word(16.25)
    steps = FractionPath(word, G_TEST).run(6)
    controls = fraction_controls(FractionPath(word, G_TEST))
    taken = [next(controls) for _ in range(6)]
    assert [item[0] for item in taken] == [step.modulus for step in steps]
    assert [item[1:] for item in taken[1:]] == [(step.code, step.lag) for step in steps[:-1]]


# fractional hand-off and lock on the typical corner's figures

CASES = Path(__file__).resolve().parent / "cases"


def typical(process="tt"):
    chip = from_figures(json.loads((CASES / f"logic_{process}.json").read_text()))
    return replace(chip, dtc_delay_s=dtc.delay_table(dtc.first_cut(process)))


def fractional_case(process, divide, locked_cycles, **options):
    chip = typical(process)
    codes = dtc.setting(chip, divide, *dtc.counted(chip))
    run = fractional_run(chip, divide, round(dtc.table_gain(chip.dtc_delay_s)), codes["band"], codes["gain_code"],
                         codes["pump_code"], locked_cycles=locked_cycles, **options)
    return chip, codes, run


@pytest.mark.parametrize("divide", [16 + 2 ** -8, 13.5])
def test_a_fractional_divide_hands_off_and_locks_without_pulses(divide):
    chip, _, run = fractional_case("tt", divide, 600)
    assert WINDOWS * WINDOW_CYCLES <= run.handoff < ACQUIRE_TIMEOUT
    assert run.handoff + LOCK_CYCLES <= run.lock
    assert run.locked_cycles == 600 and run.qualified == 0
    assert run.worst_lag_s < chip.loop.dead_zone_locked_s
    assert run.error_rms_s < 2e-12


@pytest.mark.parametrize("process", ["ss", "tt"])
def test_the_counts_hold_through_the_blanked_run_at_16_and_2_to_the_minus_8(process):
    # path steps 1 to 256 are blanked, and the path starts with the search, so acquire begins inside that run
    chip, codes, run = fractional_case(process, 16 + 2 ** -8, 300)
    last_blanked = 256 + PATH_CYCLES - search_cycles(chip, codes["band"], 16 + 2 ** -8)
    assert 150 < last_blanked < 256
    assert last_blanked + STEADY_CYCLES < run.handoff < ACQUIRE_TIMEOUT
    assert run.acquire_pulses > 10 and run.blanked_flags > 10
    assert run.lock is not None and run.qualified == 0
    assert run.worst_lag_s < 0.6 * chip.loop.dead_zone_locked_s


def test_without_blanking_every_flag_counts_and_the_hand_off_comes_early():
    chip, codes, run = fractional_case("tt", 16 + 2 ** -8, 10, blanking=False)
    assert run.blanked_flags == 0 and run.acquire_pulses > 10
    assert run.handoff < 256 + PATH_CYCLES - search_cycles(chip, codes["band"], 16 + 2 ** -8)


def test_a_blanked_comparison_leaves_the_counts_and_the_polarity():
    last = (True, False)
    assert flag_counts(7, 1, last, False, True, True) == (7, 1, last)
    assert flag_counts(7, 1, last, True, True, True) == (7, 1, last)
    assert flag_counts(7, 1, last, False, True, False) == (0, 0, (False, True))
    assert flag_counts(7, 1, last, True, False, False) == (8, 0, last)
    assert flag_counts(7, 0, last, False, False, False) == (8, 1, last)
    assert flag_counts(STEADY_TOP, QUIET_TOP, last, False, False, False) == (STEADY_TOP, QUIET_TOP, last)
    assert flag_counts(3, 0, (False, False), True, True, False) == (0, 0, (True, True))


def test_the_search_takes_its_windows_and_the_chooser():
    chip = typical()
    top = usable_top(chip)
    band = dtc.setting(chip, 16 + 2 ** -8, *dtc.counted(chip))["band"]
    assert 0 < band < top
    # the fresh window after PRESET_SETTLE, the chooser through the usable bands, and two short windows
    assert search_cycles(chip, band, 16 + 2 ** -8) == 36 + 8 + 4 + top + 2 * 11
    slow = chip.scaled(0.5)
    assert usable_top(slow) == slow.bands - 1
    assert search_cycles(slow, slow.bands - 1, 16) == 36 + 8 + 4 + 15 + 11


# codes at a blanking divide

TYPICAL_BANDS = {12: 1, 14: 2, 16: 3, 18: 4, 20: 5}
SHARED_BANDS = {12: 0, 14: 0, 16: 1, 18: 1, 20: 2}


@pytest.mark.parametrize(("divide", "band", "stored", "even"), [
    (15 + 2 ** -8, 2, TYPICAL_BANDS, 14),  # nearest 16, band of 14
    (17 + 2 ** -8, 3, TYPICAL_BANDS, 16),
    (15 - 2 ** -8, 3, TYPICAL_BANDS, 16),  # nearest 14, band of 16
    (13.5, 4, TYPICAL_BANDS, 18),  # two even divides off
    (15 + 2 ** -8, 3, TYPICAL_BANDS, 16),  # the nearest holds it
    (15 - 2 ** -8, 7, TYPICAL_BANDS, 14),  # nobody holds it: the nearest
    (15, 7, TYPICAL_BANDS, 16),  # nobody, at an odd N: the higher
    (17, 1, SHARED_BANDS, 18),  # 16 and 18 equally near: the higher
    (15 - 2 ** -8, 1, SHARED_BANDS, 16),
    (15 - 2 ** -8, 0, SHARED_BANDS, 14),
    (19 - 2 ** -8, 0, SHARED_BANDS, 14),
    (14, 3, TYPICAL_BANDS, 14),  # an even divide keeps its own codes
    (20, 1, TYPICAL_BANDS, 20),
])
def test_a_blanking_divide_takes_the_codes_of_the_even_divide_holding_its_band(divide, band, stored, even):
    assert code_divide(divide, band, stored) == even


def test_the_nearest_even_divide_is_the_higher_at_an_odd_divide():
    assert [even_divide(value) for value in (12, 13 - 2 ** -16, 13, 14.99, 15, 19 + 2 ** -16, 20)] == [
        12, 12, 14, 14, 16, 20, 20]


@pytest.mark.parametrize(("band", "stored"), [(16, TYPICAL_BANDS), (-1, TYPICAL_BANDS), (True, TYPICAL_BANDS),
                                              (2.0, TYPICAL_BANDS), (2, {12: 1, 14: 2, 16: 3, 18: 4}),
                                              (2, {**TYPICAL_BANDS, 22: 6}), (2, {**TYPICAL_BANDS, 16: 17})])
def test_a_garbled_band_or_table_is_refused(band, stored):
    with pytest.raises(ValueError):
        code_divide(15.5, band, stored)


def test_the_rule_is_the_sequencers():
    text = (ROOT / "rtl/obeliq_sequencer.sv").read_text()
    # the nearest even divide holding the chosen band, the higher one on a tie, else the nearest
    assert "searched_slot = slot_in_use;" in text
    assert "if (level_bands[i] == band_next && distance <= best) begin" in text
    assert "assign search_confirmed = blanking && state == SEARCH && state_next == ACQUIRE;" in text
    assert "g <= gain_codes[3*searched_slot +: 3];" in text


@pytest.mark.parametrize("change", [dict(divide=21.5), dict(divide=11.0), dict(divide=16.0), dict(gain=100),
                                    dict(locked_cycles=0)])
def test_garbled_fractional_runs_raise(change):
    values = dict(divide=16.25, gain=1943, band=3, gain_code=2, pump_code=8, locked_cycles=10)
    values.update(change)
    with pytest.raises(ValueError):
        fractional_run(typical(), **values)


def test_the_sequencer_constants_are_the_rtl_parameters():
    text = (ROOT / "rtl/obeliq_ctrl.sv").read_text() + (ROOT / "rtl/obeliq_sequencer.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"(?:parameter|localparam) int (\w+) = (\d+)", text)}
    for name in ("ACQUIRE_TIMEOUT", "PRESET_SETTLE", "SEARCH_HOLD", "BAND_GAP", "BOOST_HOLD", "HANDOFF_QUIET",
                 "LOCK_CYCLES", "SETTLE_TIMEOUT", "STEADY_CYCLES"):
        assert found[name] == getattr(chip_model, name), name
    assert found["W"] == WINDOW_CYCLES and found["WS"] == chip_model.SHORT_WINDOW_CYCLES
    assert found["BLANK_DELAY"] == chip_model.FLAG_LATENCY
    assert "long_sum = 14'(window_sum) + 14'(run_count1) + 14'(run_count2) + 14'(run_count3)" in text
    # the flags of a blanked comparison are left out and both counts hold
    assert "assign up_counted = up_seen && !blanked;" in text
    assert "assign steady_next = polarity_change ? 5'd0 : (steady == 5'd31 || blanked ? steady : steady + 5'd1);" in text
    assert "assign quiet_next = pulse ? '0 : (quiet == '1 || blanked ? quiet : quiet + 1'b1);" in text


def test_the_lock_gain_ratio_scales_the_charge_at_the_stable_crossing_only():
    phase = 0.01
    charges = {}
    for ratio in (1.0, 1.4):
        chip = locked_chip(phase=phase, lock_gain_ratio=(ratio,) * 5)
        chip.step(running(ss_en=True, g=7))
        loop = chip.params.loop
        charges[ratio] = loop.c1_f * (chip.state.v_c1 - 0.375) + loop.c2_f * (chip.state.v_ctrl - 0.375)
    assert charges[1.4] / charges[1.0] == pytest.approx(1.4, rel=1e-3)
    chip = params(lock_gain_ratio=(1.4,) * 5)
    phases = np.linspace(-np.pi, np.pi, 721)[:-1]
    shape = chip.detector(2, 0.375, 16, phases)
    fundamental = 2 * np.mean(shape * np.sin(phases))
    assert fundamental == pytest.approx(0.25, rel=1e-6)


def test_the_lock_gain_ratio_follows_the_divide():
    chip = params(lock_gain_ratio=(1.1, 1.2, 1.3, 1.4, 1.5))
    assert chip.gain_ratio(16) == pytest.approx(1.3)
    assert chip.gain_ratio(15) == pytest.approx(1.25)
    assert chip.detector_gain(2, 0.375, 20) == pytest.approx(1.5 * 0.25)
    assert params().gain_ratio(14) == 1.0


@pytest.mark.parametrize("ratios", [(1.2,) * 4, (1.2, 1.2, 3.0, 1.2, 1.2), (0.4,) * 5])
def test_a_garbled_lock_gain_ratio_raises(ratios):
    with pytest.raises(ValueError, match="lock_gain_ratio"):
        params(lock_gain_ratio=ratios)
