import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fll_deadzone  # noqa: E402

SETTLED = {0: 190e-12, 1: 1010e-12}
EARLY = 80e-12
THRESHOLD = 6e-12


class Pump:
    """Pump whose zones are wider over its first cycles; a qualified pulse fires 6 ps past the zone."""

    def __init__(self, early_cycles):
        self.early_cycles = early_cycles
        self.runs = []

    def __call__(self, folder, cycles):
        self.runs.append(list(cycles))
        results = []
        for index, (skew, select, _enable, _level) in enumerate(cycles):
            zone = SETTLED[select] + (EARLY if index < self.early_cycles else 0.0)
            width = abs(skew) - zone
            first = 1e-9 + min(skew, 0.0)
            reset = 1e-9 + max(skew, 0.0) + 0.1e-9
            up, dn = (1e-9, reset), (1e-9 + skew, reset)
            span = (first + zone, first + abs(skew)) if width > 0 else None
            fires = width > THRESHOLD
            results.append({"up": up, "dn": dn,
                            "upq": span if skew > 0 else None, "dnq": span if skew < 0 else None,
                            "upq_peak": float(fires and skew > 0), "dnq_peak": float(fires and skew < 0),
                            "charge_fc": 0.0, "boost_fc": 0.0})
        return results, 0.0


@pytest.fixture
def pump(monkeypatch):
    # corner_run sets the corner in the environment, which the test puts back afterwards
    monkeypatch.setenv("OBELIQ_CORNER", "tt")
    for key in ("OBELIQ_TEMP", "OBELIQ_VDD"):
        monkeypatch.delenv(key, raising=False)
    fake = Pump(early_cycles=len(fll_deadzone.warm_up()))
    monkeypatch.setattr(fll_deadzone.fll, "run_pump", fake)
    return fake


def test_zones_are_taken_after_the_warm_up(pump, tmp_path):
    zones, _ = fll_deadzone.corner_run("tt", tmp_path)
    assert zones[("acquire", "up")] == pytest.approx(190, abs=0.5)
    assert zones[("acquire", "dn")] == pytest.approx(190, abs=0.5)
    assert zones[("locked", "up")] == pytest.approx(1010, abs=0.5)
    assert zones[("locked", "dn")] == pytest.approx(1010, abs=0.5)
    warm = fll_deadzone.warm_up()
    assert all(run[:len(warm)] == warm for run in pump.runs)


def test_every_firing_edge_is_bracketed_and_signed(pump, tmp_path):
    zones, edges = fll_deadzone.corner_run("tt", tmp_path)
    found = fll_deadzone.firing_edges(zones, edges)
    for (mode, side), edge in found.items():
        assert edge is not None, (mode, side)
        assert edge[0] == pytest.approx(zones[(mode, side)] + 5, abs=0.1)
        assert edge[1] == pytest.approx(5)
    up = [figures for (mode, side, _, skew), figures in edges if side == "up"]
    dn = [figures for (mode, side, _, skew), figures in edges if side == "dn"]
    assert not any(fll_deadzone.fired(figures, "dnq") for figures in up)
    assert not any(fll_deadzone.fired(figures, "upq") for figures in dn)


def test_zero_error_closes_each_mode(pump, tmp_path):
    _, edges = fll_deadzone.corner_run("tt", tmp_path)
    zero = [(mode, skew) for (mode, side, _, skew), _ in edges if side == "zero"]
    assert zero == [("acquire", 0.0), ("locked", 0.0)]


def grid(flags, zone=190.0):
    edges = [(("acquire", "up", offset, 0.0), {"upq_peak": float(flag)})
             for offset, flag in zip(fll_deadzone.OFFSETS, flags)]
    return {("acquire", "up"): zone}, edges


@pytest.mark.parametrize("first", range(1, len(fll_deadzone.OFFSETS)))
def test_firing_edge_lies_between_the_last_quiet_and_the_first_firing_step(first):
    flags = [index >= first for index in range(len(fll_deadzone.OFFSETS))]
    edge = fll_deadzone.firing_edges(*grid(flags))[("acquire", "up")]
    expected = 190 + (fll_deadzone.OFFSETS[first - 1] + fll_deadzone.OFFSETS[first]) / 2 * 1e12
    assert edge == pytest.approx((expected, 5))


@pytest.mark.parametrize("flags", [
    [True] * 6, [False] * 6, [False, True, False, True, True, True], [False, False, True, True, True, False]])
def test_an_edge_the_grid_does_not_bracket_is_none(flags):
    assert fll_deadzone.firing_edges(*grid(flags))[("acquire", "up")] is None
