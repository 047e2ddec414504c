"""The control logic's fractional divide path, bit for bit as rtl/obeliq_fraction.sv computes it.

The divide register holds N in bits 4:0 and alpha in bits 31:16, so that a write of a bare
N is still an integer divide. One 17-bit accumulator steps down by (N + alpha) mod 2 each
reference cycle, in units of 2^-16 output periods. It holds the delay from the reference
edge to the divided edge, which the counter places on an even crossing of the ring. Its low
16 bits are u, the delay to the next stable crossing, and its top bit is the lag of the
divided edge behind the DTC's edge. A borrow is a divided cycle of M + 1 ring clocks.
"""

import math
from dataclasses import dataclass

FRACTION_BITS = 16
N_FIRST = 12
N_LAST = 20
N_BITS = 5
FRACTION_SHIFT = 16

CODE_BITS = 8
CODE_FRACTION_BITS = 12
CODE_OFFSET = 1

GAIN_BITS = 12
GAIN_FIRST = 1024
GAIN_LAST = 3024
GAIN_DESIGN = 2100

LFSR_BITS = 23
LFSR_TAPS = (22, 17)
SEED = 0x1D2C3B

PHASE_BITS = FRACTION_BITS + 1
RESERVED_MASK = ((1 << FRACTION_SHIFT) - 1) & ~((1 << N_BITS) - 1)


def divide_word(value: float) -> int:
    """Register word of N + alpha, alpha rounded to 2^-16."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"divide must be a number, not {value!r}")
    scaled = math.floor(value * (1 << FRACTION_BITS) + 0.5)
    n, alpha = divmod(scaled, 1 << FRACTION_BITS)
    if not N_FIRST <= n <= N_LAST or (n == N_LAST and alpha):
        raise ValueError(f"divide {value!r} lies outside {N_FIRST} to {N_LAST}")
    return alpha << FRACTION_SHIFT | n


def split_word(word: int) -> tuple[int, int]:
    """(N, alpha) of a register word, alpha in units of 2^-16; ValueError for a word the logic refuses."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << 32:
        raise ValueError(f"divide word must be a 32-bit integer, not {word!r}")
    if word & RESERVED_MASK:
        raise ValueError(f"divide word 0x{word:08x} sets reserved bits")
    n = word & ((1 << N_BITS) - 1)
    alpha = word >> FRACTION_SHIFT
    if not N_FIRST <= n <= N_LAST or (n == N_LAST and alpha):
        raise ValueError(f"divide word 0x{word:08x} lies outside {N_FIRST} to {N_LAST}")
    return n, alpha


def divide_value(word: int) -> float:
    n, alpha = split_word(word)
    return n + alpha / (1 << FRACTION_BITS)


def codes_per_period(word: int, gain: int) -> int:
    """K = G / (N + alpha) with CODE_FRACTION_BITS fraction bits, as the sequential divider leaves it."""
    n, alpha = split_word(word)
    check_gain(gain)
    return (gain << (FRACTION_BITS + CODE_FRACTION_BITS)) // (n << FRACTION_BITS | alpha)


def check_gain(gain: int):
    if isinstance(gain, bool) or not isinstance(gain, int) or not GAIN_FIRST <= gain <= GAIN_LAST:
        raise ValueError(f"gain must be an integer from {GAIN_FIRST} to {GAIN_LAST}, not {gain!r}")


@dataclass(frozen=True)
class Cycle:
    code: int
    modulus: int
    lag: bool
    u: float


class FractionPath:
    def __init__(self, word: int, gain: int, seed: int = SEED):
        n, alpha = split_word(word)
        if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 1 << LFSR_BITS:
            raise ValueError(f"seed must be a non-zero {LFSR_BITS}-bit integer, not {seed!r}")
        self.n = n
        self.alpha = alpha
        self.m = n >> 1
        self.step_size = (n & 1) << FRACTION_BITS | alpha
        self.k = codes_per_period(word, gain)
        self.phase = 0
        self.error = 0
        self.lfsr = seed

    def dither(self) -> int:
        """CODE_FRACTION_BITS fresh bits of the LFSR, uniform over one code."""
        state = self.lfsr
        for _ in range(CODE_FRACTION_BITS):
            bit = (state >> LFSR_TAPS[0] ^ state >> LFSR_TAPS[1]) & 1
            state = (state << 1 | bit) & ((1 << LFSR_BITS) - 1)
        self.lfsr = state
        return state & ((1 << CODE_FRACTION_BITS) - 1)

    def step(self) -> Cycle:
        # accumulator
        borrow = self.phase < self.step_size
        self.phase = (self.phase - self.step_size) % (1 << PHASE_BITS)
        u = self.phase & ((1 << FRACTION_BITS) - 1)
        lag = bool(self.phase >> FRACTION_BITS)

        # delay in codes, d = u K
        delay = (u * self.k) >> FRACTION_BITS

        # error feedback with dither
        wanted = delay + self.error
        whole = (wanted + self.dither()) >> CODE_FRACTION_BITS
        self.error = wanted - (whole << CODE_FRACTION_BITS)

        return Cycle(code=whole + CODE_OFFSET, modulus=self.m + borrow, lag=lag, u=u / (1 << FRACTION_BITS))

    def run(self, cycles: int) -> list[Cycle]:
        return [self.step() for _ in range(cycles)]
