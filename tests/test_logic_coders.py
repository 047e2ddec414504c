import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.gain import predicted_code, pump_code  # noqa: E402
from model.params import DIVIDES  # noqa: E402

WK = 32

TESTBENCH = """`timescale 1ns/1ps
module coder_tb;
  logic             clock = 1'b0;
  logic             reset_n = 1'b0;
  logic             start = 1'b0;
  logic [4:0][11:0] low_counts;
  logic [4:0][11:0] high_counts;
  logic [4:0][11:0] kcounts;
  logic [4:0][15:0] targets;
  logic             level_busy;
  logic             pump_busy;
  logic [19:0]      level_codes;
  logic [4:0]       valid;
  logic [19:0]      pump_codes;
  integer           file;
  integer           found;
  integer           value;
  string            path;

  obeliq_level_code #(.WK(32)) level (
    .clock(clock), .reset_n(reset_n), .start(start), .low_counts(low_counts), .high_counts(high_counts),
    .busy(level_busy), .codes(level_codes), .valid(valid)
  );

  obeliq_pump_code pump (
    .clock(clock), .reset_n(reset_n), .start(start), .kcounts(kcounts), .targets(targets),
    .busy(pump_busy), .codes(pump_codes)
  );

  always #2 clock = ~clock;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no vectors");
    file = $fopen(path, "r");
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    forever begin
      for (int i = 0; i < 5; i++) begin
        found = $fscanf(file, "%d", value);
        if (found != 1) $finish;
        low_counts[i] = value;
        found = $fscanf(file, "%d", value);
        high_counts[i] = value;
        found = $fscanf(file, "%d", value);
        kcounts[i] = value;
        found = $fscanf(file, "%d", value);
        targets[i] = value;
      end
      @(negedge clock) start = 1'b1;
      @(negedge clock) start = 1'b0;
      while (level_busy || pump_busy) @(negedge clock);
      $display("codes %0d %0d %0d", valid, level_codes, pump_codes);
    end
  end
endmodule
"""


def boundary_sets():
    """Count pairs that put the rounded point exactly on a half code, each side of every code."""
    rows = []
    for spread in (16, 32, 48, 160):
        for code in range(-1, 18):
            for nudge in (-1, 0, 1):
                rows.append([(WK * n + (9 * spread - 2 * spread * code) // 16 + nudge, spread) for n in DIVIDES])
    return rows


def random_sets(count, seed=7):
    generator = np.random.default_rng(seed)
    rows = []
    for _ in range(count):
        row = []
        for n in DIVIDES:
            spread = int(generator.integers(-40, 400))
            centre = WK * n + int(generator.integers(-400, 400))
            row.append((centre - spread // 2, spread))
        rows.append(row)
    return rows


def pump_sets(count, seed=11):
    generator = np.random.default_rng(seed)
    rows = []
    for index in range(count):
        row = []
        for _ in DIVIDES:
            kcount = int(generator.integers(1, 4096))
            if index % 2:
                # exactly on the boundary between two codes
                kcount += kcount % 2
                target = (2 * int(generator.integers(0, 15)) + 3) * kcount // 2
            else:
                target = int(generator.integers(1, 65536))
            row.append((min(kcount, 4095), min(max(target, 1), 65535)))
        rows.append(row)
    return rows


def simulate(folder, levels, pumps):
    lines = []
    for level_row, pump_row in zip(levels, pumps):
        for (low, spread), (kcount, target) in zip(level_row, pump_row):
            low = min(max(low, 0), 4095)
            high = min(max(low + spread, 0), 4095)
            lines.append(f"{low} {high} {kcount} {target}")
    vectors = folder / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    bench = folder / "coder_tb.sv"
    bench.write_text(TESTBENCH)
    image = folder / "coder_tb.vvp"
    sources = [ROOT / "rtl" / "obeliq_level_code.sv", ROOT / "rtl" / "obeliq_pump_code.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-s", "coder_tb", "-o", str(image)] + [str(path) for path in sources],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}"], check=True, capture_output=True,
                            text=True)
    outputs = [tuple(int(item) for item in line.split()[1:]) for line in result.stdout.splitlines()
               if line.startswith("codes ")]
    inputs = [[tuple(int(item) for item in line.split()) for line in lines[5 * k:5 * k + 5]]
              for k in range(len(lines) // 5)]
    assert len(outputs) == len(inputs)
    return inputs, outputs


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    levels = boundary_sets() + random_sets(300)
    pumps = pump_sets(len(levels))
    return simulate(tmp_path_factory.mktemp("coders"), levels, pumps)


def test_level_codes_match_the_model(results):
    inputs, outputs = results
    checked = inside = 0
    for row, (valid, codes, _) in zip(inputs, outputs):
        for slot, n in enumerate(DIVIDES):
            low, high, _, _ = row[slot]
            expected = predicted_code(low, high, n)
            got = (codes >> (4 * slot)) & 0xF if valid >> slot & 1 else None
            assert got == expected, f"N = {n}, counts {low} and {high}: RTL {got}, model {expected}"
            checked += 1
            inside += expected is not None
    # both outcomes and every code are exercised
    assert inside > checked / 3 and checked - inside > checked / 10


def test_level_codes_cover_every_code(results):
    inputs, outputs = results
    seen = {(codes >> (4 * slot)) & 0xF for valid, codes, _ in outputs for slot in range(5) if valid >> slot & 1}
    assert seen == set(range(16))


def test_pump_codes_match_the_model(results):
    inputs, outputs = results
    for row, (_, _, codes) in zip(inputs, outputs):
        for slot, n in enumerate(DIVIDES):
            _, _, kcount, target = row[slot]
            assert (codes >> (4 * slot)) & 0xF == pump_code(kcount, target), f"N = {n}, {kcount}, {target}"


def test_known_answers():
    # 4 + 8 * (640 - 600) / 80 = 8 at N = 20, and half a code above rounds up
    assert predicted_code(600, 680, 20) == 8
    assert predicted_code(595, 675, 20) == 9
    assert predicted_code(680, 600, 20) is None
    # (code + 1) * KCOUNT nearest the target
    assert pump_code(61, 246) == 3
    assert pump_code(100, 250) == 2
