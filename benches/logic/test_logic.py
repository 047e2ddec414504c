import math
import time
from dataclasses import replace
from fractions import Fraction

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge

from harness import (FIGURES, ACQUIRE, decode, CTRL, DIVIDE, DIVIDES, EN, FAIL, GAIN_TABLE, ID, ID_VALUE, IRQ_ALL,
                     IRQ_LOSS_OF_LOCK, IRQ_NO_BAND, IRQ_REF_LOST, IRQ_STATUS, IRQ_ENABLE, LEVEL_TABLE, LOCKED,
                     PRESET, PUMP_TABLE, RECAL, SETTLE, START, CALIBRATE, SEARCH, STATES, STATUS, STATUS_LOCK,
                     STATUS_NO_BAND, STATUS_STATE, STATUS_TABLE_VALID, TP_COUNT, COUNT, USABLE, Firmware, Harness,
                     band_count_address, gain_target_address, kcount_address, level_count_address,
                     pump_target_address, gain_code, level_code, level_counts, load_params, obeliq_ctypes)
from harness import DTC_PERIOD, find_state
from harness import pump_code as table_pump_code
from model.chip import code_divide, even_divide, search_cycles
from model.fraction import CODE_OFFSET, FRACTION_BITS, FractionPath, codes_per_period, divide_value, divide_word
from model.gain import predicted_code, pump_code
from sequence import fail_bound, rtl_parameters

POLLS = 800
TAIL_CYCLES = 256
FINAL_CYCLES = 64
LOCK_CYCLES = 6000
ERROR_LIMIT_S = 10e-12
VCTRL_RANGE_V = (0.2, 0.6)
LOCK_POINT_TOLERANCE_V = 0.005
SCAN_WINDOW_CYCLES = 8
MARGIN_COUNTS = 2.0
BUSY = (START, CALIBRATE, PRESET, SEARCH, ACQUIRE, SETTLE)

# the sequencer's time-outs, from the RTL
SEQUENCER = rtl_parameters()
FAIL_BOUND = fail_bound(SEQUENCER)

# earliest hand-off: the band's gap, four windows for the 64-cycle sum and the change of state
HANDOFF_CYCLES = SEQUENCER["BAND_GAP"] + 4 * SEQUENCER["W"] + 3
ALIGN_CYCLES = 4000
IRQ_CYCLES = 16
JITTER_CYCLES = 25000
LOSS_CYCLES = 500
SWEEP_SCALES = np.round(0.700 + 0.005 * np.arange(121), 3)
SWEEP_PARTS = 7
# a pump this much weaker than the typical one moves the phase by less than the near window's width in one kick
WEAK_PUMP = 0.3
CROSSING_FIGURES = FIGURES["tt"].parent / "logic_ss_passives_low.json"

# relocks from spread counter start phases
RELOCK_PHASES = 40
RELEASE_LAG_S = 0.4e-9
GOLDEN = (np.sqrt(5) - 1) / 2
HANDOFF_LIMIT_HZ = 6e6
RELOCK_LIMIT_NS = 1000
# the pulse catcher's synchroniser
FLAG_LATENCY = 2
SETTLED_CYCLES = 96
OUTSIDE_EXCESS_V = 0.2


# chip geometry
def vmid_frequencies(params):
    return np.array([params.frequency(band, params.vmid_v)[0] for band in range(params.bands)])


def scan_count(frequency, params):
    return frequency / 2 * SCAN_WINDOW_CYCLES * params.loop.t_ref


def usable_top(params):
    counts = scan_count(vmid_frequencies(params), params)
    above = np.nonzero(counts > 4 * max(DIVIDES))[0]
    return int(above[0]) if above.size else params.bands - 1


def vmid_counts(params):
    return scan_count(vmid_frequencies(params), params)


def chosen_band(params, n):
    """Band whose exact vmid count lies nearest 4N, and its margin in counts over the runner-up."""
    distance = np.abs(vmid_counts(params)[:usable_top(params) + 1] - 4 * n)
    order = np.argsort(distance)
    return int(order[0]), float(distance[order[1]] - distance[order[0]])


def half_step_scale(params, n):
    """Uniform scale putting N·f_ref halfway between the vmid points of two adjacent bands."""
    mids = vmid_frequencies(params)
    halves = (mids[:-1] + mids[1:]) / 2
    target = n * params.loop.f_ref_hz
    band = int(np.argmin(np.abs(np.log(halves / target))))
    return target / halves[band], band


def exact_scale(params, n):
    mids = vmid_frequencies(params)
    target = n * params.loop.f_ref_hz
    band = int(np.argmin(np.abs(np.log(mids / target))))
    return target / mids[band], band


def relock_params(params, n_from, n_to, offset_v):
    """The table with N_to halfway between two bands at vmid and N_from locking offset_v from vmid.

    Near 5 GHz 80 mV is close to half a band step, so the band that would compete
    with the lock band is moved a little further off, to keep the choice clear of
    the one-count quantisation of the search windows.
    """
    scale, lower = half_step_scale(params, n_to)
    start = n_from * params.loop.f_ref_hz
    target = 4 * n_from
    best = None
    for band in range(params.bands):
        rival = band + 1 if offset_v > 0 else band - 1
        if {band, rival} & {lower, lower + 1} or not 0 <= rival < params.bands:
            continue
        factors = np.full(params.bands, scale)
        factors[band] = start / params.frequency(band, params.vmid_v + offset_v)[0]
        counts = vmid_counts(params.scaled(factors))
        wanted = abs(counts[band] - target) + MARGIN_COUNTS
        if abs(counts[rival] - target) < wanted:
            factors[rival] *= (target + np.sign(offset_v) * wanted) / counts[rival]
        candidate = params.scaled(factors)
        if np.any(np.diff(vmid_frequencies(candidate)) <= 0):
            continue
        choice, margin = chosen_band(candidate, n_from)
        if choice != band or margin < MARGIN_COUNTS - 1e-9:
            continue
        spread = np.max(np.abs(np.log(factors / scale)))
        if best is None or spread < best[0]:
            best = (spread, candidate)
    assert best is not None, f"no band locks N = {n_from} {offset_v * 1e3:+.0f} mV from vmid"
    return best[1]


# shared checks
async def bench(dut, params=None, n=16, seed=1):
    return await Harness(dut, params or load_params(), n, seed).begin()


async def check_lock(harness, n):
    status = await harness.read_ok(STATUS)
    harness.check(status & STATUS_LOCK, f"STATUS.LOCK clear at N = {n} (STATUS 0x{status:08X})")
    harness.check((status >> 16) & 0x1F == n, f"STATUS shows N = {(status >> 16) & 0x1F}, not {n}")
    worst = harness.worst_error(FINAL_CYCLES)
    harness.check(worst < ERROR_LIMIT_S,
                  f"true error reaches {worst * 1e12:.2f} ps over the last {FINAL_CYCLES} cycles")
    low, high = VCTRL_RANGE_V
    harness.check(low <= harness.v_ctrl <= high, f"vctrl {harness.v_ctrl:.3f} V outside {low} to {high} V")


def kick_cycles(harness, first=0):
    return [cycle for cycle in range(first, len(harness.trace)) if decode(harness.trace.settings[cycle]).kick]


def check_result(harness, firmware, result, expected, call):
    harness.check(result == expected, f"{call} returned {result} ({firmware.text(result)}), "
                                      f"not {expected} ({firmware.text(expected)})")


def log_lock_time(harness, first, what):
    lock_ns = harness.lock_time_ns(first)
    text = "no lock" if lock_ns is None else f"{lock_ns:.0f} ns"
    cocotb.log.info(f"{what}: {text} to a true error under 10 ps")
    return lock_ns


async def power_up(harness, firmware, n):
    result = await firmware.power_up(n, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, f"obeliq_power_up({n})")
    await harness.cycles(TAIL_CYCLES)
    return result


def states_between(harness, first, last):
    return set(harness.trace.state[first:last + 1])


async def registers(harness):
    names = [("CTRL", CTRL), ("DIVIDE", DIVIDE), ("IRQ_ENABLE", IRQ_ENABLE), ("DTC_PERIOD", DTC_PERIOD)]
    names += [(f"GAIN_TARGET_{n}", gain_target_address(n)) for n in DIVIDES]
    names += [(f"PUMP_TARGET_{n}", pump_target_address(n)) for n in DIVIDES]
    return {name: await harness.read_ok(address) for name, address in names}


def check_fail_bound(harness):
    enable = harness.writes_to(CTRL)[-1].first
    fails = [cycle - enable for cycle in harness.entries(FAIL, enable)]
    harness.check(fails and fails[0] <= FAIL_BOUND,
                  f"fail entered {fails[:1]} cycles after the enable write, bound {FAIL_BOUND}")


def check_unchanged(harness, before, after, when):
    for name, value in before.items():
        harness.check(after[name] == value, f"{name} changed from 0x{value:X} to 0x{after[name]:X} {when}")


# cases
@cocotb.test
@cocotb.parametrize(n=DIVIDES)
async def cold_start(dut, n):
    harness = await bench(dut)
    firmware = Firmware(harness)

    await power_up(harness, firmware, n)
    await check_lock(harness, n)
    enable = harness.writes_to(CTRL)[-1].first
    kicks = kick_cycles(harness, enable)
    harness.check(len(kicks) == 1 and kicks[0] < harness.lock_rises[0],
                  f"kicks at cycles {kicks} before the lock at {harness.lock_rises[:1]}, not one")
    log_lock_time(harness, enable, f"cold start at N = {n}")
    harness.conclude()


@cocotb.test
@cocotb.parametrize((("n_from", "n_to"), [(16, 20), (20, 16), (12, 20), (20, 12)]))
@cocotb.parametrize(offset_v=[cocotb.Param(0.08, "above"), cocotb.Param(-0.08, "below")])
async def relock(dut, n_from, n_to, offset_v):
    params = relock_params(load_params(), n_from, n_to, offset_v)
    harness = await bench(dut, params, n_from)
    firmware = Firmware(harness)

    await power_up(harness, firmware, n_from)
    await check_lock(harness, n_from)
    lock_point = params.vmid_v + offset_v
    harness.check(abs(harness.v_ctrl - lock_point) < LOCK_POINT_TOLERANCE_V,
                  f"locked at N = {n_from} with vctrl {harness.v_ctrl:.3f} V, not {lock_point:.3f} V")

    first = harness.cycle
    result = await firmware.set_divide(n_to, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, f"obeliq_set_divide({n_to})")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, n_to)
    log_lock_time(harness, harness.writes_to(DIVIDE, first)[0].first, f"relock {n_from} to {n_to}")
    harness.conclude()


@cocotb.test
@cocotb.parametrize(part=range(SWEEP_PARTS))
async def band_sweep(dut, part):
    base = load_params()
    scales = np.array_split(SWEEP_SCALES, SWEEP_PARTS)[part]
    failures = []
    began = time.perf_counter()
    for scale in scales:
        for n in DIVIDES:
            harness = await bench(dut, base.scaled(scale), n)
            await harness.enable(n)
            await harness.until(lambda h: h.state in (LOCKED, FAIL), LOCK_CYCLES)
            if harness.locked:
                await harness.cycles(16)
            label = f"scale {scale:.3f}, N = {n}"
            if not harness.locked:
                failures.append(f"{label}: no lock within {LOCK_CYCLES} cycles "
                                f"(state {STATES[harness.state] if harness.state >= 0 else 'unknown'})")
            elif not VCTRL_RANGE_V[0] <= harness.v_ctrl <= VCTRL_RANGE_V[1]:
                failures.append(f"{label}: locked with vctrl {harness.v_ctrl:.3f} V")
            failures.extend(f"{label}: {failure}" for failure in harness.failures)
            harness.stop()
    cocotb.log.info(f"{len(scales) * len(DIVIDES)} cold starts, scales {scales[0]:.3f} to {scales[-1]:.3f}, "
                    f"in {time.perf_counter() - began:.1f} s")
    assert not failures, f"{len(failures)} failed points:\n" + "\n".join(failures)


@cocotb.test
async def supply_step(dut):
    base = load_params()
    harness = await bench(dut, base, 16)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)

    # every band 22 to 41% faster, the stored table untouched
    harness.set_params(base.scaled(np.linspace(1.22, 1.41, base.bands)))
    lost = await harness.until(lambda h: not h.locked, LOCK_CYCLES)
    harness.check(lost, "lock flag kept through the supply step")
    await harness.cycles(IRQ_CYCLES)
    pending = await harness.read_ok(IRQ_STATUS)
    harness.check(pending & IRQ_LOSS_OF_LOCK, f"no LOSS_OF_LOCK interrupt (IRQ_STATUS 0x{pending:X})")

    result = await firmware.wait_lock(POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_wait_lock after the step")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 16)

    first = harness.cycle
    result = await firmware.set_divide(20, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_set_divide(20) after the step")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 20)
    log_lock_time(harness, harness.writes_to(DIVIDE, first)[0].first, "relock 16 to 20 after the step")
    harness.conclude()


@cocotb.test
async def divider_limit(dut):
    base = load_params()
    first_past = usable_top(base)
    mids = vmid_frequencies(base)
    limit = 1.002 * min(base.band_table_hz[first_past + 1])
    assert mids[first_past] < limit < mids[first_past + 1], "no divider limit between the two bands"
    params = replace(base, divider_limit_hz=limit)
    harness = await bench(dut, params, 20)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 20)
    await check_lock(harness, 20)
    usable = await harness.read_ok(USABLE)
    harness.check(usable & 0xF == first_past, f"USABLE {usable & 0xF}, not band {first_past}")
    ring = harness.trace.ring_hz[-1]
    harness.check(abs(ring / 5e9 - 1) < 1e-4, f"ring at {ring / 1e9:.4f} GHz, not 5.0 GHz")
    harness.check(ring < limit, f"locked above the divider limit of {limit / 1e9:.3f} GHz")
    harness.conclude()


@cocotb.test
async def no_band(dut):
    params = load_params().scaled(0.5)
    assert params.frequency(params.bands - 1, params.vctrl_span_v[1])[0] < 5e9, "a band reaches 5 GHz"
    harness = await bench(dut, params, 20)
    firmware = Firmware(harness)

    result = await firmware.power_up(20, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.ERROR_NO_BAND, "obeliq_power_up(20)")
    status = await harness.read_ok(STATUS)
    harness.check(status & STATUS_NO_BAND, f"NO_BAND clear (STATUS 0x{status:08X})")
    harness.check(status & STATUS_STATE == FAIL, f"state {STATES[status & STATUS_STATE]}, not fail")
    pending = await harness.read_ok(IRQ_STATUS)
    harness.check(pending & IRQ_NO_BAND, f"no NO_BAND interrupt (IRQ_STATUS 0x{pending:X})")
    harness.check(harness.irq, "irq low with NO_BAND pending and enabled")
    harness.check(not harness.lock_rises, f"lock flag raised at cycles {harness.lock_rises}")
    check_fail_bound(harness)

    # an invalid N + alpha is refused in fail as well
    harness.check(await harness.write(DIVIDE, 20 | 1 << 16), "DIVIDE write of 20 + 2^-16 in fail accepted")
    divide = await harness.read_ok(DIVIDE)
    harness.check(divide == 20, f"DIVIDE reads 0x{divide:08X} after a refused write in fail")
    harness.conclude()


@cocotb.test
async def reference_loss(dut):
    harness = await bench(dut)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)
    await harness.write(IRQ_STATUS, IRQ_ALL)

    lost = harness.cycle
    harness.stop_reference()
    raised = await harness.until(lambda h: h.irq, LOSS_CYCLES)
    harness.check(raised, "irq stayed low with the reference stopped")
    pending = await harness.read_ok(IRQ_STATUS)
    harness.check(pending & IRQ_REF_LOST, f"no REF_LOST interrupt (IRQ_STATUS 0x{pending:X})")

    recovery = cocotb.start_soon(firmware.recover_reference(POLLS))
    await harness.cycles(max(1, LOSS_CYCLES - (harness.cycle - lost)))
    harness.restore_reference()
    result = await recovery
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_recover_reference")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 16)
    log_lock_time(harness, lost + LOSS_CYCLES, "relock after the lost reference")
    harness.conclude()


@cocotb.test
@cocotb.parametrize(n=DIVIDES)
async def dead_gm(dut, n):
    harness = await bench(dut, replace(load_params(), dead_gm=True), n)
    firmware = Firmware(harness)

    result = await firmware.power_up(n, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.ERROR_NO_BAND, f"obeliq_power_up({n})")
    harness.check(not harness.lock_rises, f"lock flag raised at cycles {harness.lock_rises}")
    check_fail_bound(harness)
    harness.conclude()


def exact_voltage(params, band, n):
    """Control voltage at which the band runs exactly at N * f_ref."""
    low, high = params.vctrl_span_v
    target = n * params.loop.f_ref_hz
    for _ in range(60):
        middle = (low + high) / 2
        if params.frequency(band, middle)[0] < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def window_phase(params, band, v_ctrl, n):
    """Ring phase at the edge of the near window."""
    window = params.near_window_v * n / 16
    return float(np.arcsin(min(1.0, window / params.amplitude(band, v_ctrl))))


async def place_handoffs(harness, n, fraction):
    """At every entry to settle, the FLL leaves the ring exactly on frequency, with the phase at fraction of the
    window's edge (inside under 1, outside over 1)."""
    while True:
        await harness.until(lambda h: h.state == SETTLE, FAIL_BOUND)
        band = harness.outputs.band
        state = harness.chip.state
        state.v_ctrl = state.v_c1 = exact_voltage(harness.params, band, n)
        state.phase = fraction * window_phase(harness.params, band, state.v_ctrl, n)
        await harness.until(lambda h: h.state != SETTLE, FAIL_BOUND)


async def dead_gm_start(dut, params, n, fraction):
    # without leakage the ring keeps the hand-off's frequency, under 0.01 ps a cycle of drift
    params = replace(params, dead_gm=True, leak_ctrl_a=0.0, leak_c1_a=0.0)
    harness = await bench(dut, params, n)
    firmware = Firmware(harness)
    placer = cocotb.start_soon(place_handoffs(harness, n, fraction))

    result = await firmware.power_up(n, POLLS)
    placer.cancel()
    check_result(harness, firmware, result, obeliq_ctypes.ERROR_NO_BAND, f"obeliq_power_up({n})")
    harness.check(not harness.lock_rises, f"lock flag raised at cycles {harness.lock_rises}")
    check_fail_bound(harness)
    harness.conclude()


@cocotb.test
@cocotb.parametrize(n=[12, 16, 20], fraction=[cocotb.Param(0.8, "inside"), cocotb.Param(-1.5, "outside")])
async def dead_gm_exact(dut, n, fraction):
    await dead_gm_start(dut, load_params(), n, fraction)


def weak_kick(params):
    return replace(params, pump_a=tuple(WEAK_PUMP * current for current in params.pump_a))


@cocotb.test
async def cold_start_short_kick(dut):
    # at this crossing the first kick at N = 12 lands inside the window again, so the check repeats it
    harness = await bench(dut, load_params(CROSSING_FIGURES), 12)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 12)
    await check_lock(harness, 12)
    enable = harness.writes_to(CTRL)[-1].first
    kicks = kick_cycles(harness, enable)
    settles = harness.entries(SETTLE, enable)
    harness.check(2 <= len(kicks) <= SEQUENCER["KICK_TRIES"] and kicks[-1] < harness.lock_rises[0],
                  f"kicks at cycles {kicks} before the lock at {harness.lock_rises[:1]}, not a repeated kick")
    harness.check(len(settles) == 1, f"settle entered at cycles {settles}, not once")
    log_lock_time(harness, enable, "cold start at N = 12 on the figures of ss_passives_low")
    harness.conclude()


@cocotb.test
@cocotb.parametrize(n=[12, 20])
async def dead_gm_weak_kick(dut, n):
    await dead_gm_start(dut, weak_kick(load_params()), n, 0.8)


@cocotb.test
async def jitter_lock(dut):
    harness = await bench(dut, replace(load_params(), jitter_s=4e-12), 20)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 20)
    await check_lock(harness, 20)
    await harness.write(IRQ_STATUS, IRQ_ALL)

    first = harness.cycle
    await harness.cycles(JITTER_CYCLES)
    states = harness.trace.state[first:]
    dropped = [first + k for k, state in enumerate(states) if state != LOCKED]
    harness.check(not dropped, f"lock flag dropped at cycles {dropped[:5]}")
    pending = await harness.read_ok(IRQ_STATUS)
    harness.check(not pending & IRQ_LOSS_OF_LOCK, f"LOSS_OF_LOCK interrupt (IRQ_STATUS 0x{pending:X})")
    await check_lock(harness, 20)
    errors = harness.trace.array("error_s", first)
    cocotb.log.info(f"100 us locked: rms error {np.sqrt(np.mean(errors ** 2)) * 1e12:.2f} ps, "
                    f"worst {np.max(np.abs(errors)) * 1e12:.2f} ps")
    harness.conclude()


@cocotb.test
async def exact_handoff(dut):
    base = load_params()
    scale, band = exact_scale(base, 16)
    # a stiff preset leaves C1 exactly at vmid when acquire starts, which the measured 683 ohm
    # does not within the search, and the idle pump's leakage would move C1 off the exact frequency
    harness = await bench(dut, replace(base.scaled(scale), release_lag_s=0.0, preset_ohm=20.0, leak_ctrl_a=0.0,
                                       leak_c1_a=0.0))
    firmware = Firmware(harness)

    # the counter runs through the search's other bands, so the divided edge is held on the
    # reference through the search and acquire starts with no lag
    async def align():
        if await harness.until(lambda bench: bench.state in (PRESET, SEARCH), ALIGN_CYCLES):
            while harness.state in (PRESET, SEARCH):
                harness.chip.state.lag_s = 0.0
                harness.chip.state.phase = 0.0
                await harness.cycles(1)

    cocotb.start_soon(align())
    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)
    acquires = harness.entries(ACQUIRE)
    settles = harness.entries(SETTLE)
    assert acquires, "acquire never entered"
    entry = acquires[0]
    harness.check(harness.outputs.band == band, f"locked in band {harness.outputs.band}, not {band}")
    handoff = [cycle - entry for cycle in settles if cycle > entry]
    harness.check(handoff and handoff[0] <= HANDOFF_CYCLES,
                  f"hand-off {handoff[0] if handoff else 'never'} cycles after acquire, "
                  f"limit {HANDOFF_CYCLES}")

    # the case holds only if the pump stayed quiet at the exact frequency
    last = entry + (handoff[0] if handoff else HANDOFF_CYCLES)
    pulses = sum(harness.trace.up[entry:last]) + sum(harness.trace.down[entry:last])
    ring = np.array(harness.trace.ring_hz[entry:last])
    assert pulses == 0 and np.all(np.abs(ring / 4e9 - 1) < 1e-6), "acquire did not start exactly locked"
    harness.conclude()


@cocotb.test
async def divide_during_acquire(dut):
    base = load_params()
    harness = await bench(dut, base.scaled(half_step_scale(base, 16)[0]))

    await harness.write(IRQ_STATUS, IRQ_ALL)
    await harness.enable(16)
    reached = await harness.until(lambda h: h.state == ACQUIRE, LOCK_CYCLES)
    assert reached, "acquire never entered"

    first = harness.cycle
    refused = await harness.write(DIVIDE, 20)
    states = states_between(harness, first, harness.cycle)
    assert states <= set(BUSY) and harness.trace.state[first] == ACQUIRE, \
        f"the write spanned states {sorted(STATES[s] for s in states)}"
    harness.check(refused, "DIVIDE write in acquire accepted")
    divide = await harness.read_ok(DIVIDE)
    harness.check(divide & 0x1F == 16, f"DIVIDE reads {divide & 0x1F} after the refused write")

    locked = await harness.until(lambda h: h.locked, LOCK_CYCLES)
    harness.check(locked, "no lock at the old N")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 16)
    harness.check(harness.outputs.m == 8, f"m is {harness.outputs.m}, not 8")
    harness.conclude()


BAD_ADDRESSES = (0x01, 0x02, 0x14, 0x1C, 0x34, 0x38, 0x3C, 0x41, 0x94, 0x9C, 0xB4, 0xD4, 0xDC, 0xF4, 0xF8,
                 0xFF)
READ_ONLY = (STATUS, TP_COUNT, GAIN_TABLE, COUNT, USABLE, PUMP_TABLE, LEVEL_TABLE, band_count_address(0),
             band_count_address(15), kcount_address(12), kcount_address(20), level_count_address(12),
             level_count_address(20), ID)


async def check_bad_addresses(harness, when):
    before = await registers(harness)
    for address in BAD_ADDRESSES:
        _, refused = await harness.read(address)
        harness.check(refused, f"read of 0x{address:02X} {when} answered without pslverr")
        harness.check(await harness.write(address, 0xFFFFFFFF),
                      f"write of 0x{address:02X} {when} answered without pslverr")
    for address in READ_ONLY:
        harness.check(await harness.write(address, 0xFFFFFFFF),
                      f"write of read-only 0x{address:02X} {when} answered without pslverr")
    check_unchanged(harness, before, await registers(harness), f"by refused accesses {when}")
    identity = await harness.read_ok(ID)
    harness.check(identity == ID_VALUE, f"ID reads 0x{identity:08X} {when}")


@cocotb.test
async def apb_bad_address(dut):
    harness = await bench(dut)
    firmware = Firmware(harness)

    await check_bad_addresses(harness, "in off")
    await power_up(harness, firmware, 16)
    await check_bad_addresses(harness, "in locked")
    await check_lock(harness, 16)
    harness.conclude()


# 11.99 and 20.01 as words, then 20 + 2^-16 and 11 + 1 - 2^-16
INVALID_DIVIDES = (0, 10, 11, 21, 22, 24, 31, 64881 << 16 | 11, 655 << 16 | 20, 1 << 16 | 20, 0xFFFF << 16 | 11)


async def check_invalid_divides(harness, expected, when):
    for value in INVALID_DIVIDES:
        harness.check(await harness.write(DIVIDE, value), f"DIVIDE write of 0x{value:08X} {when} accepted")
        divide = await harness.read_ok(DIVIDE)
        harness.check(divide == expected, f"DIVIDE reads 0x{divide:08X} after writing 0x{value:08X} {when}")


@cocotb.test
async def apb_invalid_divide(dut):
    harness = await bench(dut)
    firmware = Firmware(harness)

    await check_invalid_divides(harness, 16, "in off")
    await power_up(harness, firmware, 18)
    await check_invalid_divides(harness, 18, "in locked")
    harness.check(harness.locked, "lock lost after refused DIVIDE writes")
    harness.check(harness.outputs.m == 9, f"m is {harness.outputs.m} after refused DIVIDE writes, not 9")
    await check_lock(harness, 18)
    harness.conclude()


@cocotb.test
async def apb_write_while_busy(dut):
    base = load_params()
    harness = await bench(dut, base.scaled(half_step_scale(base, 16)[0]))
    before = await registers(harness)
    plan = {
        START: [(CTRL, 0)],
        CALIBRATE: [(DIVIDE, 20), (gain_target_address(20), 0x123456), (CTRL, EN | RECAL)],
        PRESET: [(gain_target_address(12), 0x654321), (pump_target_address(14), 0x1234)],
        ACQUIRE: [(DIVIDE, 12)],
        SETTLE: [(CTRL, 0)],
    }

    await harness.enable(16)
    before["CTRL"] = EN
    for state, writes in plan.items():
        reached = await harness.until(lambda h, state=state: h.state == state, LOCK_CYCLES)
        if not harness.check(reached, f"{STATES[state]} never reached"):
            continue
        for address, value in writes:
            first = harness.cycle
            refused = await harness.write(address, value)
            states = states_between(harness, first, harness.cycle)
            if not states <= set(BUSY):
                harness.fail(f"write of 0x{address:02X} in {STATES[state]} spanned "
                             f"{sorted(STATES[s] for s in states)}")
                continue
            harness.check(refused, f"write of 0x{value:X} to 0x{address:02X} in {STATES[state]} accepted")

    locked = await harness.until(lambda h: h.locked, LOCK_CYCLES)
    harness.check(locked, "no lock after the refused writes")
    await harness.cycles(TAIL_CYCLES)
    check_unchanged(harness, before, await registers(harness), "by writes while busy")
    await check_lock(harness, 16)
    status = await harness.read_ok(STATUS)
    harness.check(len(harness.entries(CALIBRATE)) == 1, "the refused RECAL started a calibration")
    harness.check(status & STATUS_TABLE_VALID, "TABLE_VALID clear after the refused writes")
    harness.conclude()


# predicted preset
def steps(harness, first):
    """States entered from cycle first on, in order."""
    return [harness.trace.state[cycle] for cycle in sorted(
        cycle for state in range(len(STATES)) for cycle in harness.entries(state, first))]


async def check_tables(harness):
    """LEVEL_TABLE and PUMP_TABLE against model.gain from the logic's own counts and targets; the
    gain and pump tables are returned."""
    levels = await harness.read_ok(LEVEL_TABLE)
    pumps = await harness.read_ok(PUMP_TABLE)
    for n in DIVIDES:
        low, high, _ = level_counts(await harness.read_ok(level_count_address(n)))
        kcount = await harness.read_ok(kcount_address(n))
        target = await harness.read_ok(pump_target_address(n))
        harness.check(high - low == kcount, f"N = {n}: counts {low} and {high} do not give KCOUNT {kcount}")
        expected = predicted_code(low, high, n)
        harness.check(level_code(levels, n) == expected,
                      f"N = {n}: level code {level_code(levels, n)} from counts {low} and {high}, "
                      f"model.gain gives {expected}")
        expected = pump_code(kcount, target)
        harness.check(table_pump_code(pumps, n) == expected,
                      f"N = {n}: pump code {table_pump_code(pumps, n)}, model.gain gives {expected}")
    return await harness.read_ok(GAIN_TABLE), pumps


def hold_cycles(harness, release):
    """Cycles from the release for which C1 is held: BOOST_HOLD, or fewer when the pump's flags, seen
    FLAG_LATENCY cycles late, give a pulse after PULL_QUIET quiet cycles counted from PULL_WAIT on."""
    quiet = 0
    for cycle in range(SEQUENCER["BOOST_HOLD"]):
        index = release + cycle - FLAG_LATENCY
        seen = harness.trace.up[index] or harness.trace.down[index]
        if cycle == SEQUENCER["BOOST_HOLD"] - 1 or (quiet == SEQUENCER["PULL_QUIET"] and seen):
            return cycle + 1
        quiet = 0 if seen or cycle < SEQUENCER["PULL_WAIT"] else min(quiet + 1, SEQUENCER["PULL_QUIET"])


def check_preset_path(harness, first, n, codes):
    """The relock went preset, acquire, settle and locked, with the release on one edge, the
    divide's own g and ps from the preset on, and C1 held and the boost off for the hold after the release."""
    entered = steps(harness, first)
    harness.check(entered[:4] == [PRESET, ACQUIRE, SETTLE, LOCKED],
                  f"relock to {n} went {[STATES[state] for state in entered]}")
    gains, pumps = codes
    expected = (gain_code(gains, n), table_pump_code(pumps, n))
    presets = harness.entries(PRESET, first)
    if presets:
        used = {(decode(word).g, decode(word).ps) for word in harness.trace.settings[presets[0] + 1:]}
        harness.check(used == {expected}, f"relock to {n}: g and ps {sorted(used)}, not {expected}")
    acquires = harness.entries(ACQUIRE, first)
    if acquires:
        harness.check(harness.released_with_pull(acquires[0]),
                      f"rstn and pull not raised together under the preset at cycle {acquires[0]}")
        settles = [cycle - acquires[0] for cycle in harness.entries(SETTLE, first)]
        earliest = SEQUENCER["BAND_GAP"] + 4 * SEQUENCER["W"]
        harness.check(settles and settles[0] >= earliest,
                      f"hand-off {settles[:1]} cycles after the release, before four windows ({earliest})")
        if settles:
            hold = hold_cycles(harness, acquires[0])
            boost = [decode(word).boost_en for word in harness.trace.settings[acquires[0]:acquires[0] + settles[0] + 1]]
            late = [cycle for cycle, on in enumerate(boost) if on != (hold <= cycle < settles[0])]
            harness.check(not late, f"boost_en wrong {late[:1]} cycles after the release, not high from {hold} "
                                    f"cycles to the hand-off")
            held = [(decode(word).preset, decode(word).pull)
                    for word in harness.trace.settings[acquires[0]:acquires[0] + settles[0] + 1]]
            wrong = [cycle for cycle, pair in enumerate(held) if pair != (cycle < hold,) * 2]
            harness.check(not wrong, f"preset and pull wrong {wrong[:1]} cycles after the release, not high "
                                     f"for the first {hold} cycles")


def prediction_factor(params, band, code, n, error_hz):
    """Factor on a band that puts the ring error_hz off N * f_ref at the level of code."""
    return (n * params.loop.f_ref_hz + error_hz) / params.frequency(band, params.level(code))[0]


@cocotb.test
@cocotb.parametrize(corner=["tt", "ss"], error_mhz=[12, -12, 50, -50])
async def relock_phases(dut, corner, error_mhz):
    base = load_params(FIGURES[corner])
    harness = await bench(dut, base, 16)
    firmware = Firmware(harness)
    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)
    codes = await check_tables(harness)

    # each divide's band scaled so that its prediction leaves the ring error_mhz off,
    # the band of 16 only once the ring has left it
    levels = await harness.read_ok(LEVEL_TABLE)
    factors = {}
    for n in (16, 20):
        band = level_counts(await harness.read_ok(level_count_address(n)))[2]
        code = level_code(levels, n)
        assert code is not None, f"no prediction for N = {n} at {corner}"
        factors[band] = prediction_factor(base, band, code, n, error_mhz * 1e6)
    assert len(factors) == 2, f"N = 16 and 20 share a band at {corner}"
    first_band, second_band = factors
    only = np.ones(base.bands)
    only[second_band] = factors[second_band]
    both = only.copy()
    both[first_band] = factors[first_band]

    lags = np.linspace(-RELEASE_LAG_S, RELEASE_LAG_S, RELOCK_PHASES)
    times = []
    worst = 0.0
    for index, lag in enumerate(lags):
        n = 20 if index % 2 == 0 else 16
        params = base.scaled(only if index == 0 else both)
        harness.set_params(replace(params, release_lag_s=float(lag)))
        harness.chip.state.phase = 2 * np.pi * ((index * GOLDEN) % 1.0)

        first = harness.cycle
        result = await firmware.set_divide(n, POLLS)
        check_result(harness, firmware, result, obeliq_ctypes.OK, f"relock {index} to {n}")
        await harness.cycles(SETTLED_CYCLES)
        write = harness.writes_to(DIVIDE, first)[0].first
        check_preset_path(harness, write, n, codes)
        for offset in harness.handoff_offsets(write):
            worst = max(worst, abs(offset))
            harness.check(abs(offset) <= HANDOFF_LIMIT_HZ,
                          f"relock {index} to {n} (lag {lag * 1e9:+.3f} ns): hand-off with C1 "
                          f"{offset / 1e6:+.1f} MHz off")
        lock_ns = harness.lock_time_ns(write)
        harness.check(lock_ns is not None, f"relock {index} to {n}: no true error under 10 ps")
        if lock_ns is not None:
            times.append(lock_ns)
            harness.check(lock_ns <= RELOCK_LIMIT_NS, f"relock {index} to {n} (lag {lag * 1e9:+.3f} ns) took "
                                                      f"{lock_ns:.0f} ns, over {RELOCK_LIMIT_NS} ns")
        cocotb.log.info(f"relock {index} to {n}, lag {lag * 1e9:+.3f} ns: "
                        f"{'no lock' if lock_ns is None else f'{lock_ns:.0f} ns'}")
    if times:
        cocotb.log.info(f"{corner}, prediction {error_mhz:+d} MHz: {len(times)} relocks in {min(times):.0f} to "
                        f"{max(times):.0f} ns, worst C1 at hand-off {worst / 1e6:.2f} MHz off")
    harness.conclude()


def outside_params(base, n):
    """The band of N flattened so that N * f_ref lies OUTSIDE_EXCESS_V above vmid, past the top code."""
    band, _ = chosen_band(base, n)
    target = n * base.loop.f_ref_hz
    mids = vmid_frequencies(base)
    below = min(target - mids[band - 1], mids[band + 1] - target) / 4
    slope = below / OUTSIDE_EXCESS_V
    row = [target - below + slope * (point - base.vmid_v) for point in base.band_vctrl_v]
    table = [list(item) for item in base.band_table_hz]
    table[band] = row
    return replace(base, band_table_hz=tuple(tuple(item) for item in table)), band


@cocotb.test
async def prediction_outside(dut):
    params, band = outside_params(load_params(), 20)
    harness = await bench(dut, params, 20)
    before = await registers(harness)
    await harness.enable(20)
    before.update(CTRL=EN, DIVIDE=20)

    # the search is busy as well, so a write in it is refused
    reached = await harness.until(lambda h: h.state == SEARCH, LOCK_CYCLES)
    if harness.check(reached, "search never reached"):
        first = harness.cycle
        refused = await harness.write(gain_target_address(12), 0x654321)
        states = states_between(harness, first, harness.cycle)
        harness.check(states == {SEARCH}, f"the write spanned {sorted(STATES[s] for s in states)}")
        harness.check(refused, "GAIN_TARGET write in search accepted")

    locked = await harness.until(lambda h: h.locked, LOCK_CYCLES)
    harness.check(locked, "no lock after the search")
    await harness.cycles(TAIL_CYCLES)
    check_unchanged(harness, before, await registers(harness), "by a write in search")
    await check_lock(harness, 20)
    await check_tables(harness)
    levels = await harness.read_ok(LEVEL_TABLE)
    harness.check(level_code(levels, 20) is None, f"N = 20 predicted at code {level_code(levels, 20)}")
    entered = steps(harness, harness.writes_to(CTRL)[-1].first)
    harness.check(PRESET not in entered and SEARCH in entered,
                  f"cold start went {[STATES[state] for state in entered]}")
    harness.check(harness.outputs.band == band, f"locked in band {harness.outputs.band}, not {band}")
    harness.conclude()


@cocotb.test
async def supply_step_at_relock(dut):
    base = load_params()
    harness = await bench(dut, base, 16)
    firmware = Firmware(harness)

    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)

    # every band 22 to 41% faster once the preset has started, so that its count misses
    async def step():
        if await harness.until(lambda h: h.state == PRESET, LOCK_CYCLES):
            harness.set_params(base.scaled(np.linspace(1.22, 1.41, base.bands)))

    stepped = cocotb.start_soon(step())
    first = harness.cycle
    result = await firmware.set_divide(20, POLLS)
    await stepped
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_set_divide(20) with the step")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 20)
    entered = steps(harness, harness.writes_to(DIVIDE, first)[0].first)
    harness.check(entered[:3] == [PRESET, SEARCH, ACQUIRE],
                  f"relock with the step went {[STATES[state] for state in entered]}")
    log_lock_time(harness, harness.writes_to(DIVIDE, first)[0].first, "relock 16 to 20 at the step")
    harness.conclude()


@cocotb.test
@cocotb.parametrize((("n_from", "n_to"), [(12, 20), (20, 12)]))
async def relock_predicted(dut, n_from, n_to):
    harness = await bench(dut, load_params(), n_from)
    firmware = Firmware(harness)

    await power_up(harness, firmware, n_from)
    await check_lock(harness, n_from)
    codes = await check_tables(harness)
    first = harness.cycle
    result = await firmware.set_divide(n_to, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, f"obeliq_set_divide({n_to})")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, n_to)
    write = harness.writes_to(DIVIDE, first)[0].first
    check_preset_path(harness, write, n_to, codes)
    for offset in harness.handoff_offsets(write):
        harness.check(abs(offset) <= HANDOFF_LIMIT_HZ, f"hand-off with C1 {offset / 1e6:+.1f} MHz off")
    harness.check(not kick_cycles(harness, write), "kick at a divide change after a lock that had shown gm working")
    log_lock_time(harness, write, f"relock {n_from} to {n_to}")
    harness.conclude()


# fractional divide
PIPELINE_CYCLES = 3
PERIOD_RESET = 2100
MEAN_CYCLES = 1 << FRACTION_BITS
FRACTION_LIMIT = 2 * MEAN_CYCLES + 8000
ODD_CYCLES = 1024
CHANGE_CYCLES = 300


class FractionRecord:
    """running, d, modulus, blank, m, g and ps at every falling reference edge, and the sequencer's state."""

    def __init__(self, dut):
        self.dut = dut
        self.running = dut.ctrl.fraction_running
        self.state_handle = find_state(dut.ctrl)
        self.rows = []
        self.states = []
        self.last_rise = None
        self._task = cocotb.start_soon(self._record())

    async def _record(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            row = (int(self.running.value), int(dut.d.value), int(dut.modulus.value), int(dut.blank.value),
                   int(dut.m.value), int(dut.g.value), int(dut.ps.value))
            if row[0] and not (self.rows and self.rows[-1][0]):
                self.last_rise = len(self.rows)
            self.rows.append(row)
            state = self.state_handle.value
            self.states.append(int(state) if state.is_resolvable else -1)

    def running_for(self):
        """Rows since the path last started, 0 while it is stopped."""
        if not self.rows or not self.rows[-1][0] or self.last_rise is None:
            return 0
        return len(self.rows) - self.last_rise

    def stop(self):
        self._task.cancel()

    def segments(self):
        """[first, last) of every run of running high."""
        runs, first = [], None
        for index, row in enumerate(self.rows):
            if row[0] and first is None:
                first = index
            elif not row[0] and first is not None:
                runs.append((first, index))
                first = None
        if first is not None:
            runs.append((first, len(self.rows)))
        return runs

    def outputs(self, first, last):
        """(code, modulus, lag) of the steps of a run; the pipeline puts step 1 PIPELINE_CYCLES rows on."""
        rows = self.rows[first + PIPELINE_CYCLES:last + PIPELINE_CYCLES]
        return [(row[1], row[2], bool(row[3])) for row in rows]


def compare_segment(harness, record, first, last, word, period, label):
    """The run's code, modulus and lag against model.fraction, bit for bit; the steps compared."""
    m = word & 0x1F
    got = record.outputs(first, last)
    expected = [(c.code, c.modulus - (m >> 1), c.lag) for c in FractionPath(word, period).run(len(got))]
    wrong = [k for k, (a, b) in enumerate(zip(got, expected)) if a != b]
    if wrong:
        k = wrong[0]
        harness.fail(f"{label}: {len(wrong)} of {len(got)} steps differ from model.fraction, first at step {k + 1}: "
                     f"(d, modulus, blank) {got[k]}, expected {expected[k]}")
    moduli = {row[4] for row in record.rows[first + PIPELINE_CYCLES:last + PIPELINE_CYCLES]}
    harness.check(moduli == {m >> 1}, f"{label}: m output {sorted(moduli)}, not {m >> 1}")
    return got


async def fraction_bench(dut):
    """The logic without the model: the ring clock stays still, so the sequencer ends in fail after two
    calibrations, and the fraction path runs on from its last start."""
    harness = Harness(dut, load_params(), 16)
    await harness.reset()
    return harness, Firmware(harness)


async def store_divide(harness, firmware, value, period):
    result, read = await firmware.read_dtc_period()
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_read_dtc_period")
    harness.check(read == PERIOD_RESET, f"DTC_PERIOD reads {read} after reset, not {PERIOD_RESET}")
    if period != PERIOD_RESET:
        result = await firmware.set_dtc_period(period)
        check_result(harness, firmware, result, obeliq_ctypes.OK, f"obeliq_set_dtc_period({period})")
        result, read = await firmware.read_dtc_period()
        harness.check(read == period, f"DTC_PERIOD reads {read} after writing {period}")
    result = await firmware.set_divide(value, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, f"obeliq_set_divide({value!r})")
    result, read = await firmware.read_divide()
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_read_divide")
    word = divide_word(value)
    harness.check(read == divide_value(word), f"DIVIDE reads {read!r}, not {divide_value(word)!r}")
    return word


async def run_to_fail(harness, record, steps):
    """Enable, then wait for fail and for steps of the path's last run."""
    await harness.write(CTRL, EN)
    while True:
        await FallingEdge(harness.dut.ref_clk)
        if record.states and record.states[-1] == FAIL and record.running_for() >= steps + PIPELINE_CYCLES:
            return True
        if len(record.rows) > steps + FRACTION_LIMIT:
            harness.fail(f"no run of {steps} steps in fail within {len(record.rows)} cycles "
                         f"(state {record.states[-1] if record.states else 'unknown'})")
            return False


@cocotb.test
@cocotb.parametrize(case=[cocotb.Param((12, 1, 3024), "alpha_2e-16"), cocotb.Param((16, 256, 2100), "alpha_2e-8"),
                          cocotb.Param((19, 21845, 1024), "alpha_third"), cocotb.Param((13, 32768, 2100), "alpha_half"),
                          cocotb.Param((19, 65535, 2100), "alpha_top")])
async def fraction_sequence(dut, case):
    """Code, modulus and lag against model.fraction over 2^17 cycles, every earlier start of the path as well,
    and the mean modulus (N + alpha)/2."""
    n, alpha, period = case
    value = n + alpha / 2 ** FRACTION_BITS
    harness, firmware = await fraction_bench(dut)
    word = await store_divide(harness, firmware, value, period)
    harness.check(word == alpha << 16 | n, f"{value!r} rounds to 0x{word:08X}")
    record = FractionRecord(dut)
    steps = 2 * MEAN_CYCLES
    await run_to_fail(harness, record, steps)
    record.stop()

    runs = record.segments()
    harness.check(len(runs) >= 2, f"the path started {len(runs)} times, not once at each start")
    for index, (first, last) in enumerate(runs[:-1]):
        compare_segment(harness, record, first, last, word, period, f"run {index + 1} of {len(runs)}")
    first, last = runs[-1]
    got = compare_segment(harness, record, first, last - PIPELINE_CYCLES, word, period, "last run")[:steps]
    if harness.check(len(got) == steps, f"last run of {len(got)} steps, not {steps}"):
        x = Fraction(n) + Fraction(alpha, 2 ** FRACTION_BITS)
        half = sum(n // 2 + row[1] for row in got[:MEAN_CYCLES])
        whole = sum(n // 2 + row[1] for row in got)
        # (N + alpha)/2 has 17 fraction bits: 2^16 cycles give it exactly for an even alpha, and
        # half a count over for an odd one, and 2^17 cycles give it exactly for every alpha
        harness.check(half == math.ceil(MEAN_CYCLES * x / 2),
                      f"{MEAN_CYCLES} moduli sum to {half}, not {math.ceil(MEAN_CYCLES * x / 2)}")
        if alpha % 2 == 0:
            harness.check(Fraction(half, MEAN_CYCLES) == x / 2, f"mean modulus {half / MEAN_CYCLES} over "
                                                                f"{MEAN_CYCLES} cycles, not {float(x / 2)}")
        harness.check(Fraction(whole, steps) == x / 2,
                      f"mean modulus {whole / steps} over {steps} cycles, not {float(x / 2)}")
        codes = [row[0] for row in got]
        top = -(-codes_per_period(word, period) // 4096) + 1 + CODE_OFFSET
        harness.check(0 <= min(codes) and max(codes) <= top, f"codes {min(codes)} to {max(codes)}, over {top}")
        blanked = sum(row[2] for row in got) / steps
        harness.check(abs(blanked - 0.5) < 1e-3, f"{blanked:.4f} of the cycles blanked, not half")
        cocotb.log.info(f"N + alpha = {value!r}: codes {min(codes)} to {max(codes)}, mean modulus "
                        f"{whole / steps} over {steps} cycles, {blanked:.4f} blanked")
    harness.conclude()


@cocotb.test
@cocotb.parametrize(n=[13, 15, 17, 19])
async def odd_divide(dut, n):
    """An odd N with alpha = 0: the code stays put while the modulus and the blank alternate."""
    harness, firmware = await fraction_bench(dut)
    word = await store_divide(harness, firmware, n, PERIOD_RESET)
    harness.check(word == n, f"{n} gives the word 0x{word:08X}")
    record = FractionRecord(dut)
    await run_to_fail(harness, record, ODD_CYCLES)
    record.stop()
    first, last = record.segments()[-1]
    got = compare_segment(harness, record, first, last - PIPELINE_CYCLES, word, PERIOD_RESET, f"N = {n}")
    harness.check({row[0] for row in got} == {CODE_OFFSET}, f"codes {sorted({row[0] for row in got})} at N = {n}")
    harness.check([row[1] for row in got[:8]] == [1, 0] * 4 and [row[2] for row in got[:8]] == [True, False] * 4,
                  f"modulus and blank {got[:8]} at N = {n}, not alternating from M + 1 and blanked")
    harness.conclude()


@cocotb.test
async def refused_fraction_writes(dut):
    """11.99 and 20.01 refused by the library before the bus and by the logic on the bus, and DTC_PERIOD
    outside its range, each leaving the register as it was."""
    harness, firmware = await fraction_bench(dut)
    word = await store_divide(harness, firmware, 16.5, PERIOD_RESET)
    for value in (11.99, 20.01):
        accesses = len(harness.bus_log)
        result = await firmware.set_divide(value, POLLS)
        check_result(harness, firmware, result, obeliq_ctypes.ERROR_INVALID_DIVIDE, f"obeliq_set_divide({value})")
        harness.check(len(harness.bus_log) == accesses, f"obeliq_set_divide({value}) reached the bus")
        raw = round((value % 1) * 2 ** FRACTION_BITS) << 16 | int(value)
        harness.check(await harness.write(DIVIDE, raw), f"DIVIDE write of {value} (0x{raw:08X}) accepted")
        divide = await harness.read_ok(DIVIDE)
        harness.check(divide == word, f"DIVIDE reads 0x{divide:08X} after writing {value}, not 0x{word:08X}")

    for period in (1023, 3025):
        accesses = len(harness.bus_log)
        result = await firmware.set_dtc_period(period)
        check_result(harness, firmware, result, obeliq_ctypes.ERROR_INVALID_PERIOD, f"obeliq_set_dtc_period({period})")
        harness.check(len(harness.bus_log) == accesses, f"obeliq_set_dtc_period({period}) reached the bus")
        harness.check(await harness.write(DTC_PERIOD, period), f"DTC_PERIOD write of {period} accepted")
        read = await harness.read_ok(DTC_PERIOD)
        harness.check(read == PERIOD_RESET, f"DTC_PERIOD reads {read} after writing {period}")
    harness.conclude()


@cocotb.test
async def fraction_divide_change(dut):
    """Lock at 16, a change to 16.25 and back to 16 through the library: the path restarts at each divide,
    runs against model.fraction at 16.25 with the pump code doubled, and is fixed again once locked at 16.
    The model's ring runs at an integer divide, so 16.25 is not expected to lock and ends in fail."""
    harness = await bench(dut)
    firmware = Firmware(harness)
    record = FractionRecord(dut)
    await power_up(harness, firmware, 16)
    await check_lock(harness, 16)
    pumps = await harness.read_ok(PUMP_TABLE)
    gains = await harness.read_ok(GAIN_TABLE)

    def check_fixed(first, label):
        rows = [row for row, state in zip(record.rows[first:], record.states[first:]) if state == LOCKED]
        harness.check(rows and {row[1:4] for row in rows} == {(CODE_OFFSET, 0, 0)},
                      f"{label}: d, modulus and blank {sorted({row[1:4] for row in rows})} while locked")

    check_fixed(0, "locked at 16")
    mark = len(record.rows)
    change = harness.cycle
    result = await firmware.set_divide(16.25, 0)
    check_result(harness, firmware, result, obeliq_ctypes.ERROR_TIMEOUT, "obeliq_set_divide(16.25) with no poll")
    settled = await harness.until(lambda h: h.state in (LOCKED, FAIL), FAIL_BOUND)
    harness.check(settled, "neither locked nor fail after the change to 16.25")
    word = divide_word(16.25)
    runs = [run for run in record.segments() if run[0] >= mark]
    harness.check(runs, "the path did not restart at 16.25")
    for index, (first, last) in enumerate(runs):
        last = min(last, len(record.rows) - PIPELINE_CYCLES)
        compare_segment(harness, record, first, last, word, PERIOD_RESET, f"16.25, run {index + 1}")
    expected = (gain_code(gains, 16), min(2 * table_pump_code(pumps, 16) + 1, 15))
    used = {row[5:7] for row, state in zip(record.rows[mark:], record.states[mark:]) if state in (ACQUIRE, SETTLE)}
    harness.check(used == {expected}, f"g and ps {sorted(used)} in acquire and settle at 16.25, not {expected}")

    # the chip model's fractional run takes the search's length from its windows and the chooser
    searches = harness.entries(SEARCH, change)
    acquires = [cycle for cycle in harness.entries(ACQUIRE, change) if searches and cycle > searches[0]]
    if harness.check(searches and acquires, "no search and acquire after the change to 16.25"):
        band = decode(harness.trace.settings[acquires[0]]).band
        modelled = search_cycles(harness.params, band, 16.25)
        harness.check(acquires[0] - searches[0] == modelled, f"search of {acquires[0] - searches[0]} cycles at 16.25 "
                                                             f"in band {band}, model.chip gives {modelled}")
    cocotb.log.info(f"16.25: {len(runs)} runs of the path, {sum(last - first for first, last in runs)} steps compared, "
                    f"ended in {STATES[harness.state] if harness.state >= 0 else 'an unknown state'}")

    mark = len(record.rows)
    result = await firmware.set_divide(16, POLLS)
    check_result(harness, firmware, result, obeliq_ctypes.OK, "obeliq_set_divide(16) after 16.25")
    await harness.cycles(TAIL_CYCLES)
    await check_lock(harness, 16)
    check_fixed(mark, "locked at 16 again")
    harness.check(harness.outputs.ps == table_pump_code(pumps, 16),
                  f"ps {harness.outputs.ps} at 16, not the table's {table_pump_code(pumps, 16)}")
    record.stop()
    harness.conclude()


# each case: the table's scale and the bands moved further, the divide, the band its search chooses, the stored
# bands of the even divides, the even divide whose codes the rule gives and another one whose codes differ; every
# search lies a count or more clear of the other band
SEARCHED_BAND_CASES = [
    cocotb.Param(((1.0, ()), 15 + 2 ** -8, 2, (1, 2, 3, 4, 5), 14, 16), "lower"),
    cocotb.Param(((0.95, ()), 14.875, 3, (1, 2, 3, 4, 6), 16, 14), "higher"),
    cocotb.Param(((0.75, ()), 14.875, 5, (3, 4, 6, 8, 10), 14, 16), "no_holder"),
    cocotb.Param(((1.0, ((3, 0.88), (4, 0.934))), 17, 4, (1, 2, 4, 4, 5), 18, 16), "tie"),
]


@cocotb.test
@cocotb.parametrize(case=SEARCHED_BAND_CASES)
async def fraction_searched_band(dut, case):
    """A cold start at a divide other than an even integer: g and ps in acquire and settle are the codes of the
    nearest even divide whose stored band the search chose, the higher on a tie, or of the nearest even divide
    where none holds it, as model.chip.code_divide gives them."""
    (scale, moved), value, band_wanted, stored_wanted, expected, rival = case
    params = load_params()
    factors = np.full(params.bands, scale)
    for band, factor in moved:
        factors[band] *= factor
    harness = await bench(dut, params.scaled(factors))
    firmware = Firmware(harness)
    record = FractionRecord(dut)
    result = await firmware.power_up(value, 0)
    check_result(harness, firmware, result, obeliq_ctypes.ERROR_TIMEOUT, f"obeliq_power_up({value}) with no poll")
    settled = await harness.until(lambda h: h.state in (LOCKED, FAIL), FAIL_BOUND)
    harness.check(settled, f"neither locked nor fail at {value}")
    record.stop()
    pumps = await harness.read_ok(PUMP_TABLE)
    gains = await harness.read_ok(GAIN_TABLE)
    stored = {n: level_counts(await harness.read_ok(level_count_address(n)))[2] for n in DIVIDES}
    harness.check(tuple(stored.values()) == stored_wanted, f"stored bands {stored}, not {stored_wanted}")

    def codes(n):
        return gain_code(gains, n), min(2 * table_pump_code(pumps, n) + 1, 15)

    searches = harness.entries(SEARCH)
    acquires = [cycle for cycle in harness.entries(ACQUIRE) if searches and cycle > searches[0]]
    if harness.check(acquires, f"no search and acquire at {value}"):
        band = decode(harness.trace.settings[acquires[0]]).band
        harness.check(band == band_wanted, f"the search at {value} chose band {band}, not {band_wanted}")
        even = code_divide(value, band, stored)
        harness.check(even == expected, f"model.chip.code_divide gives {even} at {value} in band {band}, "
                                        f"not {expected}")
        harness.check(codes(expected) != codes(rival),
                      f"the codes {codes(expected)} of {expected} equal those of {rival}")
        used = {row[5:7] for row, state in zip(record.rows, record.states) if state in (ACQUIRE, SETTLE)}
        harness.check(used == {codes(expected)}, f"g and ps {sorted(used)} in acquire and settle at {value} in "
                                                 f"band {band}, not {codes(expected)} of {expected}")
        cocotb.log.info(f"{value}: band {band}, stored bands {stored}, g and ps {sorted(used)}, codes of {expected} "
                        f"where the nearest even divide is {even_divide(value)}")
    harness.conclude()

# pump flags of blanked comparisons
# a blank set on edge k belongs to the comparison at edge k + 1, whose flag lands in the cycle after that edge
# and is seen two edges later through the toggle's synchroniser, so it reaches the counts on edge k + 4
SEEN_ROWS = 3
COUNTED_ROWS = 4
FLAG_RUN = 900
STEADY_TOP = 31
QUIET_TOP = (1 << SEQUENCER["HANDOFF_QUIET"].bit_length()) - 1
UP_REQUEST = 1 << 2
DOWN_REQUEST = 1 << 3


class FlagDriver:
    """At every falling reference edge, blank, the sequencer's flags and counts, and a request for the pump flags
    of the comparison that the blank of the row before belongs to; choose(k, blanks) gives (up, down) of row k's
    comparison, with blanks known up to row k + 1."""

    def __init__(self, dut, choose):
        self.dut = dut
        self.sequencer = dut.ctrl.sequencer
        self.running = dut.ctrl.fraction_running
        self.choose = choose
        self.blanks = []
        self.rows = []
        self.flags = {}
        self.first = None
        self._task = cocotb.start_soon(self._drive())

    async def _drive(self):
        dut, sequencer = self.dut, self.sequencer
        while True:
            await FallingEdge(dut.tick)
            self.blanks.append(bool(int(dut.blank.value)))
            self.rows.append(tuple(int(handle.value) for handle in (
                sequencer.steady, sequencer.quiet, sequencer.last_up, sequencer.last_down, sequencer.up_seen,
                sequencer.down_seen, sequencer.pulse, self.running)))
            row = len(self.blanks) - 1
            if self.first is None and int(self.running.value):
                self.first = row
            up = down = False
            if self.first is not None and row - 1 >= self.first:
                up, down = self.choose(row - 1, self.blanks)
                if up or down:
                    self.flags[row - 1] = (up, down)
            dut.analog.value = UP_REQUEST * int(up) | DOWN_REQUEST * int(down)

    def stop(self):
        self._task.cancel()
        self.dut.analog.value = 0

    async def run(self, rows):
        while self.first is None or len(self.rows) < self.first + rows:
            await FallingEdge(self.dut.tick)
        self.stop()


async def drive_flags(dut, value, choose):
    harness, firmware = await fraction_bench(dut)
    await store_divide(harness, firmware, value, PERIOD_RESET)
    driver = FlagDriver(dut, choose)
    await harness.write(CTRL, EN)
    await driver.run(FLAG_RUN)
    harness.check(all(row[7] for row in driver.rows[driver.first:]), "the fraction path restarted during the run")
    return harness, driver


def expected_counts(driver):
    """The counts of every row from the flags driven and the blanks, flags of a blanked comparison left out;
    a row that the rule does not reach keeps the recorded value."""
    rows = driver.rows
    expected = {}
    for k in range(driver.first, len(rows) - COUNTED_ROWS):
        steady, quiet, last_up, last_down = expected.get(k + COUNTED_ROWS - 1, rows[k + COUNTED_ROWS - 1][:4])
        up, down = driver.flags.get(k, (False, False))
        if not driver.blanks[k]:
            change = (up and down) or (up and last_down) or (down and last_up)
            steady = 0 if change else min(steady + 1, STEADY_TOP)
            quiet = 0 if up or down else min(quiet + 1, QUIET_TOP)
            if up or down:
                last_up, last_down = int(up), int(down)
        expected[k + COUNTED_ROWS] = (steady, quiet, int(last_up), int(last_down))
    return expected


def check_flags(harness, driver, label):
    rows = driver.rows
    last = len(rows) - COUNTED_ROWS
    span = range(driver.first + SEEN_ROWS, last + SEEN_ROWS)
    seen = {row for row in span if rows[row][4] or rows[row][5]}
    wanted = {k + SEEN_ROWS for k in driver.flags if k < last}
    harness.check(seen == wanted, f"{label}: flags seen at rows {sorted(seen)[:8]}, not {sorted(wanted)[:8]}")
    counted = {row for row in span if rows[row][6]}
    wanted = {k + SEEN_ROWS for k in driver.flags if k < last and not driver.blanks[k]}
    harness.check(counted == wanted, f"{label}: pulses counted at rows {sorted(counted)[:8]}, "
                                     f"not {sorted(wanted)[:8]}")
    expected = expected_counts(driver)
    wrong = [row for row, counts in expected.items() if rows[row][:4] != counts]
    if wrong:
        harness.fail(f"{label}: {len(wrong)} rows with counts off the rule, first at row {wrong[0]}: (steady, "
                     f"quiet, last_up, last_down) {rows[wrong[0]][:4]}, expected {expected[wrong[0]]}")
    return counted


@cocotb.test
async def blanked_flags(dut):
    """At 16 + 2^-8 the pump is blanked in runs of 256 comparisons, and every blanked comparison gets an up flag,
    a down flag or both: no pulse is counted, and steady, quiet and the last polarity hold in those cycles."""
    pattern = ((True, False), (False, True), (True, True))
    harness, driver = await drive_flags(dut, 16 + 2 ** -8,
                                        lambda k, blanks: pattern[k % 3] if blanks[k] else (False, False))
    blanked = sum(driver.blanks[driver.first:-1])
    harness.check(len(driver.flags) == blanked and 400 < blanked < 600,
                  f"{len(driver.flags)} flags driven in {blanked} blanked comparisons")
    counted = check_flags(harness, driver, "16 + 2^-8")
    harness.check(not counted, f"{len(counted)} pulses counted from blanked comparisons")
    for k in driver.flags:
        if k + COUNTED_ROWS < len(driver.rows):
            before, after = driver.rows[k + COUNTED_ROWS - 1][:4], driver.rows[k + COUNTED_ROWS][:4]
            if not harness.check(before == after, f"counts {before} moved to {after} by the flag of blanked "
                                                  f"comparison {k}"):
                break
    steady = [row[0] for row in driver.rows[driver.first:]]
    harness.check(max(steady) == STEADY_TOP and steady[-1] == STEADY_TOP,
                  f"steady peaks at {max(steady)} and ends at {steady[-1]}, not held at {STEADY_TOP}")
    harness.check({row[2:4] for row in driver.rows} == {(0, 0)}, "a blanked flag set the last polarity")
    harness.conclude()


def edge_flags(k, blanks):
    """The last and first comparison of every run of blanked or unblanked ones, up and down in turn."""
    if k < 1 or k + 1 >= len(blanks) or (blanks[k] == blanks[k - 1] and blanks[k] == blanks[k + 1]):
        return False, False
    return (True, False) if blanks[k] != blanks[k + 1] else (False, True)


def alternate_flags(k, blanks):
    """An up flag in every blanked comparison and a down flag in every other."""
    return (True, False) if blanks[k] else (False, True)


@cocotb.test
@cocotb.parametrize(case=[cocotb.Param((16 + 2 ** -8, edge_flags), "runs_of_256"),
                          cocotb.Param((13, alternate_flags), "odd_divide")])
async def unblanked_flags(dut, case):
    """Flags on both sides of each change of blank, an unblanked comparison after a blanked one and before one:
    every flag of an unblanked comparison is counted, in its own cycle, and no other."""
    value, choose = case
    harness, driver = await drive_flags(dut, value, choose)
    counted = check_flags(harness, driver, f"N + alpha = {value!r}")
    unblanked = [k for k in driver.flags if not driver.blanks[k] and k < len(driver.rows) - COUNTED_ROWS]
    after = [k for k in unblanked if driver.blanks[k - 1]]
    before = [k for k in unblanked if k + 1 < len(driver.blanks) and driver.blanks[k + 1]]
    harness.check(len(after) >= 2 and len(before) >= 2,
                  f"{len(after)} flagged comparisons after a blanked one and {len(before)} before one")
    harness.check(len(counted) == len(unblanked), f"{len(counted)} pulses counted of {len(unblanked)} unblanked flags")
    if choose is alternate_flags:
        harness.check({row[2:4] for row in driver.rows[driver.first + 2 * COUNTED_ROWS:]} == {(0, 1)},
                      "a blanked up flag set the last polarity")
    cocotb.log.info(f"N + alpha = {value!r}: {len(driver.flags)} flags, {len(counted)} counted")
    harness.conclude()
