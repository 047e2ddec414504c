import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import near_margin  # noqa: E402


# margin

def test_margin_is_the_distance_to_the_nearer_edge():
    assert near_margin.margin(0.100, -0.080, 0.030) == pytest.approx(0.070)
    assert near_margin.margin(0.100, -0.080, -0.030) == pytest.approx(0.050)


def test_margin_catches_a_swapped_offset_sign_and_a_half_width():
    value = near_margin.margin(0.110, -0.090, 0.040)
    assert value == pytest.approx(0.070)
    assert value != pytest.approx(near_margin.margin(0.110, -0.090, -0.040))
    assert value != pytest.approx((0.110 - 0.040) / 2)


def test_margin_outside_the_window_is_negative():
    assert near_margin.margin(0.100, -0.100, 0.120) == pytest.approx(-0.020)
    assert near_margin.margin(0.100, -0.100, -0.130) == pytest.approx(-0.030)


@pytest.mark.parametrize("upper, lower, offset", [
    (0.1, 0.1, 0.0), (-0.1, 0.1, 0.0), (None, -0.1, 0.0), (0.1, -0.1, "x"), (0.1, -0.1, math.nan)])
def test_margin_refuses_a_missing_garbled_or_empty_window(upper, lower, offset):
    with pytest.raises(ValueError):
        near_margin.margin(upper, lower, offset)


# worst of the seeds

def test_worst_margin_picks_the_smallest_in_both_orders():
    assert near_margin.worst_margin([4, 7, 9], [0.080, 0.020, 0.050]) == (7, pytest.approx(0.020))
    assert near_margin.worst_margin([9, 7, 4], [0.050, 0.020, 0.080]) == (7, pytest.approx(0.020))
    assert near_margin.worst_margin([1, 2], [0.030, -0.010]) == (2, pytest.approx(-0.010))
    assert near_margin.worst_margin([2, 1], [-0.010, 0.030]) == (2, pytest.approx(-0.010))


@pytest.mark.parametrize("seeds, margins", [([1, 2], [0.01]), ([], []), ([1], [None]), ([1, 2], [0.01, math.nan]),
                                            ([1], ["garbled"])])
def test_worst_margin_refuses_missing_or_garbled_margins(seeds, margins):
    with pytest.raises(ValueError):
        near_margin.worst_margin(seeds, margins)


# gm's zero of charge

HELD = np.array(near_margin.GM_HELD)


def test_charge_zero_of_a_line_is_its_offset():
    assert near_margin.charge_zero(HELD, 3e-15 * (HELD - 0.037)) == pytest.approx(0.037, abs=1e-9)
    assert near_margin.charge_zero(HELD, 3e-15 * (HELD + 0.081)) == pytest.approx(-0.081, abs=1e-9)


def test_charge_zero_follows_a_falling_characteristic_and_compression():
    charges = -5e-15 * np.tanh((HELD - 0.012) / 0.4)
    assert near_margin.charge_zero(HELD, charges) == pytest.approx(0.012, abs=2e-4)


def test_charge_zero_far_from_the_middle_of_the_sweep():
    assert near_margin.charge_zero(HELD, 4e-15 * np.tanh((HELD + 0.232) / 0.5)) == pytest.approx(-0.232, abs=5e-4)


def test_charge_zero_through_few_points():
    assert near_margin.charge_zero([-0.1, 0.1], [-1e-15, 3e-15]) == pytest.approx(-0.05)


@pytest.mark.parametrize("held, charges", [
    (HELD, 1e-15 * (HELD + 0.5)),
    (HELD, 1e-15 * np.array([1, -1, 1, -1, 1, -1, 1])),
    (HELD[::-1], 1e-15 * HELD),
    (HELD, 1e-15 * HELD[:-1]),
    (HELD, [-1e-15, None, 0, 0, 0, 1e-15, 2e-15]),
    (HELD, 1e-15 * np.array([-3, -2, -1, math.nan, 1, 2, 3])),
    ([0.0], [1e-15]),
])
def test_charge_zero_refuses_no_crossing_several_or_garbled_input(held, charges):
    with pytest.raises(ValueError):
        near_margin.charge_zero(held, charges)


def test_cycle_charges_integrate_each_cycle():
    time = np.linspace(0, 12e-9, 12001)
    current = np.where(time < 4e-9, 1e-6, np.where(time < 8e-9, -2e-6, 0.0))
    charges = near_margin.cycle_charges(time, current, [0.0, 4e-9], 4e-9)
    assert charges == pytest.approx([4e-15, -8e-15], rel=1e-3)
    with pytest.raises(near_margin.spice.SimulationError):
        near_margin.cycle_charges(time, current, [10e-9], 4e-9)


# window sweep

def test_bracket_gives_the_step_where_near_falls():
    values = [0.0, 0.04, 0.08, 0.12, 0.16]
    assert near_margin.bracket(values, np.array([True, True, False, False, False])) == (0.04, 0.08)
    assert near_margin.bracket(values, np.array([True, False, False, False, False])) == (0.0, 0.04)


def test_bracket_passes_over_the_far_edge_of_the_window():
    values = [-0.3, -0.22, -0.14, -0.06, 0.02, 0.1, 0.18]
    assert near_margin.bracket(values, np.array([False, False, True, True, True, False, False])) == (0.02, 0.1)
    assert near_margin.bracket(values, np.array([False, False, False, False, True, True, False])) == (0.1, 0.18)


@pytest.mark.parametrize("near", [[False] * 5, [True] * 5, [True, False, True, False, False],
                                  [False, True, False, True, False], [1, 1, 0, 0, 0], [True, False]])
def test_bracket_refuses_no_fall_two_falls_or_garbled_decisions(near):
    with pytest.raises(ValueError):
        near_margin.bracket([0.0, 0.04, 0.08, 0.12, 0.16], np.array(near))


def test_window_deck_sweeps_the_lower_edge_on_swapped_inputs(tmp_path):
    deck = near_margin.window_deck(tmp_path, 3, [0.10, 0.12], [0.08, 0.09])
    assert "xupper hpu hnu hqp hqn" in deck and "xlower hpl hnl hqp hqn" in deck
    assert "rsupperp supperp hpu" in deck and "rslowerp slowerp hnl" in deck
    assert deck.count("window_seed3") == 3
    with pytest.raises(ValueError):
        near_margin.window_deck(tmp_path, 3, [0.1, 0.12], [0.08])


def test_seeds_draw_gm_then_the_window_and_differ():
    first, names = near_margin.blocks(1)
    again, _ = near_margin.blocks(1)
    other, _ = near_margin.blocks(2)
    assert first == again and first != other
    assert names == {"gm": "gm_seed1", "window": "window_seed1"}
    assert first.index(".subckt gm_seed1") < first.index(".subckt window_seed1")
    assert "delvtrand=" in first.split(".subckt window_seed1")[1]


# noise and chance

def test_noise_sigma_is_the_jitter_times_the_slope_with_kt_over_c():
    slope = 2 * math.pi * 4e9 * 0.28
    kt_c = 2 * near_margin.BOLTZMANN * 300.0 / 3.5e-15
    value = near_margin.noise_sigma(1.2e-12, 0.28, 4e9, 3.5e-15, 300.0 - 273.15)
    assert value == pytest.approx(math.sqrt((slope * 1.2e-12) ** 2 + kt_c))
    assert 8.3e-3 < value < 8.6e-3
    with pytest.raises(ValueError):
        near_margin.noise_sigma(-1e-12, 0.28, 4e9, 3.5e-15, 25)
    with pytest.raises(ValueError):
        near_margin.noise_sigma(None, 0.28, 4e9, 3.5e-15, 25)


def test_drop_chance_over_the_lock_count():
    assert near_margin.drop_chance(6.0) == pytest.approx(256 * 9.8659e-10, rel=1e-3)
    assert near_margin.drop_chance(3.0) == pytest.approx(256 * 1.3499e-3, rel=1e-3)
    assert near_margin.drop_chance(-1.0) == 1.0
    with pytest.raises(ValueError):
        near_margin.drop_chance("x")


def test_an_unknown_corner_has_no_noise_estimate():
    with pytest.raises(ValueError):
        near_margin.corner_noise("nokit")


# threshold ladder

def test_ladder_puts_rp_and_rn_a_window_apart():
    levels = near_margin.ladder_levels(near_margin.source_text(), 0.7)
    assert levels["rp"] - levels["rn"] == pytest.approx(0.104, abs=1e-6)
    assert levels["rp"] == levels["t8"] and levels["rn"] == levels["b8"]
    assert levels["t10"] > levels["t6"] > levels["b6"] > levels["b10"]
    twelve = near_margin.ladder_levels(near_margin.source_text(), 0.7, divide=12)
    assert twelve["rp"] - twelve["rn"] == pytest.approx(0.078, abs=1e-6)


LADDER = """.subckt window a b vdd vss
Rtop vdd t1 {3k*rfactor}
Rmid t1 t2 {2k*rfactor}
Rbottom t2 vss {5k*rfactor}
Nselp4 t1 s rp vdd pmos_lvt nfin=1
Nseln4 t2 s rn vdd pmos_lvt nfin=1
.ends
"""


def test_ladder_levels_of_a_known_chain():
    levels = near_margin.ladder_levels(LADDER, 1.0, divide=8)
    assert levels == {"t1": pytest.approx(0.7), "t2": pytest.approx(0.5), "rp": pytest.approx(0.7),
                      "rn": pytest.approx(0.5)}


def test_ladder_refuses_a_branch_a_missing_tap_or_a_garbled_value():
    with pytest.raises(ValueError):
        near_margin.ladder_levels(LADDER.replace(".ends", "Rshunt t1 vss 1k\n.ends"), 1.0, divide=8)
    with pytest.raises(ValueError):
        near_margin.ladder_levels(LADDER, 1.0, divide=16)
    with pytest.raises(ValueError):
        near_margin.ladder_levels(LADDER.replace("{2k*rfactor}", "{two*rfactor}"), 1.0, divide=8)


def test_gm_deck_takes_the_step_of_its_setting(tmp_path):
    assert "0 5e-12 uic" in near_margin.gm_deck(tmp_path, 1, 2)
    deck = near_margin.gm_deck(tmp_path, 1, 2, max_step=2e-12, gear=True)
    assert "0 2e-12 uic" in deck and "method=gear" in deck
    assert "xgm hp hn pulse g0 g1 g2 out vdd 0 bn gm_seed1" in deck
    assert "vtrim1 trimsource1 0 {vdd}" in deck and "vtrim0 trimsource0 0 {0}" in deck
