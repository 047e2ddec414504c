import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402


def options(text):
    return [line for line in text.splitlines() if line.startswith(".option")]


def test_a_band_deck_takes_gear_only_when_asked(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_CORNER", "tt")
    plain = options(osc.deck(tmp_path, 4, 3e9))
    geared = options(osc.deck(tmp_path, 4, 3e9, gear=True))
    assert ".option method=gear" not in plain
    assert geared[-1] == ".option method=gear"
    assert geared[:-1] == plain
