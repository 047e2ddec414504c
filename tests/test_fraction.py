import math
import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fraction  # noqa: E402
from model.fraction import CODE_OFFSET, FractionPath, divide_word, split_word  # noqa: E402

ALPHAS = (1, 1 << 8, 21845, 1 << 15, (1 << 16) - 1)
PERIOD = 1 << 16


def word_of(n, alpha):
    return alpha << 16 | n


def ideal(n, alpha, cycles):
    """Moduli, lags and u from the ceilings of k x and k x / 2, in exact fractions."""
    x = n + Fraction(alpha, PERIOD)
    moduli, lags, delays = [], [], []
    for k in range(1, cycles + 1):
        moduli.append(math.ceil(k * x / 2) - math.ceil((k - 1) * x / 2))
        lags.append(2 * math.ceil(k * x / 2) - math.ceil(k * x))
        delays.append(math.ceil(k * x) - k * x)
    return moduli, lags, delays


def test_divide_word_layout():
    assert divide_word(16) == 16
    assert divide_word(16.5) == 0x8000_0010
    assert divide_word(12 + 2 ** -16) == 0x0001_000C
    assert divide_word(19 + 1 / 3) == 21845 << 16 | 19
    assert divide_word(20) == 20
    assert divide_word(13) == 13


@pytest.mark.parametrize("value", [11.99, 20.01, 11.9999, 20 + 2 ** -15, 0, 21, -16, math.nan, math.inf, "16", True])
def test_divide_word_refuses(value):
    with pytest.raises(ValueError):
        divide_word(value)


@pytest.mark.parametrize("word", [11, 21, 31, word_of(20, 1), word_of(11, 0xFFFF), 16 | 1 << 8, 1 << 32, -1, 16.0])
def test_split_word_refuses(word):
    with pytest.raises(ValueError):
        split_word(word)


@pytest.mark.parametrize("gain", [0, 1023, 3025, 4095, 2100.0, None])
def test_gain_refused(gain):
    with pytest.raises(ValueError):
        FractionPath(16, gain)


@pytest.mark.parametrize("seed", [0, 1 << 23, -5, 1.5])
def test_seed_refused(seed):
    with pytest.raises(ValueError):
        FractionPath(16, 2100, seed)


def test_codes_per_period():
    assert fraction.codes_per_period(16, 2112) == 132 << 12
    assert fraction.codes_per_period(word_of(16, 1 << 15), 2112) == 128 << 12
    assert fraction.codes_per_period(12, 3024) == 252 << 12
    assert fraction.codes_per_period(20, 2100) == 105 << 12
    assert fraction.codes_per_period(word_of(19, 21845), 2100) == (2100 << 28) // (19 * PERIOD + 21845)


def test_half_known_sequence():
    path = FractionPath(divide_word(16.5), 2112)
    cycles = path.run(8)
    assert [c.code for c in cycles] == [65, 1] * 4
    assert [c.modulus for c in cycles] == [9, 8, 8, 8] * 2
    assert [c.lag for c in cycles] == [True, True, False, False] * 2
    assert [c.u for c in cycles] == [0.5, 0.0] * 4


def test_odd_integer_known_sequence():
    cycles = FractionPath(13, 2100).run(6)
    assert [c.code for c in cycles] == [CODE_OFFSET] * 6
    assert [c.modulus for c in cycles] == [7, 6] * 3
    assert [c.lag for c in cycles] == [True, False] * 3


@pytest.mark.parametrize("n", [12, 14, 16, 18, 20])
def test_even_integer_fixed(n):
    cycles = FractionPath(n, 2100).run(1000)
    assert {c.code for c in cycles} == {CODE_OFFSET}
    assert {c.modulus for c in cycles} == {n // 2}
    assert not any(c.lag for c in cycles)


@pytest.mark.parametrize("n", [12, 13, 16, 19])
@pytest.mark.parametrize("alpha", ALPHAS)
def test_against_ceilings(n, alpha):
    cycles = FractionPath(word_of(n, alpha), 2100).run(300)
    moduli, lags, delays = ideal(n, alpha, 300)
    assert [c.modulus for c in cycles] == moduli
    assert [int(c.lag) for c in cycles] == lags
    assert [Fraction(c.u) for c in cycles] == delays


@pytest.mark.parametrize("n", [12, 15, 19])
@pytest.mark.parametrize("alpha", ALPHAS)
def test_mean_modulus(n, alpha):
    cycles = FractionPath(word_of(n, alpha), 2100).run(2 * PERIOD)
    x = n + Fraction(alpha, PERIOD)
    # (N + alpha)/2 has 17 fraction bits, so 2^16 cycles give it exactly for an even alpha
    # only and 2^17 cycles for every alpha
    first = sum(c.modulus for c in cycles[:PERIOD])
    assert first == math.ceil(PERIOD * x / 2)
    if alpha % 2 == 0:
        assert Fraction(first, PERIOD) == x / 2
    assert Fraction(sum(c.modulus for c in cycles), 2 * PERIOD) == x / 2


@pytest.mark.parametrize("alpha", ALPHAS)
def test_code_range_and_shaping(alpha):
    for n, gain in ((12, 3024), (19, 1024), (16, 2100)):
        path = FractionPath(word_of(n, alpha), gain)
        cycles = path.run(PERIOD)
        codes = [c.code for c in cycles]
        assert 0 <= min(codes) and max(codes) <= 254
        # first-order error feedback: the codes sum to the ideal delays within one code
        ideal_sum = sum(Fraction((int(c.u * PERIOD) * path.k) >> 16, 1 << 12) for c in cycles)
        assert abs(sum(codes) - CODE_OFFSET * PERIOD - ideal_sum) < 1
        # against G u / (N + alpha) in real numbers, the mean within a thousandth of a code
        exact = sum(c.u for c in cycles) * gain / (n + alpha / PERIOD)
        assert abs(sum(codes) - CODE_OFFSET * PERIOD - exact) / PERIOD < 1e-3


def test_code_follows_u():
    path = FractionPath(word_of(16, 21845), 2100)
    k = 2100 / (16 + 21845 / PERIOD)
    for cycle in path.run(5000):
        assert abs(cycle.code - CODE_OFFSET - cycle.u * k) < 2


def test_dither_changes_codes_not_their_sum():
    word = word_of(16, 21845)
    first = FractionPath(word, 2100).run(4096)
    second = FractionPath(word, 2100, seed=0x12345).run(4096)
    assert [c.code for c in first] != [c.code for c in second]
    assert abs(sum(c.code for c in first) - sum(c.code for c in second)) < 2
    assert [c.modulus for c in first] == [c.modulus for c in second]


def test_dither_uniform():
    path = FractionPath(16, 2100)
    draws = [path.dither() for _ in range(1 << 14)]
    mean = sum(draws) / len(draws) / (1 << 12)
    assert abs(mean - 0.5) < 0.01
    assert len(set(draws)) > 4000
