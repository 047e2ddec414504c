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
