import re
import pytest

from obeliq import spice


def test_passive_override_replaces_corner_factor():
    text = spice.corner_header("ss", rfactor=0.8, cfactor=0.8, temp=-40)
    assert ".param rfactor=0.8" in text and ".param cfactor=0.8" in text
    assert ".param rfactor=1.2" not in text
    assert ".temp -40" in text


def test_corner_keeps_its_own_factors():
    text = spice.corner_header("ff")
    assert ".param rfactor=0.8" in text and ".param cfactor=0.8" in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.corner_header("nokit")


def test_wrdata_drops_a_repeated_final_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1 0 0.2\n 1e-12 0.3 1e-12 0.4\n 2e-12 0.5 2e-12 0.6\n 2e-12 0.5 2e-12 0.6\n")
    time, (first, second) = spice.wrdata(path)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [0.1, 0.3, 0.5] and list(second) == [0.2, 0.4, 0.6]


def test_wrdata_of_a_wave_running_backwards_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1\n 2e-12 0.3\n 1e-12 0.5\n")
    with pytest.raises(spice.SimulationError):
        spice.wrdata(path)


def test_wrdata_without_a_waveform_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1\n")
    with pytest.raises(spice.SimulationError):
        spice.wrdata(path)


def test_run_in_turn_keeps_each_stopped_log_and_returns_the_first_run_that_ends(tmp_path):
    tried, said = [], []

    def run(setting):
        tried.append(setting)
        (tmp_path / "deck.log").write_text(f"run {setting}")
        if setting < 3:
            raise spice.SimulationError(f"stopped at {setting}")
        return setting * 10

    assert spice.run_in_turn(tmp_path, "deck", (1, 2, 3, 4), run, label=str, say=said.append) == 30
    assert tried == [1, 2, 3]
    assert (tmp_path / "deck_1.log").read_text() == "run 1"
    assert (tmp_path / "deck_2.log").read_text() == "run 2"
    assert (tmp_path / "deck.log").read_text() == "run 3"
    assert said == ["deck: stopped at 1 (kept as deck_1.log); the next setting follows",
                    "deck: stopped at 2 (kept as deck_2.log); the next setting follows"]


def test_run_in_turn_raises_the_last_failure_and_a_failure_that_stops_rejects(tmp_path):
    tried = []

    def fail(setting):
        tried.append(setting)
        (tmp_path / "deck.log").write_text("timestep too small" if setting == "a" else "Error: no such model")
        raise spice.SimulationError(f"failed {setting}")

    with pytest.raises(spice.SimulationError, match="failed b"):
        spice.run_in_turn(tmp_path, "deck", ("a", "b"), fail, label=str, say=lambda text: None)
    assert tried == ["a", "b"]

    tried.clear()
    with pytest.raises(spice.SimulationError, match="failed b"):
        spice.run_in_turn(tmp_path, "deck", ("b", "a"), fail, label=str, say=lambda text: None,
                          stops=lambda text: "timestep too small" in text)
    assert tried == ["b"]
    assert (tmp_path / "deck.log").read_text() == "Error: no such model"


def test_run_in_turn_refuses_an_empty_list_of_settings(tmp_path):
    with pytest.raises(ValueError):
        spice.run_in_turn(tmp_path, "deck", (), lambda setting: setting, label=str)


def test_stopped_on_step_reads_the_time_step_stop_only():
    assert spice.stopped_on_step('doAnalyses: TRAN:  Timestep too small; time = 2.433e-09: trouble with node "in"')
    assert not spice.stopped_on_step("Error: unknown subckt: vco")
    assert not spice.stopped_on_step("")


BLOCK = """.subckt cell a b vdd vss
Nn1 b a vss vss nmos_slvt nfin=4 $ four fins
Np1 b a vdd vdd pmos_slvt nfin=1
Xinner a b vdd vss other
.ends
"""


def test_mismatched_draws_a_threshold_for_every_device_by_its_fins():
    import numpy as np
    copy, devices = spice.mismatched(BLOCK, "cell_seed1", np.random.default_rng(1), nested=True)
    draws = [float(value) for value in re.findall(r"delvtrand=(\S+)", copy)]
    rng = np.random.default_rng(1)
    assert devices == 2
    assert copy.startswith(".subckt cell_seed1 a b vdd vss")
    assert draws == pytest.approx([rng.normal(0, 0.010), rng.normal(0, 0.020)], abs=1e-6)


def test_mismatched_refuses_a_nested_instance_a_device_without_fins_and_a_second_draw():
    import numpy as np
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        spice.mismatched(BLOCK, "cell_seed1", rng)
    with pytest.raises(ValueError):
        spice.mismatched(BLOCK.replace(" nfin=1", ""), "cell_seed1", rng, nested=True)
    with pytest.raises(ValueError):
        spice.mismatched(BLOCK.replace("nfin=1", "nfin=1 delvtrand=0.01"), "cell_seed1", rng, nested=True)


def test_subcircuit_finds_one_definition_and_refuses_a_missing_one():
    text = BLOCK + ".subckt other a b vdd vss\nNn2 b a vss vss nmos_slvt\n+ nfin=2\n.ends\n"
    assert spice.subcircuit(text, "other") == ".subckt other a b vdd vss\nNn2 b a vss vss nmos_slvt  nfin=2\n.ends\n"
    with pytest.raises(ValueError):
        spice.subcircuit(text, "nocell")


DIVIDER = """.subckt other a b
Rap vdd ap {2k*rfactor}
.ends
.subckt div2 cp cn qp qn vdd vss
Rap vdd ap {3.5k*rfactor} $ a load
Ran vdd an {3.5k*rfactor} $ a load
.ends
"""


def test_the_benches_raise_one_divider_load_by_one_percent():
    text = spice.with_divider_offset(DIVIDER)
    assert "Rap vdd ap {(3.5k*rfactor)*1.01} $ a load" in text
    assert "Ran vdd an {3.5k*rfactor} $ a load" in text
    assert "Rap vdd ap {2k*rfactor}" in text
    assert spice.with_divider_offset("Rap vdd ap {3k}\n") == "Rap vdd ap {3k}\n"


def test_a_divider_without_its_load_refuses_the_offset():
    with pytest.raises(ValueError):
        spice.with_divider_offset(DIVIDER.replace("Rap vdd ap", "Rbp vdd ap"))
    with pytest.raises(ValueError):
        spice.with_divider_offset(DIVIDER.replace("Ran vdd an", "Rap vdd ap"))


def test_the_netlist_includes_the_blocks_with_the_offset(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lines = spice.netlist(tmp_path)
    assert f'.include "{tmp_path / "blocks.sp"}"' in lines
    blocks = (tmp_path / "blocks.sp").read_text()
    assert "{(3.5k*rfactor)*1.01}" in blocks
    assert "3.535k" not in (spice.ROOT / "circuits/div2.sp").read_text()
    signed = tmp_path / "signoff.sp"
    signed.write_text(DIVIDER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signed))
    spice.netlist(tmp_path / "run")
    assert "{(3.5k*rfactor)*1.01}" in (tmp_path / "run" / "blocks.sp").read_text()
