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
