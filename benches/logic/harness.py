"""The control logic in Icarus closed around model.chip, with its bus and the bring-up library."""

import ctypes
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import cocotb
from cocotb.task import bridge, resume
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, Lock

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "bringup"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import obeliq_ctypes  # noqa: E402
from model.chip import Chip, Controls, from_figures  # noqa: E402
from model.params import DIVIDES  # noqa: E402
from obeliq import measure  # noqa: E402

# registers
CTRL = 0x00
DIVIDE = 0x04
STATUS = 0x08
IRQ_STATUS = 0x0C
IRQ_ENABLE = 0x10
TP_COUNT = 0x18
GAIN_TABLE = 0x20
COUNT = 0x24
USABLE = 0x28
PUMP_TABLE = 0x2C
LEVEL_TABLE = 0x30
DTC_PERIOD = 0xB8
ID = 0xFC
ID_VALUE = 0x0B311C02


def band_count_address(band):
    return 0x40 + 4 * band


def gain_target_address(n):
    return 0x80 + 2 * (n - 12)


def kcount_address(n):
    return 0xA0 + 2 * (n - 12)


def pump_target_address(n):
    return 0xC0 + 2 * (n - 12)


def level_count_address(n):
    return 0xE0 + 2 * (n - 12)


EN = 0x1
RECAL = 0x2
STATUS_STATE = 0xF
STATUS_NO_BAND = 1 << 4
STATUS_REF_LOST = 1 << 5
STATUS_TABLE_VALID = 1 << 6
STATUS_LOCK = 1 << 7
IRQ_LOCK = 0x1
IRQ_LOSS_OF_LOCK = 0x2
IRQ_REF_LOST = 0x4
IRQ_NO_BAND = 0x8
IRQ_ALL = 0xF

STATES = ("off", "start", "calibrate", "preset", "search", "acquire", "settle", "locked", "fail")
OFF, START, CALIBRATE, PRESET, SEARCH, ACQUIRE, SETTLE, LOCKED, FAIL = range(len(STATES))
STATE_BITS = 4

SETTINGS_BITS = 32
IRQ_BIT = 31
LOCK_ERROR_LIMIT_S = 20e-12
LOCK_WATCH_CYCLES = 8  # the lock interrupt reaches pclk within this many reference cycles
RESET_PERIODS = 5
BUS_WAIT_LIMIT = 400  # pclk cycles an access may wait for pready
RESET_PCLK_CYCLES = 8
ALIGN_PS = 20000  # common period of pclk and the reference

FIGURES = {corner: ROOT / "tests" / "cases" / f"logic_{corner}.json" for corner in ("tt", "ss")}
DEFAULT_FIGURES = FIGURES["tt"]


def load_params(path=None, **changes):
    with open(path or DEFAULT_FIGURES) as handle:
        figures = json.load(handle)
    figures.update(changes)
    return from_figures(figures)


def gain_code(table, n):
    return (table >> (4 * DIVIDES.index(n))) & 0x7


def pump_code(table, n):
    return (table >> (4 * DIVIDES.index(n))) & 0xF


def level_code(table, n):
    """Predicted level code of N from LEVEL_TABLE, None where the prediction lies outside the codes."""
    slot = DIVIDES.index(n)
    return (table >> (4 * slot)) & 0xF if table >> (24 + slot) & 1 else None


def level_counts(word):
    """(count at code 4, count at code 12, band) from a LEVEL_COUNT register."""
    return word & 0xFFF, (word >> 12) & 0xFFF, (word >> 24) & 0xF


def decode(word):
    return Controls(band=word & 0xF, m=(word >> 4) & 0xF, g=(word >> 8) & 0x7, pl=(word >> 11) & 0xF,
                    ps=(word >> 15) & 0xF, preset=bool(word >> 19 & 1), vco_en=bool(word >> 20 & 1),
                    rstn=bool(word >> 21 & 1), fll_en=bool(word >> 22 & 1), dz_sel=bool(word >> 23 & 1),
                    boost_en=bool(word >> 24 & 1), pull=bool(word >> 25 & 1), kick=bool(word >> 26 & 1),
                    ss_en=bool(word >> 27 & 1), tp_run=bool(word >> 28 & 1))


def find_state(ctrl):
    """The sequencer's state register, found by name below the top."""
    try:
        return ctrl.sequencer.state
    except AttributeError:
        pass
    for child in ctrl:
        try:
            handle = child.state
        except (AttributeError, TypeError):
            continue
        if len(handle) == STATE_BITS:
            return handle
    raise RuntimeError(f"no {STATE_BITS}-bit state register below the logic's top")


@dataclass
class BusAccess:
    first: int
    last: int
    write: bool
    address: int
    data: int
    error: bool


class _Waiter:
    def __init__(self, condition, cycles):
        self.condition = condition
        self.left = cycles
        self.event = Event()
        self.met = False


class Trace:
    """One row a reference cycle."""

    names = ("cycle", "state", "lock", "settings", "error_s", "near", "v_ctrl", "v_c1", "ring_hz", "up", "down")

    def __init__(self):
        for name in self.names:
            setattr(self, name, [])

    def append(self, *values):
        for name, value in zip(self.names, values):
            getattr(self, name).append(value)

    def array(self, name, first=0):
        return np.asarray(getattr(self, name)[first:], dtype=float)

    def __len__(self):
        return len(self.cycle)


class Harness:
    def __init__(self, dut, params, n=16, seed=1):
        self.dut = dut
        self.params = params
        self.chip = Chip(params, n, seed)
        self.t_ref = params.loop.t_ref
        self.reset_hold_s = self._reset_hold(params)
        self.state_handle = find_state(dut.ctrl)
        self.failures = []
        self.trace = Trace()
        self.bus_log = []
        self.lock_rises = []
        self.cycle = 0
        self.state = OFF
        self.settings = 0
        self.observation = None
        self.bus_lock = Lock()
        self._waiters = []
        self._task = None
        self._previous = None
        self._reset_since = None
        self._lock_watch = 0
        self._half = None
        self._analog = None
        self._known = True

    @staticmethod
    def _reset_hold(params):
        return RESET_PERIODS * 2 / float(np.min(params.band_table_hz))

    def fail(self, message):
        text = f"cycle {self.cycle}: {message}"
        if text not in self.failures:
            self.failures.append(text)
        cocotb.log.error(text)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return bool(condition)

    def conclude(self):
        self.stop()
        assert not self.failures, f"{len(self.failures)} failed checks:\n" + "\n".join(self.failures)

    # reset and closure
    async def reset(self):
        dut = self.dut
        dut.presetn.value = 0
        dut.ref_run.value = 1
        dut.dclk_half_fs.value = 0
        dut.analog.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        for _ in range(RESET_PCLK_CYCLES):
            await FallingEdge(dut.pclk)

        # every case starts at the same phase of pclk against the reference, so that
        # its outcome does not hang on the cases run before it
        while get_sim_time("ps") % ALIGN_PS:
            await FallingEdge(dut.pclk)
        dut.presetn.value = 1

        # the bus is idle until the synchronised resets have let go
        for _ in range(RESET_PCLK_CYCLES):
            await FallingEdge(dut.pclk)
        await FallingEdge(dut.tick)

    def start(self):
        self._task = cocotb.start_soon(self._closure())

    def stop(self):
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self._task = None

    async def begin(self):
        await self.reset()
        self.start()
        return self

    async def _closure(self):
        tick = self.dut.tick
        while True:
            await FallingEdge(tick)
            self._step()
            self.cycle += 1
            self._serve_waiters()

    def _step(self):
        dut = self.dut
        known = bool(int(dut.outputs_known.value))
        if known:
            self.settings = dut.outputs_word.value & ((1 << SETTINGS_BITS) - 1)
        elif self._known:
            self.fail(f"X or Z on an output: {dut.outputs.value}")
        self._known = known
        state = self.state_handle.value
        self.state = int(state) if state.is_resolvable else -1
        controls = decode(self.settings)
        self._watch_counter_reset(controls)
        if controls.boost_en and self.state != ACQUIRE:
            self.fail(f"boost_en high in {STATES[self.state] if self.state >= 0 else 'an unknown state'}")
        if controls.kick and (self.state != SETTLE or decode(self.trace.settings[-1]).kick):
            self.fail(f"kick high in {STATES[self.state] if self.state >= 0 else 'an unknown state'} "
                      f"or for more than one cycle")
        controls = self._modelled(controls)

        observation = self.chip.step(controls)
        self.observation = observation
        self._watch_lock(observation.error_s)

        half = int(round(5e14 / observation.dclk_hz)) if observation.dclk_hz > 0 else 0
        if half != self._half:
            dut.dclk_half_fs.value = half
            self._half = half
        analog = (int(observation.near) | int(observation.tp_trip) << 1 | int(observation.up) << 2
                  | int(observation.down) << 3)
        if analog != self._analog:
            dut.analog.value = analog
            self._analog = analog

        self.trace.append(self.cycle, self.state, self.state == LOCKED, self.settings, observation.error_s,
                          observation.near, observation.v_ctrl, observation.v_c1, observation.ring_hz,
                          observation.up, observation.down)

    def _modelled(self, controls):
        """The logic's outputs as the model takes them."""
        if 2 * controls.m not in DIVIDES:
            if controls.vco_en and controls.rstn:
                self.fail(f"modulus {controls.m} with the counter running")
            controls.m = self.chip.n // 2
        if controls.band >= self.params.bands:
            self.fail(f"band {controls.band} outside a table of {self.params.bands}")
            controls.band = self.params.bands - 1
        return controls

    def _watch_counter_reset(self, controls):
        """rstn low for RESET_PERIODS divided-clock periods of the slowest band after power-up and every new M."""
        previous = self._previous
        self._previous = controls
        if not controls.vco_en:
            self._reset_since = None
            return
        if not controls.rstn:
            if self._reset_since is None or (previous is not None and previous.m != controls.m):
                self._reset_since = self.cycle
            return
        if previous is None or not previous.vco_en:
            self.fail("ring enabled with the counter out of reset")
        elif previous.m != controls.m:
            self.fail(f"M changed from {previous.m} to {controls.m} with the counter out of reset")
        elif not previous.rstn and self._reset_since is not None:
            held = (self.cycle - self._reset_since) * self.t_ref
            if held < self.reset_hold_s:
                self.fail(f"counter reset held {held * 1e9:.1f} ns, under {self.reset_hold_s * 1e9:.1f} ns")
        self._reset_since = None

    def _watch_lock(self, error):
        locked = self.state == LOCKED
        if locked and not (len(self.trace) and self.trace.lock[-1]):
            self.lock_rises.append(self.cycle)
            self._lock_watch = LOCK_WATCH_CYCLES
        if self._lock_watch and locked:
            self._lock_watch -= 1
            if not abs(error) <= LOCK_ERROR_LIMIT_S:
                self.fail(f"lock flag raised at cycle {self.lock_rises[-1]} with a true error of "
                          f"{error * 1e12:.1f} ps")
                self._lock_watch = 0

    def _serve_waiters(self):
        for waiter in list(self._waiters):
            waiter.left -= 1
            waiter.met = waiter.condition is not None and bool(waiter.condition(self))
            if waiter.met or waiter.left <= 0:
                self._waiters.remove(waiter)
                waiter.event.set()

    async def until(self, condition, cycles):
        """True once condition(harness) holds after a cycle, False after cycles without it."""
        waiter = _Waiter(condition, cycles)
        self._waiters.append(waiter)
        await waiter.event.wait()
        return waiter.met

    async def cycles(self, count):
        await self.until(None, count)

    # analog side
    def set_params(self, params):
        self.params = params
        self.chip.params = params
        self.reset_hold_s = self._reset_hold(params)

    def stop_reference(self):
        self.dut.ref_run.value = 0
        self.chip.lose_reference()

    def restore_reference(self):
        self.dut.ref_run.value = 1

    @property
    def locked(self):
        return self.state == LOCKED

    @property
    def irq(self):
        return bool(self.settings >> IRQ_BIT & 1)

    @property
    def outputs(self):
        return decode(self.settings)

    @property
    def v_ctrl(self):
        return self.chip.state.v_ctrl

    def worst_error(self, cycles):
        errors = np.abs(self.trace.array("error_s", -cycles))
        return float(np.max(np.nan_to_num(errors, nan=np.inf)))

    def lock_time_ns(self, first, limit=10e-12, settle=64):
        """Time from cycle first to the cycle after which |error| stays under limit, None if never."""
        times = self.trace.array("cycle", first) * self.t_ref
        errors = np.nan_to_num(self.trace.array("error_s", first), nan=1.0)
        try:
            return measure.lock_time(times, errors, limit, start=times[0], settle=settle) * 1e9
        except ValueError:
            return None

    def entries(self, state, first=0):
        """Cycles at which the sequencer entered state."""
        states = self.trace.state
        cycles = self.trace.cycle
        return [cycles[k] for k in range(max(1, first), len(states))
                if states[k] == state and states[k - 1] != state]

    def handoff_offsets(self, first=0):
        """C1's frequency (the ring at vctrl = v_c1) less N * f_ref at each entry to settle, Hz."""
        offsets = []
        for cycle in self.entries(SETTLE, first):
            controls = decode(self.trace.settings[cycle])
            ring, _ = self.params.frequency(controls.band, self.trace.v_c1[cycle])
            offsets.append(ring - 2 * controls.m * self.params.loop.f_ref_hz)
        return offsets

    def released_with_pull(self, cycle):
        """True when rstn and pull rise on the reference edge that starts cycle while preset stays high,
        so that vctrl's switch opens with the counter's release and C1's stays closed."""
        before, after = decode(self.trace.settings[cycle - 1]), decode(self.trace.settings[cycle])
        return (before.preset and not before.rstn and not before.pull
                and after.preset and after.pull and after.rstn)

    # bus
    async def access(self, address, write=False, data=0):
        dut = self.dut
        async with self.bus_lock:
            await FallingEdge(dut.pclk)
            first = self.cycle
            dut.paddr.value = address
            dut.pwrite.value = int(write)
            dut.pwdata.value = data if write else 0
            dut.psel.value = 1
            dut.penable.value = 0
            await FallingEdge(dut.pclk)
            dut.penable.value = 1
            for _ in range(BUS_WAIT_LIMIT):
                ready = dut.pready.value
                if ready.is_resolvable and int(ready):
                    break
                await FallingEdge(dut.pclk)
            else:
                self.fail(f"no pready within {BUS_WAIT_LIMIT} pclk cycles at 0x{address:02X}")
                dut.psel.value = 0
                dut.penable.value = 0
                raise TimeoutError(f"bus access to 0x{address:02X} never answered")
            read = dut.prdata.value
            error = dut.pslverr.value
            if not (read.is_resolvable and error.is_resolvable):
                self.fail(f"X or Z on the bus at 0x{address:02X}: prdata {read}, pslverr {error}")
            value = int(read) if read.is_resolvable else 0
            refused = bool(int(error)) if error.is_resolvable else True
            await FallingEdge(dut.pclk)
            dut.psel.value = 0
            dut.penable.value = 0
            self.bus_log.append(BusAccess(first, self.cycle, write, address, data if write else value, refused))
            return value, refused

    async def read(self, address):
        return await self.access(address)

    async def write(self, address, value):
        _, refused = await self.access(address, True, value)
        return refused

    async def read_ok(self, address):
        value, refused = await self.read(address)
        self.check(not refused, f"read of 0x{address:02X} answered pslverr")
        return value

    async def enable(self, n):
        """Start from off by the registers alone, without the bring-up library."""
        self.check(not await self.write(DIVIDE, n), f"DIVIDE write of {n} in off refused")
        self.check(not await self.write(CTRL, EN), "CTRL.EN write in off refused")

    def writes_to(self, address, first=0):
        return [access for access in self.bus_log if access.write and access.address == address
                and access.first >= first]


class Firmware:
    """The bring-up library on the harness's bus, each entry run in a bridge thread."""

    def __init__(self, harness, path=None):
        self.harness = harness
        self.library = obeliq_ctypes.load(path or os.environ["OBELIQ_LIBRARY"])
        self.bus = obeliq_ctypes.Bus(resume(self._read), resume(self._write))

    async def _read(self, address):
        value, refused = await self.harness.read(address)
        return None if refused else value

    async def _write(self, address, value):
        return not await self.harness.write(address, value)

    async def call(self, name, *arguments):
        # bridge names its thread after the function, which a ctypes entry does not carry
        function = getattr(self.library, name)

        def entry(*values):
            return function(*values)

        result = await bridge(entry)(self.bus.pointer, *arguments)
        if self.bus.exception is not None:
            raise self.bus.exception
        return result

    async def power_up(self, n, polls):
        return await self.call("obeliq_power_up", n, polls)

    async def set_divide(self, n, polls):
        return await self.call("obeliq_set_divide", n, polls)

    async def wait_lock(self, polls):
        return await self.call("obeliq_wait_lock", polls)

    async def recover_reference(self, polls):
        return await self.call("obeliq_recover_reference", polls)

    async def read_status(self):
        status = obeliq_ctypes.ObeliqStatus()
        result = await self.call("obeliq_read_status", status)
        return result, status

    async def read_divide(self):
        value = ctypes.c_double()
        result = await self.call("obeliq_read_divide", ctypes.byref(value))
        return result, value.value

    async def set_dtc_period(self, period):
        return await self.call("obeliq_set_dtc_period", period)

    async def read_dtc_period(self):
        value = ctypes.c_uint()
        result = await self.call("obeliq_read_dtc_period", ctypes.byref(value))
        return result, value.value

    def text(self, code):
        return self.library.obeliq_error_text(code).decode()
