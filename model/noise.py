"""Output phase noise of the loop: every source shaped by the closed loop of model.linear.

Spectra are single-sideband L(f), linear (1/Hz), on the offsets given. The
detector samples the ring's phase directly, so a source of sampled phase
reaches the output through H and the ring's own noise through 1 - H. The
continuous loop stands in for the sampled one, which is fair well below f_ref.
"""

import numpy as np

from model import linear
from obeliq.measure import _array, _number
from obeliq.noise import BOLTZMANN

# noise factor of a thermal gm stage: input pair and mirror load alike, gamma of 1
GM_EXCESS = 4.0


def transfer(params, offsets):
    """Closed-loop H(j 2 pi f) from the reference's phase (in ring radians) to the ring's."""
    offsets = _array("offsets", offsets)
    closed = linear.closed_loop(params)
    return np.array([complex(closed(2j * np.pi * offset)) for offset in offsets])


def sampled_white(variance, f_ref, offsets):
    """L(f) of a phase error of the given variance (rad^2), new and independent every cycle."""
    variance = _number("variance", variance)
    if variance < 0:
        raise ValueError("a variance must not be negative")
    offsets = _array("offsets", offsets)
    return np.full(offsets.size, variance / _number("f_ref", f_ref, positive=True))


def sampler_ktc(hold_f, kpd_v, temperature_c, f_ref, offsets):
    """kT/C of both hold capacitors, referred to ring phase through the detector gain (V/rad)."""
    hold_f = _number("hold capacitance", hold_f, positive=True)
    kpd_v = _number("detector gain", kpd_v, positive=True)
    kelvin = _number("temperature", temperature_c) + 273.15
    return sampled_white(2 * BOLTZMANN * kelvin / hold_f / kpd_v ** 2, f_ref, offsets)


def gm_thermal(gm_s, tp_s, kpd_v, temperature_c, f_ref, offsets, excess=GM_EXCESS):
    """Thermal noise of the gm stage's charge over one pulse, as a held voltage, in ring phase.

    The output current noise 4 k T excess gm integrates over Tp to a charge of
    variance 2 k T excess gm Tp, which the stage's own charge gain gm Tp
    refers to its input.
    """
    gm_s = _number("gm", gm_s, positive=True)
    tp_s = _number("Tp", tp_s, positive=True)
    kpd_v = _number("detector gain", kpd_v, positive=True)
    kelvin = _number("temperature", temperature_c) + 273.15
    held = 2 * BOLTZMANN * kelvin * excess / (gm_s * tp_s)
    return sampled_white(held / kpd_v ** 2, f_ref, offsets)


def edge_jitter(sigma_s, f_out, f_ref, offsets):
    """An independent timing error of every reference edge, in ring phase."""
    sigma_s = _number("edge jitter", sigma_s)
    phase = 2 * np.pi * _number("f_out", f_out, positive=True) * sigma_s
    return sampled_white(phase ** 2, f_ref, offsets)


def filter_current(frequency, density, charge_gain, offsets):
    """A noise current into the filter (A^2/Hz), referred to sampled phase through the detector's A/rad."""
    frequency = _array("frequency", frequency, least=2)
    density = _array("current noise", density, least=2)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("the current noise must be non-negative on increasing frequencies")
    offsets = _array("offsets", offsets)
    gain = _number("charge gain", charge_gain, positive=True)
    current = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return current / gain ** 2 / 2


def output(params, offsets, ring, inputs):
    """Per-source output spectra and their total: ring through |1 - H|^2, inputs through |H|^2."""
    offsets = _array("offsets", offsets)
    response = transfer(params, offsets)
    shaped = {}
    for name, spectrum in ring.items():
        shaped[name] = _array(name, spectrum) * np.abs(1 - response) ** 2
    for name, spectrum in inputs.items():
        if name in shaped:
            raise ValueError(f"source {name} given twice")
        shaped[name] = _array(name, spectrum) * np.abs(response) ** 2
    if not shaped:
        raise ValueError("no noise sources")
    for name, spectrum in shaped.items():
        if spectrum.size != offsets.size or np.any(spectrum < 0):
            raise ValueError(f"source {name} is not a spectrum on the offsets")
    return shaped, np.sum(list(shaped.values()), axis=0)
