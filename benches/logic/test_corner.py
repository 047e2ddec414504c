import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb

from harness import (ACQUIRE, CTRL, DIVIDE, DIVIDES, GAIN_TABLE, LEVEL_TABLE, LOCKED, PRESET, PUMP_TABLE, SEARCH,
                     SETTLE, STATUS, TP_COUNT, Firmware, Harness, gain_code, kcount_address, level_code, load_params,
                     obeliq_ctypes, pump_code)
from runner import RELEASE_LAGS_PS, RELOCKS, relock_name
from test_logic import POLLS, TAIL_CYCLES

RESULTS = {"cold_start": {}, "relock": {}}

# a run that ends without lock is carried on to this length, which lies past the
# cold-start and relock limits, so that its figure cannot pass
RUN_CYCLES = {"cold_start": 6000, "relock": 3000}
STEPS = (("preset", PRESET), ("acquire", ACQUIRE), ("settle", SETTLE), ("lock", LOCKED))


def step_times(harness, first):
    """Time from cycle first to the first entry of each step, None where the run never took it."""
    times = {}
    for name, state in STEPS:
        entries = harness.entries(state, first)
        times[name] = (entries[0] - first) * harness.t_ref * 1e9 if entries else None
    return times


async def record(kind, name, harness, first, result, steps=False, **extra):
    lock_ns = harness.lock_time_ns(first)
    if result != obeliq_ctypes.OK or lock_ns is None:
        await harness.cycles(max(1, first + RUN_CYCLES[kind] - harness.cycle))
        lock_ns = harness.lock_time_ns(first)
    if steps:
        extra["steps"] = step_times(harness, first)
    run_ns = (harness.cycle - first) * harness.t_ref * 1e9
    locked = result == obeliq_ctypes.OK and lock_ns is not None
    entry = dict({"ns": lock_ns if locked else run_ns, "run_ns": run_ns, "locked": locked}, **extra)
    RESULTS[kind][name] = entry
    Path(os.environ["OBELIQ_CORNER_RESULTS"]).write_text(json.dumps(RESULTS, indent=1))
    stages = {label: [round((cycle - first) * harness.t_ref * 1e9) for cycle in harness.entries(state, first)]
              for label, state in (("preset", PRESET), ("search", SEARCH), ("acquire", ACQUIRE), ("settle", SETTLE),
                                   ("locked", LOCKED))}
    cocotb.log.info(f"{kind} {name}: {entry}, states entered at ns {stages}")
    return entry


async def cold(dut, n):
    harness = await Harness(dut, load_params(os.environ["OBELIQ_FIGURES"]), n).begin()
    firmware = Firmware(harness)
    result = await firmware.power_up(n, POLLS)
    await harness.cycles(TAIL_CYCLES)
    enable = harness.writes_to(CTRL)
    return harness, firmware, result, enable[-1].first if enable else 0


@cocotb.test
@cocotb.parametrize(n=DIVIDES)
async def corner_cold_start(dut, n):
    harness, firmware, result, first = await cold(dut, n)
    table = await harness.read_ok(GAIN_TABLE)
    pumps = await harness.read_ok(PUMP_TABLE)
    levels = await harness.read_ok(LEVEL_TABLE)
    status = await harness.read_ok(STATUS)
    kcount = await harness.read_ok(kcount_address(n))
    timer = await harness.read_ok(TP_COUNT)
    await record("cold_start", str(n), harness, first, result, gain_code=gain_code(table, n),
                 band=(status >> 8) & 0xF, kcount=kcount & 0xFFF, tp_count=timer & 0x3FF,
                 pump_code=pump_code(pumps, n), level_code=level_code(levels, n))
    harness.conclude()


@cocotb.test
@cocotb.parametrize((("n_from", "n_to"), RELOCKS), lag_ps=RELEASE_LAGS_PS)
async def corner_relock(dut, n_from, n_to, lag_ps):
    harness, firmware, result, _ = await cold(dut, n_from)
    harness.check(result == obeliq_ctypes.OK, f"no lock at N = {n_from} before the relock")

    # the cold start keeps the figures' own first lag, the relock takes this one
    harness.set_params(replace(harness.params, release_lag_s=lag_ps * 1e-12))
    mark = harness.cycle
    result = await firmware.set_divide(n_to, POLLS)
    await harness.cycles(TAIL_CYCLES)
    writes = harness.writes_to(DIVIDE, mark)
    await record("relock", relock_name(n_from, n_to, lag_ps), harness, writes[0].first if writes else mark, result,
                 steps=True, lag_ps=lag_ps)
    harness.conclude()
