import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fraction import FractionPath, codes_per_period, divide_word  # noqa: E402

# outputs follow the first cycle with running high by this many cycles
PIPELINE_CYCLES = 3
CYCLES = 20000

TESTBENCH = """`timescale 1ns/1ps
module fraction_tb;
  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        load = 1'b0;
  logic        stop = 1'b0;
  logic        period_load = 1'b0;
  logic [20:0] divide;
  logic [11:0] period;
  logic [11:0] second_period;
  logic        running;
  logic [7:0]  code;
  logic        modulus;
  logic        blank;
  integer      cycles;
  integer      change;
  integer      file;

  obeliq_fraction dut (
    .clock(clock), .reset_n(reset_n), .load(load), .stop(stop), .divide(divide), .period_load(period_load),
    .period(period), .running(running), .code(code), .modulus(modulus), .blank(blank)
  );

  always #2 clock = ~clock;

  initial begin
    if (!$value$plusargs("divide=%d", divide) || !$value$plusargs("period=%d", period)
        || !$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing plusarg");
    if (!$value$plusargs("change=%d", change)) change = -1;
    if (!$value$plusargs("second=%d", second_period)) second_period = period;
    file = $fopen("rows.txt", "w");
    #5 reset_n = 1'b1;
    @(negedge clock) load = 1'b1;
    @(negedge clock) load = 1'b0;
    while (!running) @(negedge clock);
    for (int k = 0; k < cycles + 3; k++) begin
      if (k == change) begin
        period = second_period;
        period_load = 1'b1;
      end else begin
        period_load = 1'b0;
      end
      $fwrite(file, "%0d %0d %0d %0d\\n", running, code, modulus, blank);
      @(negedge clock);
    end
    $fclose(file);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    folder = tmp_path_factory.mktemp("fraction")
    (folder / "tb.sv").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(folder / "tb.sv"),
                    str(ROOT / "rtl" / "obeliq_fraction.sv")], check=True)

    def run(word, period, cycles=CYCLES, change=None, second=None):
        n, alpha = word & 0x1F, word >> 16
        arguments = [f"+divide={n << 16 | alpha}", f"+period={period}", f"+cycles={cycles}"]
        if change is not None:
            arguments += [f"+change={change}", f"+second={second}"]
        subprocess.run(["vvp", "-n", str(folder / "tb.vvp")] + arguments, cwd=folder, check=True,
                       capture_output=True)
        rows = [tuple(int(field) for field in line.split()) for line in (folder / "rows.txt").read_text().splitlines()]
        assert len(rows) == cycles + PIPELINE_CYCLES
        assert all(row[0] == 1 for row in rows)
        return [(row[1], row[2], bool(row[3])) for row in rows[PIPELINE_CYCLES:]]

    return run


def expected(path, cycles):
    m = path.n >> 1
    return [(c.code, c.modulus - m, c.lag) for c in path.run(cycles)]


@pytest.mark.parametrize("value, period", [(12 + 2 ** -16, 3024), (16 + 2 ** -8, 2100), (19 + 1 / 3, 1024),
                                           (13.5, 2100), (20 - 2 ** -16, 2100), (13, 2100), (16, 2100)])
def test_rtl_matches_model(simulator, value, period):
    word = divide_word(value)
    assert simulator(word, period) == expected(FractionPath(word, period), CYCLES)


def test_period_change_keeps_the_phase(simulator):
    word = divide_word(17 + 5 / 7)
    change = 5000
    got = simulator(word, 2100, change=change, second=2600)
    assert [row[1:] for row in got] == [row[1:] for row in expected(FractionPath(word, 2100), CYCLES)]

    # K is swapped in once the divider is done, and the codes then follow it with the same dither
    swaps = []
    for swap in range(change, change + 40):
        path = FractionPath(word, 2100)
        rows = expected(path, swap)
        path.k = codes_per_period(word, 2600)
        rows += expected(path, CYCLES - swap)
        if rows == got:
            swaps.append(swap)
    assert len(swaps) == 1 and 20 <= swaps[0] - change <= 26, swaps
