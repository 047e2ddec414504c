import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import svmodel  # noqa: E402
from model.sv import figures  # noqa: E402

T_REF = 4e-9


def trace_text(errors, runs, codes=(3, 2, 3, 161), ending="end"):
    lines = ["obeliq svmodel trace", f"t_ref_s {T_REF:.9e}"]
    lines += [f"cycle {k} {0 if math.isnan(error) else 1} {0.0 if math.isnan(error) else error:.9e} 7 0.3 0.3"
              for k, error in enumerate(errors)]
    for kind, n, result, first, end in runs:
        lines += [f"clock {n} {64 * n} 90.0000 -0.0800", f"run {kind} {n} {result} {first} {end}"]
    lines.append("codes " + " ".join(str(code) for code in codes))
    return "\n".join(lines + ([ending] if ending else [])) + "\n"


def settling_errors(lock_cycle, cycles=400, ring_on=20):
    """Ring off, then an error over the 10 ps limit until lock_cycle and 2 ps after it."""
    return [math.nan] * ring_on + [40e-12 if k < lock_cycle else 2e-12 for k in range(ring_on, cycles)]


def write(path, text):
    path.write_text(text)
    return path


# known answers
def test_lock_time_of_a_known_trace(tmp_path):
    path = write(tmp_path / "trace.txt", trace_text(settling_errors(150), [("cold_start", 16, 0, 100, 400)]))
    trace = svmodel.parse_trace(path)
    runs = svmodel.model_runs(trace)
    assert runs[0]["lock_ns"] == pytest.approx(50 * T_REF * 1e9)
    assert trace["codes"] == {"band": 3, "g": 2, "ps": 3, "tp_count": 161}


def test_a_run_without_lock_has_no_time(tmp_path):
    errors = settling_errors(390)
    path = write(tmp_path / "trace.txt", trace_text(errors, [("cold_start", 16, 0, 100, 400)]))
    assert svmodel.model_runs(svmodel.parse_trace(path))[0]["lock_ns"] is None
    path = write(tmp_path / "trace.txt", trace_text(settling_errors(150), [("cold_start", 16, -6, 100, 400)]))
    assert svmodel.model_runs(svmodel.parse_trace(path))[0]["lock_ns"] is None


def test_each_run_is_measured_up_to_its_own_end(tmp_path):
    # a later relock's pull-in must not move the cold start's lock
    errors = settling_errors(150) + [60e-12] * 50 + [1e-12] * 150
    runs = [("cold_start", 16, 0, 100, 400), ("relock", 20, 0, 400, 600)]
    runs_measured = svmodel.model_runs(svmodel.parse_trace(write(tmp_path / "trace.txt", trace_text(errors, runs))))
    assert [run["lock_ns"] for run in runs_measured] == pytest.approx([200.0, 200.0])


def reference(times, codes=None):
    kinds = ["cold_start"] + ["relock"] * (len(times) - 1)
    divides = [16, 20, 16][:len(times)]
    return {"runs": [{"kind": kind, "n": n, "lock_ns": time} for kind, n, time in zip(kinds, divides, times)],
            "codes": codes or {"band": 3, "g": 2, "ps": 3, "tp_count": 161}}


def model_side(times, rises=None, quadrature_deg=90.0):
    side = reference(times)
    for run in side["runs"]:
        run["clock"] = {"n": run["n"], "rises": rises or 64 * run["n"], "quadrature_deg": quadrature_deg,
                        "offset_ps": -0.08}
    side["t_ref_s"] = T_REF
    return side


def test_comparison_passes_within_tolerance_and_catches_a_factor_of_two():
    ours = model_side([3212.0, 572.0, 612.0])
    lines, misses = svmodel.compare(ours, reference([3150.0, 560.0, 630.0]))
    assert misses == 0
    assert lines[0] == "cold_start_16_ns = 3212.0, model.chip 3150.0, difference +1.97%"
    assert lines[1].startswith("relock_16_20_ns = 572.0")
    _, misses = svmodel.compare(ours, reference([3212.0, 286.0, 612.0]))
    assert misses == 1
    _, misses = svmodel.compare(ours, reference([3212.0, 572.0, 2 * 612.0]))
    assert misses == 1


def test_comparison_misses_an_unlocked_run_other_codes_or_other_runs():
    ours = model_side([3212.0, 572.0, 612.0])
    assert svmodel.compare(ours, reference([3212.0, None, 612.0]))[1] == 1
    assert svmodel.compare(ours, reference([3212.0, 572.0, 612.0], {"band": 4, "g": 2, "ps": 3, "tp_count": 161}))[1] == 1
    assert svmodel.compare(ours, reference([3212.0, 572.0]))[1] == 1


def test_comparison_misses_a_wrong_output_clock():
    lines, misses = svmodel.compare(model_side([3212.0]), reference([3212.0]))
    assert misses == 0
    assert "clock_16 = 4.0000 GHz, I to Q 90.000 deg, clk_i -0.08 ps behind ref_in" in lines
    assert svmodel.compare(model_side([3212.0], rises=512), reference([3212.0]))[1] == 1
    assert svmodel.compare(model_side([3212.0], quadrature_deg=91.0), reference([3212.0]))[1] == 1


# missing and garbled inputs
GARBLED = {
    "no heading": lambda text: text.split("\n", 1)[1],
    "no end": lambda text: text.replace("\nend\n", "\n"),
    "a word for an error": lambda text: text.replace("cycle 30 1 4.000000000e-11", "cycle 30 1 forty"),
    "an infinite error": lambda text: text.replace("cycle 30 1 4.000000000e-11", "cycle 30 1 inf"),
    "a lost row": lambda text: text.replace("cycle 31 ", "cycle 32 ", 1),
    "no codes": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("codes")) + "\n",
    "no period": lambda text: text.replace("t_ref_s", "period"),
    "an unknown divide": lambda text: text.replace("run cold_start 16", "run cold_start 15"),
    "a run past the trace": lambda text: text.replace("100 400", "100 900"),
    "no output clock": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("clock")) + "\n",
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_a_garbled_trace_raises(tmp_path, change):
    text = trace_text(settling_errors(150), [("cold_start", 16, 0, 100, 400)])
    with pytest.raises(svmodel.TraceError):
        svmodel.parse_trace(write(tmp_path / "trace.txt", change(text)))


def test_a_missing_trace_raises(tmp_path):
    with pytest.raises(svmodel.TraceError, match="missing"):
        svmodel.parse_trace(tmp_path / "trace.txt")


@pytest.mark.parametrize("text", ["", "not json", "[]", '{"runs": []}',
                                  '{"runs": [{"kind": "cold_start", "n": 16, "lock_ns": 3212.0}]}',
                                  '{"runs": [{"kind": "warm", "n": 16, "lock_ns": 3212.0}], '
                                  '"codes": {"band": 3, "g": 2, "ps": 3, "tp_count": 161}}',
                                  '{"runs": [{"kind": "cold_start", "n": 16, "lock_ns": "soon"}], '
                                  '"codes": {"band": 3, "g": 2, "ps": 3, "tp_count": 161}}'])
def test_a_garbled_reference_raises(tmp_path, text):
    with pytest.raises(svmodel.TraceError):
        svmodel.parse_reference(write(tmp_path / "reference.json", text))


def test_a_missing_reference_fails_the_check(tmp_path, capsys):
    assert svmodel.main([str(tmp_path / "build"), "--reference", str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("change", [{"band_table_hz": None}, {"tp_s": float("nan")}, {"kpd_v": -0.2}])
def test_garbled_figures_are_refused(tmp_path, change):
    data = json.loads(svmodel.FIGURES.read_text())
    data.update(change)
    if data["band_table_hz"] is None:
        del data["band_table_hz"]
    path = write(tmp_path / "figures.json", json.dumps(data))
    with pytest.raises((ValueError, TypeError)):
        svmodel.build(tmp_path / "build", path)


def test_the_committed_include_is_generated_from_the_typical_figures():
    params = figures.from_figures(json.loads(svmodel.FIGURES.read_text()))
    generated = figures.include(params, figures.source_name(svmodel.FIGURES))
    assert (ROOT / "model" / "sv" / figures.INCLUDE).read_text() == generated


# the whole check, both sides run
def test_behavioural_model_against_model_chip(tmp_path):
    lines, misses = svmodel.check(tmp_path)
    assert misses == 0, "\n".join(lines)
    assert lines[-1] == "svmodel_misses = 0"
    assert [line.split(" = ")[0] for line in lines[:3]] == ["cold_start_16_ns", "relock_16_20_ns", "relock_20_16_ns"]
