import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import block_figures  # noqa: E402
import fll  # noqa: E402


def idle_cases():
    pumps = {(0, 0.2): (1e-9, 0.5e-9), (15, 0.2): (2e-9, 1e-9), (0, 0.55): (-1e-9, 0.25e-9), (15, 0.55): (3e-9, 1e-9)}
    switches = {0.2: (0.25e-9, 0.5e-9), 0.55: (-0.75e-9, -1.5e-9)}
    return pumps, switches


def bit_currents():
    return {code: ((1e-6 * (1 + code), 5e-6 * (1 + code)), (-1e-6 * (1 + code), -5e-6 * (1 + code)))
            for code in fll.BIT_CODES}


# pump and filter switches together

def test_with_switches_adds_the_level_of_each_case():
    pumps, switches = idle_cases()
    total = fll.with_switches(pumps, switches)
    assert set(total) == set(pumps)
    assert total[(0, 0.2)] == pytest.approx((1.25e-9, 1e-9))
    assert total[(15, 0.2)] == pytest.approx((2.25e-9, 1.5e-9))
    assert total[(0, 0.55)] == pytest.approx((-1.75e-9, -1.25e-9))
    assert total[(15, 0.55)] == pytest.approx((2.25e-9, -0.5e-9))


def test_switches_move_the_worst_case_in_either_order():
    # the pump alone is worst at 0.55 V, where the switches pull against it
    pumps, switches = idle_cases()
    assert fll.worst_leakage(pumps)[0] == (15, 0.55)
    forward = fll.with_switches(pumps, switches)
    backward = fll.with_switches(dict(reversed(list(pumps.items()))), dict(reversed(list(switches.items()))))
    for total in (forward, backward):
        key, out, boost = fll.worst_leakage(total)
        assert key == (15, 0.2)
        assert (out, boost) == pytest.approx((2.25e-9, 1.5e-9))


@pytest.mark.parametrize("broken", ["no level", "extra level", "nan", "none", "single", "text", "scalar", "empty"])
def test_with_switches_refuses_garbled_runs(broken):
    pumps, switches = idle_cases()
    if broken == "no level":
        del switches[0.55]
    elif broken == "extra level":
        switches[0.375] = (0.0, 0.0)
    elif broken == "nan":
        switches[0.2] = (float("nan"), 0.0)
    elif broken == "none":
        pumps[(0, 0.2)] = None
    elif broken == "single":
        switches[0.55] = (1e-9,)
    elif broken == "text":
        pumps[(15, 0.55)] = ("leak", 1e-9)
    elif broken == "scalar":
        switches[0.2] = 1e-9
    else:
        pumps = {}
    with pytest.raises(ValueError):
        fll.with_switches(pumps, switches)


def test_static_figures_hold_the_sum_and_log_both_parts(capsys):
    pumps, switches = idle_cases()
    figures = fll.static_figures(bit_currents(), (pumps, switches))
    assert figures["leak_out_na"] == pytest.approx(2.25)
    assert figures["leak_boost_na"] == pytest.approx(1.5)
    assert figures["cp_leakage_na"] == pytest.approx(3.75)
    assert (figures["leak_worst_code"], figures["leak_worst_mv"]) == (15, 200)
    assert figures["leak_na_15_550"] == pytest.approx(1.75)
    printed = capsys.readouterr().out
    assert "worst at code 15 and 0.200 V: pump +3.000 nA, filter switches +0.750 nA, sum +3.750 nA" in printed
    assert "=" not in printed


def test_the_model_takes_the_sum(monkeypatch, tmp_path):
    pumps, switches = idle_cases()
    pulses = dict(zone_acquire_up_ps=190.0, zone_acquire_dn_ps=180.0, zone_locked_up_ps=400.0,
                  zone_locked_dn_ps=390.0, overlap_ps=140.0, acquire_margin=180.0 / 140.0, kick_fc=40.0,
                  locked_margin=390.0 / 431.0, blanked_flags=2.0, blanked_charge_fc=0.05,
                  unblanked_charge_fc=90.0, blanked_ratio=0.05 / 90.0)
    monkeypatch.setattr(fll, "measure_pulses", lambda folder: dict(pulses))
    monkeypatch.setattr(fll, "run_codes", lambda folder, codes: bit_currents())
    monkeypatch.setattr(fll, "run_idle", lambda folder: (pumps, switches))
    chip, rows = block_figures.fll_figures(tmp_path)
    assert chip["leak_ctrl_a"] == pytest.approx(2.25e-9)
    assert chip["leak_c1_a"] == pytest.approx(1.5e-9)
    assert rows["cp_leakage_na"] == pytest.approx(3.75)
