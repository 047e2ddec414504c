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


# idle sweep

def idle_sweep(levels=(0.2, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425, 0.45, 0.475, 0.5, 0.525, 0.55)):
    """Six currents along a sweep of the level, each its own straight line in the level."""
    sweep = np.array(levels)
    return sweep, [(index + 1) * 1e-9 * sweep - index * 1e-10 for index in range(6)]


def test_at_levels_picks_each_level_off_the_sweep():
    sweep, columns = idle_sweep()
    table = fll.at_levels(sweep, columns, (0.2, 0.375, 0.55))
    assert list(table) == [0.2, 0.375, 0.55]
    assert table[0.375] == pytest.approx([0.375e-9, 0.65e-9, 0.925e-9, 1.2e-9, 1.475e-9, 1.75e-9])
    assert table[0.55][5] == pytest.approx(2.8e-9)
    # a sweep point a rounding away from the level still counts
    table = fll.at_levels(sweep + 1e-12, columns, (0.375,))
    assert table[0.375][0] == pytest.approx(0.375e-9)


@pytest.mark.parametrize("bad", ["off the grid", "missing level", "nan", "text"])
def test_at_levels_refuses_a_garbled_sweep(bad):
    sweep, columns = idle_sweep()
    levels = (0.2, 0.375, 0.55)
    if bad == "off the grid":
        levels = (0.2, 0.38, 0.55)
    elif bad == "missing level":
        sweep, columns = sweep[:-1], [column[:-1] for column in columns]
    elif bad == "nan":
        columns[2][7] = np.nan
    else:
        columns[0] = ["leak"] * len(sweep)
    with pytest.raises(ValueError):
        fll.at_levels(sweep, columns, levels)


def test_the_idle_deck_holds_every_output_on_the_swept_level(tmp_path):
    words = deck_lines(fll.static_deck(tmp_path, [(0, 0, 1, 1)] * 2, 0.7, "op", 1e10, switches=True, level=True))
    held = {line[0]: line[1:] for line in words if line[0] in ("vo0", "vb0", "vo1", "vb1", "vfctrl", "vfc1")}
    assert len(held) == 6 and all(nodes[1:] == ["level", "0"] for nodes in held.values())
    assert ["vlevel", "level", "0", "0"] in words
    # the code runs keep their outputs on their own sources
    words = deck_lines(fll.static_deck(tmp_path, [(1, 0, 1, 0)], 0.7, "op", 1e10))
    assert ["vo0", "o0", "0", "0"] in words and not [line for line in words if "level" in line]


def test_run_idle_takes_the_shunt_out_at_each_level(monkeypatch, tmp_path):
    # readings at the shunt pair's conductances G and 2 G: leakage plus 0.3 times G times the level
    shunt = fll.SHUNTS[0]
    leak = [-1e-9, -2e-9, -3e-9, -4e-9, -0.5e-9, 0.25e-9]
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        sweep = np.round(np.arange(0.2, 0.55 + 1e-9, fll.LEVEL_STEP), 6)
        for step, ohms in enumerate(shunt):
            columns = []
            for index, current in enumerate(leak):
                columns += [sweep, current * (1 + index * sweep) + 0.3 * sweep / ohms]
            np.savetxt(Path(folder) / f"idle_{step}.txt", np.column_stack(columns))
        return {}

    monkeypatch.setattr(fll.spice, "run", fake_run)
    monkeypatch.setattr(fll.spice, "corner_value", lambda key: 0.7)
    pumps, switches = fll.run_idle(tmp_path)
    assert len(decks) == 1 and "dc vlevel 0.2 0.55 0.025" in decks[0]
    for level in fll.LEVELS:
        expected = [current * (1 + index * level) for index, current in enumerate(leak)]
        assert pumps[(0, level)] == pytest.approx(expected[0:2], rel=1e-6)
        assert pumps[(15, level)] == pytest.approx(expected[2:4], rel=1e-6)
        assert switches[level] == pytest.approx(expected[4:6], rel=1e-6)


def test_run_idle_refuses_a_sweep_short_of_a_current(monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        sweep = np.round(np.arange(0.2, 0.55 + 1e-9, fll.LEVEL_STEP), 6)
        for step in range(2):
            np.savetxt(Path(folder) / f"idle_{step}.txt", np.column_stack([sweep, sweep] * 5))
        return {}

    monkeypatch.setattr(fll.spice, "run", fake_run)
    monkeypatch.setattr(fll.spice, "corner_value", lambda key: 0.7)
    with pytest.raises(fll.spice.SimulationError, match="5 currents"):
        fll.run_idle(tmp_path)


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

    def fake_run(folder, cycles, code=fll.FULL_SCALE, paced=False, first=fll.FIRST_EDGE):
        seen.update(cycles=cycles, paced=paced, first=first)
        raise RuntimeError("stop")

    monkeypatch.setattr(fll, "run_pump", fake_run)
    with pytest.raises(RuntimeError):
        fll.measure_pulses(tmp_path)
    edged = fll.SETTLE_CYCLES - fll.QUIET_CYCLES
    assert 0 < edged < fll.SETTLE_CYCLES
    assert seen["cycles"][:edged] == [(0, 0, 1, 0.375)] * edged
    assert seen["cycles"][edged][0] == 0 and seen["cycles"][edged + 1][0] == 0.6e-9
    # the first measured edge comes where it did after every settling cycle
    assert seen["paced"]
    assert seen["first"] + edged * fll.PERIOD == pytest.approx(fll.FIRST_EDGE + fll.SETTLE_CYCLES * fll.PERIOD)


# paced pulse runs

def test_clock_edges_halve_a_short_gap():
    edges = fll.clock_edges([1e-9, 5e-9, 6e-9])
    assert np.asarray(edges) == pytest.approx(np.array([(1e-9, 3e-9), (5e-9, 5.5e-9), (6e-9, 8e-9)]))


def inside(time, spans):
    return any(start <= time <= end for start, end in spans)


def run_spans(cycles, first=1e-9):
    refs = [first + index * fll.PERIOD for index in range(len(cycles))]
    divs = [ref + cycle[0] for ref, cycle in zip(refs, cycles)]
    changes = [0.0] + [ref - 1e-9 for ref in refs[1:]]
    return refs, divs, fll.pace_spans(refs, divs, cycles, changes)


def test_pace_spans_hold_every_edge_and_leave_the_quiet_time():
    refs, _, spans = run_spans([(0, 0, 1, 0.375)] * 3)
    assert spans[0] == (0.0, fll.PACE_START)
    assert all(end < start for (_, end), (start, _) in zip(spans, spans[1:]))
    for ref in refs:
        for edge in (ref, ref + fll.GM_PULSE[0], ref + sum(fll.GM_PULSE), ref + fll.PERIOD / 2):
            assert inside(edge - fll.PACE_LEAD, spans) and inside(edge + fll.PACE_TAIL / 2, spans)
        assert inside(ref + fll.EDGE + fll.PACE_RESET_TAIL, spans)
        assert not inside(ref + 1.2e-9, spans) and not inside(ref + 3e-9, spans)
    # nothing but the supply's rise before the first edge
    assert not inside(refs[0] - 2 * fll.PACE_LEAD, spans)


@pytest.mark.parametrize("skew", [1.5e-9, -1.5e-9])
def test_pace_spans_run_over_the_whole_skewed_pulse(skew):
    refs, divs, spans = run_spans([(0, 0, 1, 0.375), (skew, 1, 1, 0.375)])
    early, late = sorted((refs[1], divs[1]))
    held = [span for span in spans if span[0] <= early - fll.PACE_LEAD]
    assert held and held[-1][1] >= late + fll.EDGE + fll.PACE_RESET_TAIL
    assert held[-1][0] > refs[0]


def test_pace_spans_take_a_level_change_only_where_a_level_changes():
    same = run_spans([(0, 0, 1, 0.375)] * 2)[2]
    changed = run_spans([(0, 0, 1, 0.375), (0, 1, 1, 0.375)])[2]
    change = 1e-9 + fll.PERIOD - 1e-9
    assert not inside(change + fll.LEVEL_RAMP, same)
    assert inside(change - fll.PACE_LEAD, changed) and inside(change + fll.LEVEL_RAMP + fll.PACE_TAIL, changed)


def test_pace_lines_put_each_phase_on_its_own_capacitor():
    text = fll.pace_lines([(0.0, 400e-12), (1e-9, 2e-9)], 5e-9)
    words = deck_lines(text)
    sources = [line for line in words if line[0].startswith("bpace")]
    caps = [line for line in words if line[0].startswith("cpace")]
    assert len(sources) == len(caps) == fll.PACE_PHASES
    assert sorted(line[1] for line in sources) == sorted(line[1] for line in caps)
    assert all(line[1].startswith("pace") and line[2] == "0" for line in sources + caps)
    envelope = re.search(r"pwl\(time, (.*)\)$", text.splitlines()[0]).group(1).split(", ")
    levels = [float(level) for level in envelope[1::2]]
    times = [float(time.rstrip("p")) for time in envelope[::2]]
    assert levels[:3] == [1, 1, 0] and levels[-2:] == [0, 0]
    assert times == sorted(times) and times[-1] > 5000


@pytest.mark.parametrize("spans", [[], [(1e-9, 0.5e-9)], [(1e-9, 2e-9), (0.5e-9, 0.8e-9)],
                                   [(0.0, 1e-9), (1.01e-9, 2e-9)], [(-1e-9, 1e-9)]])
def test_pace_lines_refuse_garbled_spans(spans):
    with pytest.raises(ValueError):
        fll.pace_lines(spans, 5e-9)


def test_a_paced_deck_steps_longer_and_a_plain_one_as_before(tmp_path):
    cycles = [(0, 0, 1, 0.375)] * 2
    plain, bounds = fll.pump_deck(tmp_path, cycles, 0.7)
    paced, paced_bounds = fll.pump_deck(tmp_path, cycles, 0.7, paced=True)
    assert bounds == paced_bounds
    assert re.search(r"^\.tran 1p \S+ 0 2p uic$", plain, re.M) and "bpace" not in plain
    assert re.search(rf"^\.tran 1p \S+ 0 {fll.PACED_STEP_PS}p uic$", paced, re.M)
    assert paced.count("bpace") == fll.PACE_PHASES


def source_points(text, after):
    points = {}
    for words in deck_lines(text):
        if words[0] in ("vref", "vdiv", "vdz", "ven", "vkick", "vpulse"):
            values = " ".join(words[3:])[4:-1].split()
            points[words[0]] = [pair for pair in zip(values[::2], values[1::2]) if float(pair[0]) > after]
    return points


def test_a_later_first_edge_keeps_the_measured_edges(tmp_path):
    measured = [(0.6e-9, 0, 1, 0.375), (fll.RING_PERIOD, 1, 0, 0.375)] * 16
    full, full_bounds = fll.pump_deck(tmp_path, fll.SETTLING + measured, 0.7)
    edged = fll.SETTLE_CYCLES - fll.QUIET_CYCLES
    late, late_bounds = fll.pump_deck(tmp_path, fll.SETTLING[:edged] + measured, 0.7, paced=True,
                                      first=fll.FIRST_EDGE + fll.QUIET_CYCLES * fll.PERIOD)
    start = fll.FIRST_EDGE + fll.SETTLE_CYCLES * fll.PERIOD - 0.5e-9
    assert source_points(full, start) == source_points(late, start)
    assert len(source_points(full, start)["vdiv"]) == 4 * len(measured)
    assert late_bounds[-len(measured):] == pytest.approx(full_bounds[-len(measured):], abs=1e-15)


def test_late_edges_keep_their_skew_to_the_femtosecond(tmp_path):
    cycles = [(0, 0, 1, 0.375)] * 30 + [(fll.RING_PERIOD, 0, 0, 0.375), (-fll.PARKED, 1, 1, 0.375)]
    deck, _ = fll.pump_deck(tmp_path, cycles, 0.7)
    points = source_points(deck, 100e-9)
    refs = [float(time) for time, level in points["vref"][0::4]]
    divs = [float(time) for time, level in points["vdiv"][0::4]]
    assert refs[-2] > 100e-9
    assert divs[-2] - refs[-2] == pytest.approx(fll.RING_PERIOD, abs=1e-15)
    assert divs[-1] - refs[-1] == pytest.approx(-fll.PARKED, abs=1e-15)


def pump_columns(folder, stop):
    time = np.arange(0, stop, 1e-12)
    columns = np.zeros((len(time), 15))
    columns[:, ::2] = time[:, None]
    np.savetxt(folder / "pump.txt", columns)


def test_a_paced_run_that_stops_on_its_step_runs_again_plain(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name="run", timeout=None):
        decks.append(deck)
        if "bpace" in deck:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5e-08\n")
            raise fll.spice.SimulationError("ngspice: timestep too small")
        pump_columns(folder, 10e-9)
        return {}

    monkeypatch.setattr(fll.spice, "run", fake_run)
    results, _ = fll.run_pump(tmp_path, [(0, 0, 1, 0.375)] * 2, paced=True)
    assert len(results) == 2 and len(decks) == 2
    assert "bpace" in decks[0] and "bpace" not in decks[1]
    assert (tmp_path / "pump_paced.log").exists()


def test_a_paced_run_raises_any_other_failure(monkeypatch, tmp_path):
    def fake_run(deck, folder, name="run", timeout=None):
        (folder / f"{name}.log").write_text("Error: unknown subckt cp\n")
        raise fll.spice.SimulationError("ngspice: unknown subckt")

    monkeypatch.setattr(fll.spice, "run", fake_run)
    with pytest.raises(fll.spice.SimulationError):
        fll.run_pump(tmp_path, [(0, 0, 1, 0.375)] * 2, paced=True)
