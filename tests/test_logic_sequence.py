import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import sequence  # noqa: E402

TOP = """module obeliq_ctrl #(
  parameter int W = 16,
  parameter int WS = 8,
  parameter int WK = 32,
  parameter int ACQUIRE_TIMEOUT = 500,
  parameter int SETTLE_TIMEOUT = 512,
  parameter int LOCK_CYCLES = 256,
  parameter int TP_TIMEOUT = 1023,
  parameter int START_WAIT = 32,
  parameter int SEARCH_HOLD = 10,
  parameter int LEVEL_SETTLE = 8,
  parameter int BAND_GAP = 3,
  parameter int PRESET_SETTLE = 36,
  parameter int PRESET_TOLERANCE = 2,
  parameter int HANDOFF_QUIET = 4,
  parameter int BOOST_HOLD = 24,
  parameter int PULL_WAIT = 4,
  parameter int PULL_QUIET = 4,
  parameter int CONFIRM_HOLD = 32,
  parameter int KICK_WATCH = 8,
  parameter int KICK_TRIES = 3,
  parameter int RETURN_LIMIT = 64,
  parameter logic [23:0] GAIN_TARGET_RESET_12 = 24'd32707
) ();
endmodule
"""


def write(tmp_path, text):
    path = tmp_path / "obeliq_ctrl.sv"
    path.write_text(text)
    return path


def test_parameters_of_the_rtl_are_read():
    parameters = sequence.rtl_parameters()
    assert parameters["W"] == 16 and parameters["PRESET_SETTLE"] > 0
    assert set(sequence.TIMING) <= set(parameters)


def test_known_bound(tmp_path):
    parameters = sequence.rtl_parameters(write(tmp_path, TOP))
    assert parameters["SETTLE_TIMEOUT"] == 512
    # start 32, timer 1023, scan 16 * 13, levels 5 * (18 + 42 + 42), coder 87
    assert sequence.calibration_cycles(parameters) == 32 + 1023 + 208 + 510 + 87
    # preset 47, search 46 + 18 + 26, acquire 500, settle 512 to the kick, two more kicks 8 apart,
    # 64 to the return and 512 to lock
    assert sequence.attempt_cycles(parameters) == 47 + 90 + 500 + 512 + 16 + 64 + 512
    assert sequence.fail_bound(parameters) == 8 + 2 * 1860 + 3 * 1741


def test_the_bound_follows_each_time_out(tmp_path):
    base = sequence.fail_bound(sequence.rtl_parameters(write(tmp_path, TOP)))
    longer = TOP.replace("SETTLE_TIMEOUT = 512", "SETTLE_TIMEOUT = 1024")
    assert sequence.fail_bound(sequence.rtl_parameters(write(tmp_path, longer))) == base + 3 * 2 * 512
    later = TOP.replace("RETURN_LIMIT = 64", "RETURN_LIMIT = 128")
    assert sequence.fail_bound(sequence.rtl_parameters(write(tmp_path, later))) == base + 3 * 64
    tries = TOP.replace("KICK_TRIES = 3", "KICK_TRIES = 5")
    assert sequence.fail_bound(sequence.rtl_parameters(write(tmp_path, tries))) == base + 3 * 2 * 8
    slower = TOP.replace("PRESET_SETTLE = 36", "PRESET_SETTLE = 72")
    assert sequence.fail_bound(sequence.rtl_parameters(write(tmp_path, slower))) == base + 3 * 2 * 36


@pytest.mark.parametrize("change", [("  parameter int SETTLE_TIMEOUT = 512,\n", ""),
                                    ("SETTLE_TIMEOUT = 512", "SETTLE_TIMEOUT = 2 * 256"),
                                    ("SETTLE_TIMEOUT = 512", "SETTLE_TIMEOUT = 'd512"),
                                    ("PRESET_SETTLE = 36", "PRESET_SETTLE = 0"),
                                    ("BAND_GAP = 3,", "BAND_GAP = 3,\n  parameter int BAND_GAP = 4,")])
def test_a_garbled_or_missing_parameter_raises(tmp_path, change):
    old, new = change
    assert old in TOP
    with pytest.raises(ValueError):
        sequence.rtl_parameters(write(tmp_path, TOP.replace(old, new)))


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        sequence.rtl_parameters(tmp_path / "none.sv")
