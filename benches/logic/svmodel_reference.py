import json
import os
from pathlib import Path

import cocotb

from harness import CTRL, DIVIDE, STATUS, TP_COUNT, Firmware, Harness, load_params, obeliq_ctypes
from test_logic import POLLS, TAIL_CYCLES


def run_record(harness, kind, n, result, first):
    lock_ns = harness.lock_time_ns(first) if result == obeliq_ctypes.OK else None
    return {"kind": kind, "n": n, "result": result, "first_cycle": first, "end_cycle": harness.cycle,
            "lock_ns": lock_ns}


@cocotb.test
async def svmodel_reference(dut):
    divides = [int(n) for n in os.environ["OBELIQ_SVMODEL_DIVIDES"].split(",")]
    harness = await Harness(dut, load_params(os.environ["OBELIQ_FIGURES"]), divides[0]).begin()
    firmware = Firmware(harness)

    result = await firmware.power_up(divides[0], POLLS)
    await harness.cycles(TAIL_CYCLES)
    enable = harness.writes_to(CTRL)
    runs = [run_record(harness, "cold_start", divides[0], result, enable[-1].first if enable else 0)]
    timer = await harness.read_ok(TP_COUNT)
    status = await harness.read_ok(STATUS)
    codes = {"band": (status >> 8) & 0xF, "g": (status >> 12) & 0x7, "ps": (status >> 24) & 0xF,
             "tp_count": timer & 0x3FF}

    for n in divides[1:]:
        mark = harness.cycle
        result = await firmware.set_divide(n, POLLS)
        await harness.cycles(TAIL_CYCLES)
        writes = harness.writes_to(DIVIDE, mark)
        runs.append(run_record(harness, "relock", n, result, writes[0].first if writes else mark))

    record = {"runs": runs, "codes": codes, "t_ref_s": harness.t_ref,
              "error_s": [None if error != error else error for error in harness.trace.error_s]}
    Path(os.environ["OBELIQ_SVMODEL_RESULTS"]).write_text(json.dumps(record))
    harness.conclude()
