import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import power  # noqa: E402

CELLS = """
.subckt inv a y vdd vss
nn1 y a vss vss nmos_slvt nfin=2
np1 y a vdd vdd pmos_lvt nfin=2
.ends inv
.subckt TIE_ASAP7 VSS VDD H
.ends
.subckt res a b
r1 a b {1k*rfactor}
.ends
"""

TOP = """* small top
.subckt top in out
+ vdd vss
* chain
xone in mid vdd vss inv
xtwo mid out
+ vdd vss inv
xtie vss vdd high TIE_ASAP7
cw_mid mid vss {cwire}
.ends top
"""


def rewrite(top=TOP, cells=CELLS):
    return power.separate_supplies(top, power.port_lists(cells))


def test_port_lists_read_continuations_and_stop_at_parameters():
    ports = power.port_lists(".subckt amp in out\n+ vdd vss params: gain=2\n.ends\n")
    assert ports == {"amp": ["in", "out", "vdd", "vss"]}


def test_every_instance_gets_its_own_supply_net():
    text, instances = rewrite()
    assert instances == ["xone", "xtwo", "xtie"]
    lines = text.splitlines()
    assert "xone in mid vdd_xone vss inv" in lines
    assert "xtwo mid out vdd_xtwo vss inv" in lines
    assert "xtie vss vdd_xtie high TIE_ASAP7" in lines


def test_nothing_but_the_supply_pins_changes():
    text, _ = rewrite()
    before = [line.split() for line in TOP.splitlines() if not line.startswith(("x", "+ vdd vss inv"))]
    after = [line.split() for line in text.splitlines() if not line.startswith("x")]
    assert before == after
    assert " vdd " not in " ".join(line for line in text.splitlines() if line.startswith("x"))
    assert text.count("vdd_") == 3


def test_ammeters_tie_each_net_to_the_supply_inside_the_top():
    text, instances = rewrite()
    with_sources = power.ammeters(text, instances)
    lines = with_sources.splitlines()
    assert lines[-1] == ".ends top"
    for name in instances:
        assert f"v{name} vdd_{name} vdd 0" in lines
    assert lines.index("vxone vdd_xone vdd 0") > lines.index("cw_mid mid vss {cwire}")


def test_a_cell_without_a_supply_pin_fails():
    top = TOP.replace("cw_mid", "xload mid vss res\ncw_mid")
    with pytest.raises(ValueError, match="no vdd pin"):
        rewrite(top)


def test_an_unknown_cell_fails():
    with pytest.raises(ValueError, match="no port list"):
        rewrite(TOP.replace("high TIE_ASAP7", "high TIE_NOKIT"))


def test_a_wrong_pin_count_fails():
    with pytest.raises(ValueError, match="nodes against"):
        rewrite(TOP.replace("xone in mid vdd vss inv", "xone in vdd vss inv"))


def test_supply_on_another_pin_fails():
    with pytest.raises(ValueError, match="pins"):
        rewrite(TOP.replace("xone in mid vdd vss inv", "xone vdd mid vdd vss inv"))
    with pytest.raises(ValueError, match="pins"):
        rewrite(TOP.replace("xone in mid vdd vss inv", "xone in mid vss vss inv"))


def test_a_passive_on_the_supply_fails():
    with pytest.raises(ValueError, match="outside a block"):
        rewrite(TOP.replace("cw_mid mid vss", "cw_mid mid vdd"))


@pytest.mark.parametrize("top", [
    "",
    "xone in mid vdd vss inv\n",
    TOP + TOP,
    TOP.replace(".ends top", ""),
    TOP.replace("+ vdd vss\n", "+ vss\n"),
    ".subckt top in out vdd vss\ncw in vss 1f\n.ends\n",
])
def test_a_top_of_unknown_layout_fails(top):
    with pytest.raises(ValueError):
        rewrite(top)


def supply_case(first=-1e-3, second=-2e-3):
    time = np.linspace(0, 10e-9, 1001)
    ripple = 0.2e-3 * np.sin(2 * np.pi * time / 1e-9)
    currents = {"xone": np.full_like(time, first) + ripple, "xtwo": np.full_like(time, second) - ripple}
    return time, currents, currents["xone"] + currents["xtwo"]


@pytest.mark.parametrize("first, second", [(-1e-3, -2e-3), (-2e-3, -1e-3)])
def test_block_powers_of_known_currents(first, second):
    time, currents, supply = supply_case(first, second)
    powers, total, from_supply = power.block_powers(time, currents, supply, 0.7, 2e-9, 10e-9)
    assert powers["xone"] == pytest.approx(-first * 0.7, rel=1e-3)
    assert powers["xtwo"] == pytest.approx(-second * 0.7, rel=1e-3)
    assert total == pytest.approx(2.1e-3, rel=1e-3)
    assert from_supply == pytest.approx(2.1e-3, rel=1e-3)


def test_a_current_of_the_wrong_sign_fails():
    time, currents, supply = supply_case()
    currents["xone"] = -currents["xone"]
    with pytest.raises(ValueError, match="sign"):
        power.block_powers(time, currents, supply, 0.7, 2e-9, 10e-9)


def test_blocks_that_miss_the_supply_fail():
    time, currents, supply = supply_case()
    with pytest.raises(ValueError, match="apart"):
        power.block_powers(time, currents, supply * 1.02, 0.7, 2e-9, 10e-9)
    with pytest.raises(ValueError, match="apart"):
        power.block_powers(time, {"xone": currents["xone"]}, supply, 0.7, 2e-9, 10e-9)
    powers, _, _ = power.block_powers(time, currents, supply * 1.005, 0.7, 2e-9, 10e-9)
    assert set(powers) == {"xone", "xtwo"}


def test_no_blocks_or_a_bad_window_fails():
    time, currents, supply = supply_case()
    with pytest.raises(ValueError):
        power.block_powers(time, {}, supply, 0.7, 2e-9, 10e-9)
    with pytest.raises(ValueError):
        power.block_powers(time, currents, supply, 0.7, 2e-9, 20e-9)


def write_currents(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def test_read_currents_keeps_each_column_with_its_instance(tmp_path):
    time, currents, supply = supply_case()
    path = tmp_path / "power.txt"
    write_currents(path, time, [supply, currents["xone"], currents["xtwo"]])
    read_time, read_supply, read = power.read_currents(path, ["xone", "xtwo"])
    assert np.allclose(read_time, time)
    assert np.allclose(read_supply, supply)
    assert np.allclose(read["xone"], currents["xone"]) and np.allclose(read["xtwo"], currents["xtwo"])


def test_a_missing_or_garbled_current_file_fails(tmp_path):
    time, currents, supply = supply_case()
    path = tmp_path / "power.txt"
    with pytest.raises(OSError):
        power.read_currents(path, ["xone", "xtwo"])
    write_currents(path, time, [supply, currents["xone"]])
    with pytest.raises(ValueError, match="currents"):
        power.read_currents(path, ["xone", "xtwo"])
    path.write_text(path.read_text() + "0 nan garbled\n")
    with pytest.raises(ValueError):
        power.read_currents(path, ["xone"])
