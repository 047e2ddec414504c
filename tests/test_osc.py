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


def test_a_point_deck_runs_only_its_own_vctrl(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_CORNER", "tt")
    whole = osc.deck(tmp_path, 4, 3e9)
    single = osc.deck(tmp_path, 4, 3e9, points=(2,))
    assert whole.count("\ntran ") == 3
    assert single.count("\ntran ") == 1
    assert f"alterparam vc={osc.VCTRL[2]}\n" in single
    assert f"alterparam vc={osc.VCTRL[0]}\n" not in single
    assert "ring_4_2.txt" in single and "ring_4_1.txt" not in single
