import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
import wireload  # noqa: E402


def outcome(stdout, returncode=0, stderr=""):
    return crossings.Outcome(returncode=returncode, stdout=stdout, stderr=stderr)


def test_a_row_of_one_corner_holds_only_there():
    rows = wireload.spec_rows()
    assert [limit.row for limit in wireload.limits_at(rows, "loop", "tt")["power_mw"]] == ["power"]
    assert "power_mw" not in wireload.limits_at(rows, "loop", "ss")
    assert sorted(limit.row for limit in wireload.limits_at(rows, "loop", "tt")["lock_ns"]) == ["lock", "lock_tt"]


def test_stretch_rows_gate_nothing():
    limits = wireload.limits_at(wireload.spec_rows(), "model", "tt")["jitter_ps"]
    assert [(limit.row, limit.high) for limit in limits] == [("jitter", 4.0)]


@pytest.mark.parametrize("value, state, margin", [(6.0, "pass", 1.0), (14.0, "pass", 1.0), (4.0, "fail", -1.0),
                                                  (16.5, "fail", -1.5)])
def test_a_band_takes_its_nearer_edge(value, state, margin):
    assert wireload.judge(value, [wireload.Limit("bandwidth", 5, 15)]) == (state, pytest.approx(margin))


def test_the_smaller_margin_of_two_rows_in_both_orders():
    loose, tight = wireload.Limit("lock", high=160), wireload.Limit("lock_tt", high=100)
    assert wireload.judge(90.0, [loose, tight]) == ("pass", pytest.approx(10.0))
    assert wireload.judge(90.0, [tight, loose]) == ("pass", pytest.approx(10.0))
    assert wireload.judge(130.0, [loose, tight]) == ("fail", pytest.approx(-30.0))


def test_no_figure_is_a_failure():
    assert wireload.judge(None, [wireload.Limit("x", high=1)]) == ("failure", None)
    assert wireload.judge(math.nan, [wireload.Limit("x", high=1)]) == ("failure", None)


def test_the_oscillator_runs_first_at_both_temperatures():
    chosen = wireload.runs()
    assert [run.label for run in chosen[:6]] == ["tt_temp_-40", "tt_temp_125", "ss_temp_-40", "ss_temp_125",
                                                 "ff_temp_-40", "ff_temp_125"]
    assert {run.bench for run in chosen[:6]} == {"osc"}
    assert len(chosen) == 15


def test_the_load_and_corner_reach_the_bench():
    env = wireload.environment(wireload.Run("osc", "ss", 125), "0.30f")
    assert (env["OBELIQ_CORNER"], env["OBELIQ_CWIRE"], env["OBELIQ_TEMP"]) == ("ss", "0.30f", "125")
    assert "OBELIQ_TEMP" not in wireload.environment(wireload.Run("iq", "ss"), "0.30f")


def test_each_printed_value_is_judged_with_its_margin():
    limits = {"bandwidth_mhz": [wireload.Limit("bandwidth", 5, 15)], "relock_ns": [wireload.Limit("relock", high=1000)]}
    rows = wireload.rows_of(wireload.Run("model", "tt"), outcome(
        "bandwidth_mhz = 6\nbandwidth_mhz = 16\nrelock_ns = 732\nother = 1\n"), limits)
    found = {row[2]: (row[3], row[6], row[7]) for row in rows}
    assert found["bandwidth_mhz #1"] == (6.0, "pass", pytest.approx(1.0))
    assert found["bandwidth_mhz #2"] == (16.0, "fail", pytest.approx(-1.0))
    assert found["relock_ns"] == (732.0, "pass", pytest.approx(268.0))


def test_a_missing_figure_or_a_garbled_line_fails():
    limits = {"error_deg": [wireload.Limit("iq_error", high=4)]}
    missing = wireload.rows_of(wireload.Run("iq", "tt"), outcome("", 1, "iq: the run stopped"), limits)
    assert [(row[6], row[9]) for row in missing] == [("failure", "exit 1: iq: the run stopped")]
    garbled = wireload.rows_of(wireload.Run("iq", "tt"), outcome("error_deg = two\n"), limits)
    assert [row[6] for row in garbled] == ["failure"]


CASES = Path(__file__).resolve().parent / "cases"


def fake_rows():
    return {"osc.fmin_ghz": [("range_low", None, 3.0, ("tt", "ss", "ff"))],
            "loop.lock_ns": [("lock", None, 160, ("tt", "ss", "ff")), ("lock_tt", None, 100, ("tt",))],
            "model.bandwidth_mhz": [("bandwidth", 5, 15, ("tt", "ss", "ff"))]}


def test_the_reference_is_read_by_place_and_figure():
    found = wireload.reference_figures(CASES / "wireload_values.csv", fake_rows())
    assert found[("osc", "tt_temp_-40")] == {"fmin_ghz": [2.91]}
    assert found[("osc", "ss_temp_125")] == {"fmin_ghz": [2.64]}
    assert found[("loop", "tt")] == {"lock_ns": [64.0]}
    assert found[("loop", "ss")] == {"lock_ns": [48.0]}
    assert found[("model", "ff")] == {"bandwidth_mhz": [6.2, 14.1]}


def test_the_reference_column_and_its_margin():
    reference = wireload.reference_figures(CASES / "wireload_values.csv", fake_rows())
    limits = {"lock_ns": [wireload.Limit("lock", high=160)]}
    rows = wireload.rows_of(wireload.Run("loop", "ss"), outcome("lock_ns = 52\n"), limits, reference)
    assert [(row[3], row[4], row[7], row[8]) for row in rows] == [(52.0, 48.0, pytest.approx(108.0),
                                                                   pytest.approx(112.0))]


@pytest.mark.parametrize("where", ["tt temp=cold", "nokit", "tt temp", "tt_temp_-40"])
def test_a_place_that_cannot_be_read_fails(where):
    with pytest.raises(ValueError):
        wireload.where_label(where)


def test_a_garbled_reference_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nlock,tt,sixty\n")
    with pytest.raises(ValueError):
        wireload.reference_figures(values, fake_rows())
    values.write_text("row,place,figure\nlock,tt,64\n")
    with pytest.raises(ValueError):
        wireload.reference_figures(values, fake_rows())
    values.write_text("row,where,value\nunknown,tt,64\n")
    with pytest.raises(ValueError):
        wireload.reference_figures(values, fake_rows())
    with pytest.raises(OSError):
        wireload.reference_figures(tmp_path / "missing.csv", fake_rows())


def test_a_stored_run_is_read_back_and_a_missing_one_fails(tmp_path):
    run = wireload.Run("iq", "tt")
    folder = tmp_path / "iq" / "tt"
    folder.mkdir(parents=True)
    (folder / "stdout.log").write_text("error_deg = 2.1\n")
    (folder / "stderr.log").write_text("")
    (folder / "exit.txt").write_text("0 240\n")
    stored = wireload.stored(tmp_path, run)
    assert (stored.returncode, stored.seconds, stored.stdout) == (0, 240.0, "error_deg = 2.1\n")
    with pytest.raises(ValueError):
        wireload.stored(tmp_path, wireload.Run("iq", "ss"))
    (folder / "exit.txt").write_text("1 300 abc1234\n")
    assert (wireload.stored(tmp_path, run).returncode, wireload.stored(tmp_path, run).commit) == (1, "abc1234")
    for garbled in ("", "0", "0 240 abc1234 extra\n", "zero 240\n"):
        (folder / "exit.txt").write_text(garbled)
        with pytest.raises(ValueError):
            wireload.stored(tmp_path, run)


def test_the_rst_table_holds_every_row():
    rows = [("loop", "ss", "lock_ns", 52.0, 48.0, "lock at most 160", "pass", 108.0, 112.0, ""),
            ("iq", "tt", "error_deg", None, None, "iq_error at most 4", "failure", None, None, "not printed")]
    text = wireload.rst_table(rows, "0.30f", "abc1234")
    assert text.startswith(".. generated by benches/wireload.py")
    assert "   * - loop\n     - ss\n     - ``lock_ns``\n     - 48\n     - 52\n" in text
    assert wireload.rst_table([("osc", "ss_temp_-40") + rows[0][2:]], "0.30f", "abc1234").count("- ss, -40 °C") == 1
    assert "failure (not printed)" in text
