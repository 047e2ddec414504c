"""Phase noise of an oscillator from its impulse sensitivity function and cyclostationary noise.

After Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE JSSC 33(2), 1998. L(f) is the single-sideband phase noise,
half the one-sided phase spectrum S_phi(f).
"""

import numpy as np

from obeliq.measure import _array, _number

BOLTZMANN = 1.380649e-23


def crossing_fit(crossings, kick_times, skip=2):
    """Period and the lasting shift of the crossings after each kick, by one least-squares fit.

    The crossings are modelled as t_k = a + k T + sum of the shifts of the
    kicks before them. Crossings within skip cycles after a kick are left out
    while the amplitude settles. A positive shift is a later crossing.
    """
    crossings = _array("crossings", crossings, least=4)
    kick_times = _array("kick times", kick_times, least=1)
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings are not strictly increasing")
    if kick_times[0] <= crossings[0] or kick_times[-1] >= crossings[-1]:
        raise ValueError("every kick must fall between the first and the last crossing")
    index = np.arange(crossings.size)
    after = crossings[:, None] > kick_times[None, :]
    kept = np.ones(crossings.size, dtype=bool)
    for kick in kick_times:
        following = np.nonzero(crossings > kick)[0][:skip]
        kept[following] = False
    steps = after[kept].astype(float)
    if np.any(steps.sum(axis=0) == 0) or np.any((1 - steps).sum(axis=0) == 0):
        raise ValueError("a kick has no kept crossing after it")
    matrix = np.column_stack([np.ones(kept.sum()), index[kept], steps])
    solution, *_ = np.linalg.lstsq(matrix, crossings[kept], rcond=None)
    return float(solution[1]), solution[2:]


def kick_phases(crossings, kick_times, period):
    """Phase of each kick in [0, 2 pi), from the last crossing before it."""
    crossings = _array("crossings", crossings, least=2)
    kick_times = _array("kick times", kick_times, least=1)
    period = _number("period", period, positive=True)
    before = np.searchsorted(crossings, kick_times) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first crossing")
    return (2 * np.pi * (kick_times - crossings[before]) / period) % (2 * np.pi)


def isf_samples(shifts, period, charge, q_max):
    """Gamma at each kick: the phase advance per kick, scaled from charge to q_max."""
    shifts = _array("shifts", shifts)
    period = _number("period", period, positive=True)
    charge = _number("charge", charge)
    q_max = _number("q_max", q_max, positive=True)
    if charge == 0:
        raise ValueError("the kick charge must not be zero")
    return -2 * np.pi * shifts / period * q_max / charge


class Isf:
    """Fourier series of Gamma(phi) fitted to samples."""

    def __init__(self, phases, values, harmonics=4):
        phases = _array("phases", phases)
        values = _array("isf values", values)
        if phases.size != values.size:
            raise ValueError(f"{phases.size} phases against {values.size} values")
        if phases.size < 2 * harmonics + 1:
            raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
        self.harmonics = harmonics
        self.coefficients, *_ = np.linalg.lstsq(self._basis(phases), values, rcond=None)

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for order in range(1, self.harmonics + 1):
            columns += [np.cos(order * phases), np.sin(order * phases)]
        return np.column_stack(columns)

    def __call__(self, phases):
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        return self._basis(phases) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def flicker_fit(frequency, density):
    """White level (A^2/Hz) and flicker coefficient K (A^2) of density = white + K / f.

    The fit weighs every point by its own level, so the flat top and the
    1/f slope count alike.
    """
    frequency = _array("frequency", frequency, least=3)
    density = _array("noise density", density, least=3)
    if frequency.size != density.size:
        raise ValueError(f"{frequency.size} frequencies against {density.size} densities")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("frequencies and densities must be positive")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def oscillator_noise(gamma, white, flicker, q_max, offsets, nodes=1):
    """L(f) (linear, 1/Hz) of one node kind from Gamma and the noise at the same phases.

    gamma, white (A^2/Hz) and flicker (A^2) are sampled at evenly spread
    phases. The white part takes the mean of Gamma^2 i^2 over the cycle,
    which is Gamma_eff_rms^2 times the peak density; the flicker part is
    folded down by the mean of Gamma times the flicker amplitude, Gamma_eff's
    dc term. nodes counts identical, independent nodes of this kind.
    """
    gamma = _array("gamma", gamma, least=2)
    white = _array("white noise", white, least=2)
    flicker = _array("flicker noise", flicker, least=2)
    if not gamma.size == white.size == flicker.size:
        raise ValueError("gamma, white and flicker must be sampled at the same phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    offsets = _array("offsets", offsets)
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    q_max = _number("q_max", q_max, positive=True)
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(gamma * np.sqrt(flicker)) ** 2
    denominator = 2 * q_max ** 2 * (2 * np.pi * offsets) ** 2
    return nodes * (white_term + flicker_term / offsets) / denominator


def flicker_corner(gamma, white, flicker):
    """Offset (Hz) below which the 1/f^3 part exceeds the 1/f^2 part."""
    gamma = _array("gamma", gamma, least=2)
    white_term = np.mean(gamma ** 2 * _array("white noise", white, least=2))
    flicker_term = np.mean(gamma * np.sqrt(_array("flicker noise", flicker, least=2))) ** 2
    if white_term <= 0:
        raise ValueError("the white term is zero")
    return float(flicker_term / white_term)


def log_grid(low, high, points=200):
    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if high <= low:
        raise ValueError("high must exceed low")
    return np.logspace(np.log10(low), np.log10(high), points)


def total(spectra):
    """Sum of independent spectra (linear, on one grid)."""
    spectra = list(spectra)
    if not spectra:
        raise ValueError("no spectra to sum")
    arrays = [_array("spectrum", spectrum, least=2) for spectrum in spectra]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("spectra are not on one grid")
    if any(np.any(array < 0) for array in arrays):
        raise ValueError("a spectrum is negative")
    return np.sum(arrays, axis=0)


def dbc(spectrum):
    spectrum = _array("spectrum", spectrum)
    if np.any(spectrum <= 0):
        raise ValueError("a spectrum must be positive to give dBc/Hz")
    return 10 * np.log10(spectrum)


def jitter(offsets, spectrum, f0, low=None, high=None):
    """rms jitter (s) of L(f) (linear, 1/Hz) between low and high, trapezoids in log f."""
    offsets = _array("offsets", offsets, least=2)
    spectrum = _array("spectrum", spectrum, least=2)
    if offsets.size != spectrum.size:
        raise ValueError(f"{offsets.size} offsets against {spectrum.size} values")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError("offsets must be positive and increasing")
    if np.any(spectrum < 0):
        raise ValueError("a spectrum is negative")
    f0 = _number("f0", f0, positive=True)
    low = offsets[0] if low is None else _number("low", low, positive=True)
    high = offsets[-1] if high is None else _number("high", high, positive=True)
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"band {low}..{high} Hz is not inside the offsets {offsets[0]}..{offsets[-1]} Hz")
    grid = log_grid(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(spectrum, 1e-300))))
    area = np.trapezoid(values * grid, np.log(grid))
    return float(np.sqrt(2 * area) / (2 * np.pi * f0))
