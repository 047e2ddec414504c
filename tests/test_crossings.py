import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

RANGE = [crossings.Figure("fmin_ghz", high=3.0), crossings.Figure("fmax_ghz", low=5.0),
         crossings.Figure("tp_ns")]


def bench(figures=RANGE, script=None):
    return crossings.Bench("osc", ["true"], figures, script=script)


def outcome(stdout, returncode=0, stderr=""):
    return crossings.Outcome(returncode=returncode, stdout=stdout, stderr=stderr)


def states(rows):
    return {row.figure: (row.value, row.state) for row in rows}


def test_known_figures_are_read_and_judged():
    text = "band 0: f 1.388 GHz\nfmin_ghz = 2.55\nfmax_ghz = 5.17\ntp_ns = 0.5\n"
    rows = crossings.rows_of("ss_cold_low_vdd", bench(), outcome(text))
    assert states(rows) == {"fmin_ghz": (2.55, "pass"), "fmax_ghz": (5.17, "pass"), "tp_ns": (0.5, "measured")}


@pytest.mark.parametrize("low, high, failing", [(3.2, 5.17, "fmin_ghz"), (2.55, 4.9, "fmax_ghz")])
def test_each_limit_fails_on_its_own_side(low, high, failing):
    text = f"fmin_ghz = {low}\nfmax_ghz = {high}\ntp_ns = 0.5\n"
    rows = states(crossings.rows_of("ff_hot_low_vdd", bench(), outcome(text)))
    assert {name for name, (_, state) in rows.items() if state == "fail"} == {failing}


def test_a_missing_figure_is_a_failure():
    rows = states(crossings.rows_of("ss_passives_low", bench(), outcome("fmin_ghz = 2.55\ntp_ns = 0.5\n")))
    assert rows["fmax_ghz"] == (None, "failure")
    assert rows["fmin_ghz"] == (2.55, "pass")


def test_a_garbled_line_fails():
    with pytest.raises(ValueError):
        crossings.parse("fmin_ghz = 2.5 GHz\n", RANGE)
    rows = crossings.rows_of("ss_passives_low", bench(), outcome("fmin_ghz = 2.5 GHz\nfmax_ghz = 5.2\n"))
    assert [(row.figure, row.state) for row in rows] == [("(run)", "failure")]


def test_not_a_number_is_a_failure():
    rows = states(crossings.rows_of("ss_passives_low", bench(), outcome("fmin_ghz = nan\nfmax_ghz = 5.2\ntp_ns = 1\n")))
    assert rows["fmin_ghz"][1] == "failure"


def test_a_crash_is_a_failure_and_keeps_what_was_printed():
    rows = crossings.rows_of("ss_passives_low", bench(),
                             outcome("fmin_ghz = 2.5\n", 1, "Traceback\nSimulationError: no end\n"))
    assert rows[0].figure == "(run)" and rows[0].state == "failure" and "no end" in rows[0].note
    assert states(rows)["fmin_ghz"] == (2.5, "pass")
    assert states(rows)["fmax_ghz"] == (None, "failure")


def test_a_timeout_is_a_failure():
    result = outcome("fmin_ghz = 2.5\nfmax_ghz = 5.2\ntp_ns = 1\n")
    result.timed_out = True
    rows = crossings.rows_of("ss_passives_low", bench(), result)
    assert rows[0].state == "failure" and "timed out" in rows[0].note


def test_a_bench_not_built_is_a_failure(tmp_path):
    script = tmp_path / "ring_start.py"
    result = crossings.run_bench(tmp_path, "ss_passives_low", bench(script=script), timeout=10)
    rows = crossings.rows_of("ss_passives_low", bench(script=script), result)
    assert [(row.figure, row.state, row.note) for row in rows] == [("(run)", "failure", "not built")]


def test_repeated_figures_take_their_labels_and_count():
    figure = crossings.Figure("bandwidth_mhz", low=5, high=15, count=3, labels=("N=12", "N=16", "N=20"))
    text = "bandwidth_mhz = 11.9\nbandwidth_mhz = 4.2\nbandwidth_mhz = 7.4\n"
    rows = states(crossings.rows_of("ff_passives_high", bench([figure]), outcome(text)))
    assert rows == {"bandwidth_mhz N=12": (11.9, "pass"), "bandwidth_mhz N=16": (4.2, "fail"),
                    "bandwidth_mhz N=20": (7.4, "pass")}
    short = crossings.rows_of("ff_passives_high", bench([figure]), outcome("bandwidth_mhz = 8\n"))
    assert [row.state for row in short] == ["failure"]


def test_equal_limits_need_the_exact_value():
    figure = crossings.Figure("started_band0", low=1, high=1)
    assert crossings.judge(figure, 1.0)[0] == "pass"
    assert crossings.judge(figure, 0.0)[0] == "fail"
    assert crossings.limit_text(figure) == "= 1"


@pytest.mark.parametrize("first, second", [(0.120, 0.045), (0.045, 0.120)])
def test_pair_margin_takes_the_smaller_device(first, second):
    figures = {"vds_a": 0.3, "sat_a": 0.3 - first, "vds_b": 0.25, "sat_b": 0.25 - second}
    assert crossings.pair_margin(figures, "a", "b") == pytest.approx(0.045)


def test_signoff_limits_come_from_the_locked_rows():
    figure = crossings.signoff_figure("osc", "overlap_pct")
    assert (figure.low, figure.high, figure.row) == (30, None, "band_overlap")
    bandwidth = crossings.signoff_figure("model", "bandwidth_mhz")
    assert (bandwidth.low, bandwidth.high) == (5, 15)


def test_the_table_lists_every_row():
    rows = [crossings.Row("ss_cold_low_vdd", "osc", "fmin_ghz", 2.55, "<= 3", "pass"),
            crossings.Row("ss_cold_low_vdd", "ring_start", "(run)", note="not built")]
    lines = crossings.table(rows).splitlines()
    assert len(lines) == 3
    assert lines[1].split()[:6] == ["ss_cold_low_vdd", "osc", "fmin_ghz", "2.55", "<=", "3"]
    assert lines[2].split()[-3:] == ["failure", "not", "built"]


def test_a_selection_runs_only_the_chosen_benches_and_crossings():
    tasks, queue = crossings.selected(["sspd", "model"], ["ff_passives_high", "ss_cold_low_vdd"])
    assert [(crossing, bench.name) for crossing, bench in tasks] == [
        ("ss_cold_low_vdd", "sspd"), ("ff_passives_high", "model"), ("ff_passives_high", "sspd")]
    assert [(crossing, bench.name) for crossing, bench in queue] == [
        ("ff_passives_high", "model"), ("ss_cold_low_vdd", "sspd"), ("ff_passives_high", "sspd")]


def test_no_selection_runs_everything():
    tasks, queue = crossings.selected()
    expected = sum(len(bench.crossings) for bench in crossings.benches())
    assert len(tasks) == len(queue) == expected
    assert queue[-1][1].name == "divider"


@pytest.mark.parametrize("names, places", [(["scope"], None), (None, ["tt_hot"]),
                                           (["model"], ["ss_cold_low_vdd"])])
def test_an_unknown_or_empty_selection_fails(names, places):
    with pytest.raises(ValueError):
        crossings.selected(names, places)
