import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import synth  # noqa: E402

LATCH = """`timescale 1ns/1ps
module obeliq_ctrl (input logic enable, input logic data, output logic held);
  always_latch if (enable) held = data;
endmodule
"""


def test_the_logic_synthesises_without_latch(tmp_path):
    assert synth.check_synth(tmp_path) > 1000


def test_a_latch_fails_the_check(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "obeliq_ctrl.sv").write_text(LATCH)
    with pytest.raises(RuntimeError):
        synth.check_synth(tmp_path / "build", rtl)


def test_a_syntax_error_fails_the_check(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "obeliq_ctrl.sv").write_text("module obeliq_ctrl (input logic a; endmodule\n")
    with pytest.raises(RuntimeError):
        synth.check_synth(tmp_path / "build", rtl)
