import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fll  # noqa: E402


# scale pins

def test_scale_bits_put_the_msb_last():
    assert fll.scale_bits(0) == [0, 0, 0, 0]
    assert fll.scale_bits(1) == [1, 0, 0, 0]
    assert fll.scale_bits(8) == [0, 0, 0, 1]
    assert fll.scale_bits(15) == [1, 1, 1, 1]
    assert fll.scale_sources(6, 0.7) == "vs0 s0 0 0.0\nvs1 s1 0 0.7\nvs2 s2 0 0.7\nvs3 s3 0 0.0\n"


@pytest.mark.parametrize("bad", [-1, 16, 2.5, "3", None, True])
def test_scale_bits_refuse_a_code_outside_the_pump(bad):
    with pytest.raises(ValueError):
        fll.scale_bits(bad)


# settled current

def leak_record(level, settle=1e-9, stop=6e-9, step=5e-12):
    """A switching kick that dies away, then a steady current."""
    time = np.arange(0, stop + step / 2, step)
    current = level + 40e-6 * np.exp(-time / 0.2e-9) * np.sin(2 * np.pi * time / 0.1e-9)
    return time, current


def test_settled_current_reads_a_leak_under_the_kick():
    time, current = leak_record(-7e-9)
    assert fll.settled_current(time, current, 4e-9, 6e-9) == pytest.approx(-7e-9, rel=1e-3)
    time, current = leak_record(3e-9)
    assert fll.settled_current(time, current, 4e-9, 6e-9) == pytest.approx(3e-9, rel=1e-3)


@pytest.mark.parametrize("bad", ["nan", "short", "window", "missing"])
def test_settled_current_refuses_garbled_input(bad):
    time, current = leak_record(1e-9)
    start, stop = 4e-9, 6e-9
    if bad == "nan":
        current[-3] = np.nan
    elif bad == "short":
        current = current[:-1]
    elif bad == "window":
        stop = 7e-9
    elif bad == "missing":
        current = None
    with pytest.raises(ValueError):
        fll.settled_current(time, current, start, stop)


# shunt

def test_unshunted_takes_a_linear_shunt_out():
    leak, per_siemens = -36e-12, -0.375
    single, double = leak + per_siemens * 1e-10, leak + per_siemens * 2e-10
    assert fll.unshunted(single, double) == pytest.approx(leak)
    assert fll.unshunted(5e-12, 5e-12) == pytest.approx(5e-12)


@pytest.mark.parametrize("args", [(None, 1e-10), (1e-10, float("nan")), ("leak", 1e-10)])
def test_unshunted_refuses_garbled_readings(args):
    with pytest.raises(ValueError):
        fll.unshunted(*args)


# leakage

def test_worst_leakage_takes_the_net_of_both_outputs():
    # the largest single current cancels against its boost, so it is not the worst
    leaks = {(0, 0.2): (2e-9, 1e-9), (15, 0.55): (-9e-9, 8e-9), (15, 0.375): (-4e-9, -2e-9)}
    assert fll.worst_leakage(leaks) == ((15, 0.375), -4e-9, -2e-9)


def test_worst_leakage_in_either_order_and_sign():
    small, large = ((0, 0.2), (1e-9, 0.5e-9)), ((15, 0.55), (-6e-9, -1e-9))
    assert fll.worst_leakage(dict([small, large]))[0] == (15, 0.55)
    assert fll.worst_leakage(dict([large, small]))[0] == (15, 0.55)
    flipped = ((15, 0.55), (6e-9, 1e-9))
    assert fll.worst_leakage(dict([small, flipped]))[1:] == (6e-9, 1e-9)


@pytest.mark.parametrize("leaks", [{}, {(0, 0.2): (1e-9, float("nan"))}, {(0, 0.2): (1e-9,)},
                                   {(0, 0.2): None}, {(0, 0.2): ("x", 1e-9)}])
def test_worst_leakage_refuses_garbled_cases(leaks):
    with pytest.raises(ValueError):
        fll.worst_leakage(leaks)


# acquire margin

def test_acquire_margin_takes_the_narrower_zone():
    assert fll.acquire_margin(190.0, 180.0, 150.0) == pytest.approx(1.2)
    assert fll.acquire_margin(180.0, 190.0, 150.0) == pytest.approx(1.2)
    assert fll.acquire_margin(300.0, 304.0, 100.0) == pytest.approx(3.0)


@pytest.mark.parametrize("args", [(190.0, 180.0, 0.0), (190.0, 180.0, -150.0), (None, 180.0, 150.0),
                                  (190.0, float("nan"), 150.0), (190.0, 180.0, "wide")])
def test_acquire_margin_refuses_garbled_zones(args):
    with pytest.raises(ValueError):
        fll.acquire_margin(*args)


# code table

def test_code_figures_name_and_sign_each_current():
    figures = fll.code_figures({3: ((24e-6, 144e-6), (-23e-6, -140e-6)), 0: ((6e-6, 36e-6), (-5e-6, -30e-6))})
    assert figures["icp_up_ua_3"] == pytest.approx(24)
    assert figures["icp_dn_ua_3"] == pytest.approx(23)
    assert figures["boost_up_ua_0"] == pytest.approx(36)
    assert figures["boost_dn_ua_0"] == pytest.approx(30)


def test_code_figures_refuse_a_missing_pair():
    with pytest.raises((ValueError, TypeError)):
        fll.code_figures({3: ((24e-6, 144e-6),)})


# long pulse charge

def test_edge_charge_is_what_the_steady_current_does_not_carry():
    figures = {"upq": (1e-9, 2.5e-9), "upq_out_ua": 90.0, "charge_fc": 90e-6 * 1.5e-9 * 1e15 - 4.0}
    assert fll.edge_charge(figures, "upq") == pytest.approx(-4.0)
    figures = {"dnq": (1e-9, 2.5e-9), "dnq_out_ua": -90.0, "charge_fc": -90e-6 * 1.5e-9 * 1e15 + 3.0}
    assert fll.edge_charge(figures, "dnq") == pytest.approx(3.0)


def test_superposed_codes_add_each_bit_to_code_zero():
    base = ((6e-6, 30e-6), (-5e-6, -25e-6))
    currents = {0: base}
    for bit in range(4):
        step = (1 << bit) * 6e-6
        currents[1 << bit] = ((6e-6 + step, 30e-6 + 5 * step), (-5e-6 - step, -25e-6 - 5 * step))
    table = fll.superposed(currents)
    assert table[0][0] == pytest.approx(base[0])
    assert table[0][1] == pytest.approx(base[1])
    assert table[15][0] == pytest.approx((96e-6, 480e-6))
    assert table[5][1] == pytest.approx((-35e-6, -175e-6))
    assert table[10][0][0] > table[5][0][0]


@pytest.mark.parametrize("broken", ["missing", "nan", "shape"])
def test_superposed_codes_refuse_garbled_runs(broken):
    currents = {code: ((1e-6 * (1 + code), 5e-6), (-1e-6, -5e-6)) for code in fll.BIT_CODES}
    if broken == "missing":
        del currents[4]
    elif broken == "nan":
        currents[2] = ((float("nan"), 5e-6), (-1e-6, -5e-6))
    else:
        currents[8] = ((1e-6, 5e-6),)
    with pytest.raises(ValueError):
        fll.superposed(currents)


# kick

def test_kick_ratio_is_the_charge_over_current_times_width():
    # 45 fC from 90 uA over 0.5 ns is the whole pulse; half the charge is half
    assert fll.kick_ratio(45.0, 90.0, 0.5e-9) == pytest.approx(1.0)
    assert fll.kick_ratio(22.5, 90.0, 0.5e-9) == pytest.approx(0.5)
    assert fll.kick_ratio(45.0, 45.0, 0.5e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [(None, 90.0, 0.5e-9), ("x", 90.0, 0.5e-9), (45.0, 0.0, 0.5e-9),
                                 (45.0, 90.0, -1e-9), (45.0, float("nan"), 0.5e-9)])
def test_kick_ratio_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        fll.kick_ratio(*bad)


def test_shunted_takes_the_first_pair_that_converges(tmp_path):
    tried = []

    def run(pair):
        tried.append(pair)
        (tmp_path / "codes.log").write_text(f"run at {pair[0]:g}")
        if pair == fll.SHUNTS[0]:
            raise fll.spice.SimulationError("source stepping failed")
        return pair[0]

    assert fll.shunted(tmp_path, "codes", run) == fll.SHUNTS[1][0]
    assert tried == list(fll.SHUNTS[:2])
    assert (tmp_path / f"codes_{fll.SHUNTS[0][0]:g}.log").read_text() == f"run at {fll.SHUNTS[0][0]:g}"


def test_shunted_returns_at_the_first_pair_and_raises_when_none_converges(tmp_path):
    assert fll.shunted(tmp_path, "idle", lambda pair: pair) == fll.SHUNTS[0]

    def fail(pair):
        raise fll.spice.SimulationError(f"no operating point at {pair[0]:g}")

    with pytest.raises(fll.spice.SimulationError, match=re.escape(f"{fll.SHUNTS[-1][0]:g}")):
        fll.shunted(tmp_path, "idle", fail)


def test_locked_margin_takes_the_narrower_zone_over_the_skew():
    assert fll.locked_margin(500.0, 431.0 * 1.2) == pytest.approx(500.0 / 431.0)
    assert fll.locked_margin(431.0 * 1.2, 500.0) == pytest.approx(500.0 / 431.0)
    assert fll.locked_margin(600.0, 700.0, 300e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("args", [(None, 500.0), (500.0, "wide"), (500.0, 500.0, 0.0), (500.0, 500.0, -1e-12)])
def test_locked_margin_refuses_garbled_input(args):
    with pytest.raises((ValueError, TypeError)):
        fll.locked_margin(*args)


def test_qualified_pulses_counts_each_leg_over_half_the_supply():
    cycles = [dict(upq_peak=0.9, dnq_peak=0.1), dict(upq_peak=0.2, dnq_peak=0.7), dict(upq_peak=0.4, dnq_peak=0.4)]
    assert fll.qualified_pulses(cycles) == 2
    assert fll.qualified_pulses([dict(upq_peak=1.0, dnq_peak=1.0)]) == 2
    assert fll.qualified_pulses([]) == 0


def test_blanked_charge_takes_the_worst_blanked_cycle_over_the_open_one():
    blanked = [dict(charge_fc=0.01, boost_fc=0.05), dict(charge_fc=-0.2, boost_fc=0.0)]
    late = dict(charge_fc=16.0, boost_fc=74.0)
    assert fll.blanked_charge(blanked, late) == pytest.approx((0.2, 90.0, 0.2 / 90.0))
    assert fll.blanked_charge(blanked[::-1], late) == pytest.approx((0.2, 90.0, 0.2 / 90.0))
    # charge and boost add before the magnitude is taken
    assert fll.blanked_charge([dict(charge_fc=0.3, boost_fc=-0.1)], dict(charge_fc=-10.0, boost_fc=-30.0))[2] == \
        pytest.approx(0.2 / 40.0)


def test_blanked_charge_needs_blanked_cycles_and_an_open_late_one():
    with pytest.raises(ValueError):
        fll.blanked_charge([], dict(charge_fc=16.0, boost_fc=74.0))
    with pytest.raises(ValueError):
        fll.blanked_charge([dict(charge_fc=0.0, boost_fc=0.0)], dict(charge_fc=0.0, boost_fc=0.0))
    with pytest.raises(KeyError):
        fll.blanked_charge([dict(charge_fc=0.0)], dict(charge_fc=1.0, boost_fc=0.0))


# bias of the pumps

def deck_lines(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("switches", [False, True])
def test_every_pump_takes_bn_from_the_bias_block(tmp_path, switches):
    pump, _ = fll.pump_deck(tmp_path, [(0, 0, 1, 0.375)] * 2, 0.7)
    static = fll.static_deck(tmp_path, [(0, 0, 1, 0)], 0.7, "op", 1e10, switches)
    for text in (pump, static):
        words = deck_lines(text)
        biases = [line for line in words if line[-1] == "bias"]
        assert len(biases) == 1 and biases[0][3] == "bn"
        pumps = [line for line in words if line[-1] == "cp"]
        assert pumps and all(line[-2] == "bn" for line in pumps)
        # nothing but the bias block drives bn from a supply
        assert not [line for line in words if line[0][0] in "rv" and "bn" in line[1:3]]


def test_measured_pulses_leave_the_settling_cycles_out(monkeypatch, tmp_path):
    seen = {}

    def fake_run(folder, cycles, code=fll.FULL_SCALE):
        seen["cycles"] = cycles
        raise RuntimeError("stop")

    monkeypatch.setattr(fll, "run_pump", fake_run)
    with pytest.raises(RuntimeError):
        fll.measure_pulses(tmp_path)
    assert seen["cycles"][:fll.SETTLE_CYCLES] == [(0, 0, 1, 0.375)] * fll.SETTLE_CYCLES
    assert seen["cycles"][fll.SETTLE_CYCLES][0] == 0 and seen["cycles"][fll.SETTLE_CYCLES + 1][0] == 0.6e-9
