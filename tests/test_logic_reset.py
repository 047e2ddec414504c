import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import reset  # noqa: E402


def test_parse_reads_the_count():
    log = "VCD info: nothing\nreset_unknowns = 0\nreset_tb.sv:64: $finish called at 355000 (1ps)\n"
    assert reset.parse_unknowns(log) == 0


def test_parse_reads_a_count_above_nine():
    assert reset.parse_unknowns("reset_unknowns = 12\n") == 12


def test_parse_without_the_line_raises():
    with pytest.raises(RuntimeError, match="found 0"):
        reset.parse_unknowns("reset_tb.sv:64: $finish called at 355000 (1ps)\n")


@pytest.mark.parametrize("line", ["reset_unknowns = x", "reset_unknowns = ", "reset_unknowns: 3",
                                  "reset_unknowns = 3 bits", "reset_unknowns = -1"])
def test_parse_of_a_garbled_line_raises(line):
    with pytest.raises(RuntimeError, match="garbled"):
        reset.parse_unknowns(line + "\n")


def test_parse_of_two_lines_raises():
    with pytest.raises(RuntimeError, match="found 2"):
        reset.parse_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset.run_reset(tmp_path / "reset") == 0
    assert (tmp_path / "reset" / "reset.log").exists()
