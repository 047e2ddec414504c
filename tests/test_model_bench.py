import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402
from model import chip as chip_model  # noqa: E402
from model import dtc, gain, linear  # noqa: E402
from obeliq import spice  # noqa: E402


def typical_chip():
    return chip_model.from_figures(json.loads((Path(__file__).resolve().parent / "cases/logic_tt.json").read_text()))


def closure_values():
    # the logic closure's own counts at tt
    values = {"tp_count": 161.0}
    for divide, band, kcount, code in ((12, 1, 88, 1), (14, 2, 77, 1), (16, 3, 68, 2), (18, 4, 62, 1), (20, 5, 57, 1)):
        values.update({f"band_{divide}": band, f"kcount_{divide}": kcount, f"gain_code_{divide}": code})
    return values


def test_closure_counts_take_the_logic_counts():
    counts, tp_count = model_bench.closure_counts(closure_values())
    assert counts[16] == (3, 68.0)
    assert counts[12] == (1, 88.0)
    assert tp_count == 161


@pytest.mark.parametrize("missing", ["kcount_18", "band_12", "tp_count"])
def test_closure_counts_refuse_a_missing_count(missing):
    values = closure_values()
    del values[missing]
    with pytest.raises(spice.SimulationError):
        model_bench.closure_counts(values)


def test_fractional_prints_its_figures_and_takes_the_corner_table(monkeypatch, capsys):
    seen = {}

    def figures(chip, counts, tp_count, locked_cycles, report):
        seen.update(table=chip.dtc_delay_s, counts=counts, tp_count=tp_count, locked_cycles=locked_cycles)
        return {"frac_spur_dbc": -41.25, "frac_spur_gain_off_dbc": -38.5, "frac_handoff_cycles": 352,
                "frac_qualified_pulses": 0, "frac_bandwidth_min_mhz": 7.97, "frac_bandwidth_max_mhz": 12.14,
                "frac_peaking_db": 0.3}

    monkeypatch.setattr(model_bench.dtc, "fractional_figures", figures)
    model_bench.fractional(typical_chip(), closure_values(), "ss", locked_cycles=25000)
    printed = spice.figures(capsys.readouterr().out)
    assert printed["frac_spur_dbc"] == pytest.approx(-41.25)
    assert printed["frac_handoff_cycles"] == 352
    assert set(model_bench.FRACTIONAL_FIGURES) <= set(printed)
    assert "frac_spur_gain_off_dbc" not in printed
    assert seen["table"] == dtc.delay_table(dtc.second_cut("ss"))
    assert seen["counts"][20] == (5, 57.0) and seen["tp_count"] == 161


def test_fractional_refuses_a_process_without_dtc_figures():
    with pytest.raises(ValueError):
        model_bench.fractional(typical_chip(), closure_values(), "nokit", locked_cycles=10)


def test_fractional_figures_of_a_short_run():
    # one integer part and two fractions keep this short
    chip = replace(typical_chip(), dtc_delay_s=dtc.delay_table(dtc.first_cut("tt")))
    counts, tp_count = model_bench.closure_counts(closure_values())
    lines = []
    figures = dtc.fractional_figures(chip, counts, tp_count, locked_cycles=50, report=lines.append, fll_divides=(16,),
                                     spur_divides=(16,), spur_fractions=(2 ** -8, 1 - 2 ** -8))
    assert 0 < figures["frac_handoff_cycles"] < chip_model.ACQUIRE_TIMEOUT
    assert figures["frac_qualified_pulses"] == 0
    # the first cut's 1.83 ps bow gives about -42 dBc in band at 4 GHz, and the gain error adds to it
    assert -45 < figures["frac_spur_dbc"] < -38
    assert figures["frac_spur_gain_off_dbc"] > figures["frac_spur_dbc"]
    # the widest case is 16.996 on band 3 with N = 16's code 2, where band 3's K_VCO has risen
    widest = linear.figures(linear.lock_params(chip, 3, 16 + 255 / 256, 3 / gain.CODES))["bandwidth_mhz"]
    assert 5 < figures["frac_bandwidth_min_mhz"] <= figures["frac_bandwidth_max_mhz"]
    assert figures["frac_bandwidth_max_mhz"] == pytest.approx(widest, rel=1e-6)
    assert not any(" = " in line for line in lines)


def test_fractional_leaves_out_a_figure_of_a_case_that_never_locks(monkeypatch, capsys):
    def figures(chip, counts, tp_count, locked_cycles, report):
        return {"frac_spur_dbc": -41.25, "frac_spur_gain_off_dbc": -38.5, "frac_handoff_cycles": float("inf"),
                "frac_qualified_pulses": float("inf"), "frac_bandwidth_min_mhz": 7.97, "frac_bandwidth_max_mhz": 12.14,
                "frac_peaking_db": 0.3}

    monkeypatch.setattr(model_bench.dtc, "fractional_figures", figures)
    model_bench.fractional(typical_chip(), closure_values(), "ss", locked_cycles=25000)
    text = capsys.readouterr().out
    printed = spice.figures(text)
    assert "frac_handoff_cycles" not in printed and "frac_qualified_pulses" not in printed
    assert "inf" not in "".join(line for line in text.splitlines() if "=" in line)
    assert printed["frac_spur_dbc"] == pytest.approx(-41.25)
