import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from obeliq import spice  # noqa: E402


def options(text):
    return [line for line in text.splitlines() if line.startswith(".option")]


def test_a_ring_deck_takes_gear_only_when_asked(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_CORNER", "ff")
    kicks = [(6e-9, "ip"), (7e-9, "tail")]
    charges = {"ip": 1e-16, "tail": 1e-16}
    plain = noise.kick_deck(tmp_path, 4, 0.35, kicks, charges, 8e-9)
    geared = noise.kick_deck(tmp_path, 4, 0.35, kicks, charges, 8e-9, gear=True)
    assert ".option method=gear" not in options(plain)
    assert ".option method=gear" in options(geared)
    assert geared.replace(spice.GEAR, "", 1) == plain


def fake_runs(tmp_path, monkeypatch, logs):
    """spice.run stand-in that writes each log of logs in turn and fails while the log is not DONE."""
    decks = []

    def run(deck, folder, name="run", timeout=None):
        decks.append(deck)
        text = logs[len(decks) - 1]
        (Path(folder) / f"{name}.log").write_text(text)
        if text != spice.DONE:
            raise spice.SimulationError(text)
        return {}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setenv("OBELIQ_CORNER", "ff")
    return decks


def test_a_ring_run_that_stops_on_its_step_runs_again_with_gear(tmp_path, monkeypatch):
    decks = fake_runs(tmp_path, monkeypatch, ["doAnalyses: TRAN:  Timestep too small", spice.DONE])
    noise.run_ring(tmp_path, "kicks", 4, 0.35, [], {}, 8e-9)
    assert len(decks) == 2
    assert spice.GEAR not in decks[0] and spice.GEAR in decks[1]
    assert "Timestep too small" in (tmp_path / "kicks_trap.log").read_text()


def test_a_ring_run_that_fails_otherwise_is_not_rerun(tmp_path, monkeypatch):
    decks = fake_runs(tmp_path, monkeypatch, ["Error: unknown subckt vco", spice.DONE])
    with pytest.raises(spice.SimulationError):
        noise.run_ring(tmp_path, "free", 4, 0.35, [], {}, 8e-9)
    assert len(decks) == 1


def test_a_ring_run_that_stops_with_gear_too_fails(tmp_path, monkeypatch):
    step = "doAnalyses: TRAN:  Timestep too small"
    decks = fake_runs(tmp_path, monkeypatch, [step, step])
    with pytest.raises(spice.SimulationError):
        noise.run_ring(tmp_path, "kicks", 4, 0.35, [], {}, 8e-9)
    assert len(decks) == 2


def test_every_held_node_and_inductor_reads_back_at_its_value(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_CORNER", "tt")
    points = [dict(ip=0.61, **{"in": 0.47}, qp=0.55, qn=0.43), dict(ip=0.44, **{"in": 0.63}, qp=0.49, qn=0.58)]
    deck = noise.noise_deck(tmp_path, 8, 0.375, points, 4e9, readback=True)
    figures = spice.run(deck, tmp_path, "held")
    for index, point in enumerate(points):
        for target in noise.KICK_NODES:
            for node in noise.RING_NODES:
                assert figures[f"v_{index}_{target}_{node}"] == pytest.approx(point[node], abs=1e-6)
                held = noise.OPEN_HENRY if node == target else noise.SHORT_HENRY
                assert figures[f"l_{index}_{target}_{node}"] == pytest.approx(held, rel=1e-6)


def test_a_held_deck_sets_one_parameter_a_line(tmp_path):
    points = [dict(ip=0.61, **{"in": 0.47}, qp=0.55, qn=0.43)]
    deck = noise.noise_deck(tmp_path, 8, 0.375, points, 4e9)
    assert all(line.count("=") == 1 for line in deck.splitlines() if line.startswith("alterparam"))
