import ctypes
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bringup"))

import obeliq_ctypes as obeliq  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.fraction import divide_word, split_word  # noqa: E402

CTRL, DIVIDE, STATUS, IRQ_STATUS, IRQ_ENABLE, GAIN_TARGET = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x88
ID = 0xFC
DTC_PERIOD = 0xB8
ID_VALUE = 0x0B311C02
EN, RECAL = 0x1, 0x2
IRQ_REF_LOST = 0x4
DIVIDES = (12, 14, 16, 18, 20)
STATES = ("off", "start", "calibrate", "preset", "search", "acquire", "settle", "locked", "fail")
LOST = None


def status(state, n=16, band=5, g=3, ps=0, ref_lost=False):
    word = STATES.index(state) | 1 << 6 | band << 8 | g << 12 | n << 16 | ps << 24
    if state == "locked":
        word |= 1 << 7
    if state == "fail":
        word |= 1 << 4
    if ref_lost:
        word |= 1 << 5
    return word


class Block:
    """STATUS reads follow the script, whose last entry repeats; LOST stands for a lost reference."""

    local = (IRQ_STATUS, IRQ_ENABLE, ID)
    writable = (CTRL, DIVIDE, GAIN_TARGET, DTC_PERIOD)

    def __init__(self, script=(), busy=False, ctrl=0):
        self.registers = {CTRL: ctrl, DIVIDE: 16, STATUS: 0, IRQ_STATUS: 0, IRQ_ENABLE: 0,
                          GAIN_TARGET: 0x1000, DTC_PERIOD: 2100, ID: ID_VALUE}
        self.script = list(script) or [status("off")]
        self.busy = busy
        self.refused = set()
        self.accesses = []
        self.status_reads = 0

    @property
    def lost(self):
        return self.script[min(self.status_reads, len(self.script) - 1)] is LOST

    @property
    def writes(self):
        return [access[1:] for access in self.accesses if access[0] == "write"]

    def read(self, address):
        self.accesses.append(("read", address))
        if address in self.refused or address not in self.registers:
            return None
        if address not in self.local and self.lost:
            self.registers[IRQ_STATUS] |= IRQ_REF_LOST
            if address == STATUS:
                self.status_reads += 1
            return None
        if address == STATUS:
            word = self.script[min(self.status_reads, len(self.script) - 1)]
            self.status_reads += 1
            return word
        return self.registers[address]

    def write(self, address, value):
        self.accesses.append(("write", address, value))
        if address in self.refused:
            return False
        if address == IRQ_STATUS:
            self.registers[IRQ_STATUS] &= ~value
            return True
        if address == IRQ_ENABLE:
            self.registers[IRQ_ENABLE] = value & 0xF
            return True
        if address not in self.writable or self.lost or self.busy:
            return False
        if address == DIVIDE and not valid_word(value):
            return False
        if address == DTC_PERIOD and not 1024 <= value <= 3024:
            return False
        self.registers[address] = value & ~RECAL if address == CTRL else value
        return True


def valid_word(word):
    try:
        split_word(word & 0xFFFF001F)
    except ValueError:
        return False
    return True


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("bringup") / "libobeliq_bringup.so"
    subprocess.run(["sh", str(ROOT / "bringup" / "build.sh"), str(path)], check=True)
    return obeliq.load(path)


def call(library, block, entry, *arguments):
    bus = obeliq.Bus(block.read, block.write)
    result = getattr(library, "obeliq_" + entry)(bus.pointer, *arguments)
    assert bus.exception is None
    return result


def climb(n, *states):
    return [status(state, n=n) for state in states]


# error codes

def test_error_codes_match_the_header(library):
    header = (ROOT / "bringup" / "obeliq.h").read_text()
    codes = dict(re.findall(r"OBELIQ_((?:OK|ERROR_\w+)) = (-?\d+)", header))
    assert {name: int(value) for name, value in codes.items()} == {
        name: getattr(obeliq, name) for name in codes}
    texts = {library.obeliq_error_text(int(value)) for value in codes.values()}
    assert len(texts) == len(codes)
    assert library.obeliq_error_text(-100) == b"unknown error code"


# power-up

def test_power_up_to_lock(library):
    block = Block(climb(18, "start", "calibrate", "preset", "acquire", "settle", "locked"))
    assert call(library, block, "power_up", 18, 20) == obeliq.OK
    assert block.writes == [(DIVIDE, 18), (IRQ_STATUS, 0xF), (IRQ_ENABLE, 0xF), (CTRL, EN)]
    assert block.status_reads == 6
    assert block.registers[DIVIDE] == 18


def test_power_up_of_a_running_sequencer_leaves_ctrl(library):
    block = Block(climb(14, "search", "acquire", "settle", "locked"), ctrl=EN)
    assert call(library, block, "power_up", 14, 20) == obeliq.OK
    assert (CTRL, EN) not in block.writes


def test_lock_at_the_old_divide_is_waited_through(library):
    block = Block(climb(16, "locked") + climb(20, "search", "locked"))
    assert call(library, block, "set_divide", 20, 10) == obeliq.OK
    assert block.status_reads == 3


@pytest.mark.parametrize("entry", ["power_up", "set_divide"])
@pytest.mark.parametrize("divide", [0, 6, 11, 11.99, 11.9999, 20.01, 20 + 2 ** -16, 21, 24, 31, 32, 1 << 20,
                                    -16, math.nan, math.inf, -math.inf])
def test_invalid_divide_makes_no_access(library, entry, divide):
    block = Block()
    assert call(library, block, entry, divide, 20) == obeliq.ERROR_INVALID_DIVIDE
    assert block.accesses == []


def test_no_band_fail_state(library):
    block = Block(climb(20, "start", "calibrate", "search", "acquire", "search", "acquire",
                       "start", "calibrate", "search", "fail"))
    assert call(library, block, "power_up", 20, 50) == obeliq.ERROR_NO_BAND
    assert block.status_reads == 10


def test_wrong_id(library):
    block = Block()
    for identity in (0x0B311C01, 0x0B311C03, 0):
        block.registers[ID] = identity
        assert call(library, block, "power_up", 16, 20) == obeliq.ERROR_ID
    assert block.writes == []


# poll limit

@pytest.mark.parametrize("limit", [1, 7, 300])
def test_time_out_after_exactly_the_poll_limit(library, limit):
    block = Block([status("search")])
    assert call(library, block, "wait_lock", limit) == obeliq.ERROR_TIMEOUT
    assert block.status_reads == limit


def test_lock_on_the_last_poll(library):
    script = [status("acquire")] * 6 + [status("locked")]
    assert call(library, Block(script), "wait_lock", 7) == obeliq.OK
    assert call(library, Block(script), "wait_lock", 6) == obeliq.ERROR_TIMEOUT


def test_zero_poll_limit_reads_nothing(library):
    block = Block([status("locked")])
    assert call(library, block, "wait_lock", 0) == obeliq.ERROR_TIMEOUT
    assert block.status_reads == 0


# divide change and recalibration

@pytest.mark.parametrize("state", ["start", "calibrate", "preset", "search", "acquire", "settle"])
def test_busy_divide_write(library, state):
    block = Block([status(state)], busy=True)
    assert call(library, block, "set_divide", 14, 20) == obeliq.ERROR_BUSY
    assert block.registers[DIVIDE] == 16
    assert block.writes == [(DIVIDE, 14)]


def test_refused_divide_write_in_locked_or_fail_is_a_bus_error(library):
    for state in ("locked", "fail"):
        block = Block([status(state)], busy=True)
        assert call(library, block, "set_divide", 14, 20) == obeliq.ERROR_BUS


def test_set_divide_from_fail_restarts_search(library):
    block = Block(climb(12, "search", "acquire", "settle", "locked"))
    assert call(library, block, "set_divide", 12, 20) == obeliq.OK
    assert block.writes == [(DIVIDE, 12)]


def test_set_divide_in_off_only_stores(library):
    block = Block([status("off")])
    assert call(library, block, "set_divide", 18, 20) == obeliq.OK
    assert block.registers[DIVIDE] == 18
    assert block.status_reads == 1


def test_band_search_keeps_en(library):
    block = Block(climb(16, "start", "calibrate", "search", "acquire", "settle", "locked"),
                  ctrl=EN)
    assert call(library, block, "band_search", 20) == obeliq.OK
    assert block.writes == [(CTRL, EN | RECAL)]
    assert block.registers[CTRL] == EN


# bus errors

@pytest.mark.parametrize("refused", [ID, CTRL, IRQ_ENABLE])
def test_bus_error_in_power_up(library, refused):
    block = Block(climb(16, "start", "locked"))
    block.refused.add(refused)
    assert call(library, block, "power_up", 16, 20) == obeliq.ERROR_BUS


def test_bus_error_on_status_read(library):
    block = Block([status("search")])
    block.refused.add(STATUS)
    assert call(library, block, "wait_lock", 20) == obeliq.ERROR_BUS
    assert block.accesses == [("read", STATUS), ("read", IRQ_STATUS)]


def test_exception_in_a_callback_is_a_bus_error(library):
    def read(address):
        raise RuntimeError("no bus")

    bus = obeliq.Bus(read, lambda address, value: True)
    assert library.obeliq_wait_lock(bus.pointer, 5) == obeliq.ERROR_BUS
    assert isinstance(bus.exception, RuntimeError)


# reference

def test_reference_lost_while_waiting(library):
    block = Block([status("search"), LOST])
    assert call(library, block, "wait_lock", 20) == obeliq.ERROR_REFERENCE_LOST
    assert block.status_reads == 2

    block = Block([status("search"), status("start", ref_lost=True)])
    assert call(library, block, "wait_lock", 20) == obeliq.ERROR_REFERENCE_LOST


def test_reference_lost_then_restored(library):
    block = Block([LOST, LOST, status("start", ref_lost=True), status("start"),
                   status("search"), status("acquire"), status("settle"), status("locked")])
    block.registers[IRQ_STATUS] = IRQ_REF_LOST | 0x1
    assert call(library, block, "set_divide", 16, 20) == obeliq.ERROR_REFERENCE_LOST
    assert block.registers[DIVIDE] == 16

    assert call(library, block, "recover_reference", 20) == obeliq.OK
    assert block.writes[-1] == (IRQ_STATUS, IRQ_REF_LOST)
    assert block.writes.count((IRQ_STATUS, IRQ_REF_LOST)) == 1
    assert block.registers[IRQ_STATUS] == 0x1
    assert block.status_reads == 8


def test_reference_still_lost_times_out(library):
    block = Block([LOST])
    assert call(library, block, "recover_reference", 12) == obeliq.ERROR_TIMEOUT
    assert block.status_reads == 12
    assert block.writes == []


def test_read_status_fields(library):
    block = Block([status("locked", n=18, band=11, g=6, ps=13)])
    fields = obeliq.ObeliqStatus()
    assert call(library, block, "read_status", fields) == obeliq.OK
    assert (fields.state, fields.lock, fields.no_band, fields.ref_lost, fields.table_valid,
            fields.band, fields.g, fields.n, fields.ps) == (7, 1, 0, 0, 1, 11, 6, 18, 13)

    block = Block([status("fail", n=14, band=2, g=1)])
    assert call(library, block, "read_status", fields) == obeliq.OK
    assert (fields.state, fields.lock, fields.no_band, fields.n) == (8, 0, 1, 14)

    block = Block([LOST])
    assert call(library, block, "read_status", fields) == obeliq.ERROR_REFERENCE_LOST
    assert (fields.ref_lost, fields.lock, fields.state) == (1, 0, 0)


# fractional divide and DTC period

@pytest.mark.parametrize("divide", [12, 13, 16, 16.5, 12 + 2 ** -16, 19 + 1 / 3, 19 + 1 - 2 ** -16, 11.999999, 20,
                                    16 + 2 ** -17, 16 + 3 * 2 ** -17])
def test_divide_word_matches_the_model(library, divide):
    word = ctypes.c_uint32()
    assert library.obeliq_divide_word(divide, ctypes.byref(word)) == obeliq.OK
    assert word.value == divide_word(divide)


def test_divide_word_refuses(library):
    word = ctypes.c_uint32(7)
    assert library.obeliq_divide_word(20.01, ctypes.byref(word)) == obeliq.ERROR_INVALID_DIVIDE
    assert word.value == 0
    assert library.obeliq_divide_word(16.0, None) == obeliq.ERROR_ARGUMENT


@pytest.mark.parametrize("divide", [13, 16.25, 19 + 1 / 3])
def test_set_divide_writes_the_word(library, divide):
    n = int(divide)
    block = Block(climb(n, "search", "acquire", "settle", "locked"))
    assert call(library, block, "set_divide", divide, 20) == obeliq.OK
    assert block.writes == [(DIVIDE, divide_word(divide))]
    assert block.status_reads == 4


def test_power_up_fractional(library):
    block = Block(climb(16, "start", "calibrate", "search", "acquire", "settle", "locked"))
    assert call(library, block, "power_up", 16.5, 20) == obeliq.OK
    assert block.writes[0] == (DIVIDE, 0x8000_0010)


def test_read_divide(library):
    block = Block()
    block.registers[DIVIDE] = divide_word(19 + 1 / 3)
    value = ctypes.c_double()
    assert call(library, block, "read_divide", ctypes.byref(value)) == obeliq.OK
    assert value.value == 19 + 21845 / 65536
    block.refused.add(DIVIDE)
    assert call(library, block, "read_divide", ctypes.byref(value)) == obeliq.ERROR_BUS
    assert value.value == 0.0


def test_dtc_period(library):
    block = Block()
    period = ctypes.c_uint()
    assert call(library, block, "read_dtc_period", ctypes.byref(period)) == obeliq.OK
    assert period.value == 2100
    for value in (1024, 3024, 2500):
        assert call(library, block, "set_dtc_period", value) == obeliq.OK
        assert call(library, block, "read_dtc_period", ctypes.byref(period)) == obeliq.OK
        assert period.value == value
    assert block.writes == [(DTC_PERIOD, 1024), (DTC_PERIOD, 3024), (DTC_PERIOD, 2500)]


@pytest.mark.parametrize("period", [0, 1023, 3025, 4095, 1 << 31])
def test_invalid_dtc_period_makes_no_access(library, period):
    block = Block()
    assert call(library, block, "set_dtc_period", period) == obeliq.ERROR_INVALID_PERIOD
    assert block.accesses == []


def test_refused_dtc_period_while_busy(library):
    block = Block([status("acquire")], busy=True)
    assert call(library, block, "set_dtc_period", 2200) == obeliq.ERROR_BUSY
    assert block.registers[DTC_PERIOD] == 2100
