import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import runner  # noqa: E402

PASSED = '<testcase classname="test_logic" name="{name}" time="1.0"></testcase>'
FAILED = ('<testcase classname="test_logic" name="{name}" time="1.0">'
          '<failure message="2 failed checks" type="AssertionError">trace</failure></testcase>')


def results_file(folder, cases, failures=0):
    body = "".join(case for case in cases)
    text = (f"<?xml version='1.0' encoding='utf-8'?>\n<testsuites name=\"cocotb tests\">"
            f"<testsuite name=\"test_logic\" errors=\"0\" failures=\"{failures}\" skipped=\"0\" "
            f"tests=\"{len(cases)}\">{body}</testsuite></testsuites>")
    path = folder / "results.xml"
    path.write_text(text)
    return path


def test_one_failure_is_counted_and_named(tmp_path):
    path = results_file(tmp_path, [PASSED.format(name="cold_start/n=12"), FAILED.format(name="dead_gm"),
                                   PASSED.format(name="no_band")], failures=1)
    cases = runner.parse_results(path)
    assert len(cases) == 3
    assert runner.failed_cases(cases) == ["dead_gm"]


def test_an_error_or_a_skip_is_a_failure(tmp_path):
    cases = ['<testcase name="crashed"><error message="x">trace</error></testcase>',
             '<testcase name="skipped"><skipped /></testcase>', PASSED.format(name="apb_bad_address")]
    assert runner.failed_cases(runner.parse_results(results_file(tmp_path, cases))) == ["crashed", "skipped"]


def test_a_missing_results_file_raises(tmp_path):
    with pytest.raises(runner.ResultsError, match="missing"):
        runner.parse_results(tmp_path / "results.xml")


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "not xml at all",
                                  "<testsuites><testsuite name='x'></testsuite></testsuites>",
                                  "<report><testcase name='a' /></report>",
                                  "<testsuites><testsuite><testcase /></testsuite></testsuites>"])
def test_a_garbled_results_file_raises(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(runner.ResultsError):
        runner.parse_results(path)


def test_the_main_entry_fails_on_a_missing_results_file(tmp_path, monkeypatch, capsys):
    def no_results(build_folder, rtl=None):
        runner.parse_results(Path(build_folder) / "test_logic.xml")

    monkeypatch.setattr(runner, "logic", no_results)
    assert runner.main(["logic", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


DELETE = object()


def corner_figures(**changes):
    cold = {str(n): {"ns": 3000.0 + n, "run_ns": 5000.0, "locked": True, "gain_code": n % 8, "band": n - 10,
                     "kcount": 3 * n, "tp_count": 161, "pump_code": n - 9, "level_code": n - 8}
            for n in runner.DIVIDES}
    steps = {"preset": 4.0, "acquire": 196.0, "settle": 480.0, "lock": 1512.0}
    relock = {}
    for lag in runner.RELEASE_LAGS_PS:
        relock[f"16_20_lag{lag}"] = {"ns": 800.0 + lag / 10, "run_ns": 2000.0, "locked": True,
                                     "steps": dict(steps, lock=800.0 + lag / 10)}
        relock[f"20_16_lag{lag}"] = {"ns": 950.0 - lag / 10, "run_ns": 2000.0, "locked": True,
                                     "steps": dict(steps, settle=500.0 - lag / 10)}
    figures = {"cold_start": cold, "relock": relock}
    for path, value in changes.items():
        kind, name, *keys = path.split("__")
        if not keys:
            if value is DELETE:
                del figures[kind][name]
            else:
                figures[kind][name] = value
            continue
        record = figures[kind][name]
        for key in keys[:-1]:
            record = record[key]
        if value is DELETE:
            del record[keys[-1]]
        else:
            record[keys[-1]] = value
    return figures


def test_corner_figures_print_the_worst_and_every_run(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures()))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert lines[:2] == ["cold_start_ns = 3020.0", "relock_ns = 940.0"]
    assert "gain_code_14 = 6" in lines
    assert "band_20 = 10" in lines
    assert "kcount_18 = 54" in lines
    assert "tp_count = 161" in lines
    assert "cold_start_12_ns = 3012.0" in lines
    assert "pump_code_20 = 11" in lines
    assert "level_code_12 = 4" in lines
    for lag in (100, 300, 500, 700):
        assert f"relock_16_20_lag{lag}_ns = {800.0 + lag / 10:.1f}" in lines
        assert f"relock_20_16_lag{lag}_ns = {950.0 - lag / 10:.1f}" in lines

    # the steps are those of the slowest lag of each direction
    assert "relock_16_20_ns = 870.0" in lines
    assert "relock_16_20_lag_ps = 700" in lines
    assert "relock_16_20_preset_ns = 4.0" in lines
    assert "relock_16_20_lock_ns = 870.0" in lines
    assert "relock_20_16_ns = 940.0" in lines
    assert "relock_20_16_lag_ps = 100" in lines
    assert "relock_20_16_settle_ns = 490.0" in lines
    assert "relock_20_16_lock_ns = 1512.0" in lines
    assert len([line for line in lines if line.startswith("relock_16_20_settle_ns")]) == 1
    assert not any(line.startswith(("not locked", "not reached", "no prediction")) for line in lines)


@pytest.mark.parametrize("slow, fast", [(990.0, 900.0), (900.0, 990.0)])
def test_the_worst_relock_is_printed_in_either_order(tmp_path, slow, fast):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__16_20_lag300__ns=slow, relock__20_16_lag500__ns=fast,
                                              relock__16_20_lag300__steps__lock=slow,
                                              relock__20_16_lag500__steps__settle=fast - 400.0)))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert lines[1] == "relock_ns = 990.0"
    assert "relock_16_20_lag_ps = 300" in lines and f"relock_16_20_lock_ns = {slow:.1f}" in lines
    if slow > fast:
        assert "relock_20_16_lag_ps = 100" in lines and "relock_20_16_settle_ns = 490.0" in lines
    else:
        assert "relock_20_16_lag_ps = 500" in lines and "relock_20_16_settle_ns = 590.0" in lines


def test_equal_relock_times_take_the_first_lag(tmp_path):
    changes = {f"relock__20_16_lag{lag}__ns": 950.0 for lag in runner.RELEASE_LAGS_PS}
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(**changes)))
    assert "relock_20_16_lag_ps = 100" in runner.corner_lines(runner.parse_corner(path))


def test_a_step_not_taken_gives_the_run_length_and_says_so(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__20_16_lag100__steps__preset=None,
                                              cold_start__20__level_code=None)))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert "relock_20_16_preset_ns = 2000.0" in lines
    assert "relock_20_16_acquire_ns = 196.0" in lines
    assert any(line.startswith("not reached: the preset step of relock 20 to 16 at a first lag of 100 ps")
               for line in lines)
    assert "level_code_20 = -1" in lines
    assert any(line.startswith("no prediction: the counts of N = 20") for line in lines)


def test_a_run_without_lock_gives_its_length_and_says_so(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__20_16_lag500__locked=False,
                                              relock__20_16_lag500__run_ns=24000.0)))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert "relock_ns = 24000.0" in lines
    assert "relock_20_16_lag500_ns = 24000.0" in lines
    assert "relock_20_16_ns = 24000.0" in lines
    assert "relock_20_16_lag_ps = 500" in lines
    assert any(line.startswith("not locked: relock 20 to 16 at a first lag of 500 ps") for line in lines)


def test_missing_corner_results_raise(tmp_path):
    with pytest.raises(runner.ResultsError, match="missing"):
        runner.parse_corner(tmp_path / "corner.json")


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"cold_start": {}, "relock": {}})])
def test_garbled_corner_results_raise(tmp_path, text):
    path = tmp_path / "corner.json"
    path.write_text(text)
    with pytest.raises(runner.ResultsError):
        runner.parse_corner(path)


@pytest.mark.parametrize("change", [{"cold_start__16__ns": "fast"}, {"cold_start__16__ns": float("nan")},
                                    {"relock__16_20_lag100__locked": "yes"}, {"cold_start__20__gain_code": 9},
                                    {"cold_start__12__gain_code": True}, {"cold_start__14__band": 16},
                                    {"cold_start__16__kcount": -1}, {"cold_start__12__tp_count": "161"},
                                    {"cold_start__14__pump_code": 16}, {"cold_start__14__pump_code": None},
                                    {"cold_start__16__pump_code": DELETE}, {"cold_start__16__level_code": DELETE},
                                    {"cold_start__18__level_code": 16}, {"cold_start__18__level_code": "8"},
                                    {"relock__16_20_lag300__steps": DELETE},
                                    {"relock__16_20_lag300__steps": [4.0, 196.0]},
                                    {"relock__20_16_lag700__steps__lock": DELETE},
                                    {"relock__20_16_lag500__steps__settle": "480"},
                                    {"relock__20_16_lag100__steps__acquire": float("inf")},
                                    {"relock__16_20_lag500__steps__extra": 1.0},
                                    {"relock__16_20_lag700__steps__settle": -100.0},
                                    {"relock__16_20_lag500__ns": None}, {"relock__20_16_lag300__run_ns": "2000"},
                                    {"relock__16_20_lag700": DELETE}, {"relock__20_16_lag100": DELETE},
                                    {"relock__20_16_lag300": [950.0]}])
def test_a_corner_record_without_a_figure_raises(tmp_path, change):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(**change)))
    with pytest.raises(runner.ResultsError):
        runner.parse_corner(path)


def test_relocks_under_the_old_names_alone_raise(tmp_path):
    figures = corner_figures()
    figures["relock"] = {"16_20": figures["relock"]["16_20_lag100"], "20_16": figures["relock"]["20_16_lag100"]}
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(runner.ResultsError, match="relock 16 to 20 at a first lag of 100 ps"):
        runner.parse_corner(path)


def test_listed_misses_are_counted_apart_from_failures():
    listed = {"slow_case": "cause"}
    failures, misses = runner.split_misses(["a", "slow_case", "band_sweep/part=3"], listed)
    assert failures == ["a", "band_sweep/part=3"]
    assert misses == ["slow_case"]
    failures, misses = runner.split_misses(["slow_case/n=20", "b"], listed)
    assert (failures, misses) == (["b"], ["slow_case/n=20"])


def test_a_listed_case_that_passes_is_neither_failure_nor_miss():
    assert runner.split_misses(["a"], {"slow_case": "cause"}) == (["a"], [])


def test_a_relock_on_a_failure_path_may_take_its_steps_out_of_order(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__16_20_lag100__locked=False,
                                              relock__16_20_lag100__run_ns=12000.0,
                                              relock__16_20_lag100__steps={"preset": 4308.0, "acquire": 332.0,
                                                                           "settle": 784.0, "lock": None})))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert "relock_ns = 12000.0" in lines


def test_a_step_of_a_relock_on_a_failure_path_is_still_a_time(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__16_20_lag100__locked=False,
                                              relock__16_20_lag100__steps__acquire=-1.0)))
    with pytest.raises(runner.ResultsError):
        runner.parse_corner(path)


def test_a_locked_relock_after_a_recalibration_keeps_its_steps(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner_figures(relock__20_16_lag100__steps={"preset": 4876.0, "acquire": 332.0,
                                                                           "settle": 772.0, "lock": 7200.0})))
    lines = runner.corner_lines(runner.parse_corner(path))
    assert "relock_20_16_lag_ps = 100" in lines and "relock_20_16_preset_ns = 4876.0" in lines
