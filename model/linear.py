"""Linearised loop, in continuous time and as the sampled per-cycle map.

The detector sees the ring's phase directly, so the open loop carries no 1/n.
Charge comes once a reference cycle, and the continuous loop leaves out the
delay from the sample to the middle of the gm pulse and the sampling itself.
That is fair while the crossover stays far below f_ref (about 1/40 here), but
its phase margin is a few degrees optimistic. sampled_figures linearises the
per-cycle map of model.loop instead and keeps both effects.
"""

from dataclasses import replace

import control
import numpy as np
from scipy.optimize import minimize_scalar

from model.loop import Loop
from model.params import DIVIDES


def filter_impedance(params):
    """C2 across R1 in series with C1, from the gm output to ground."""
    s = control.tf("s")
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(params, delay_s=0.0):
    s = control.tf("s")
    loop = params.charge_gain * filter_impedance(params) * 2 * np.pi * params.kvco_hz_per_v / s
    if delay_s > 0:
        numerator, denominator = control.pade(delay_s, 4)
        loop = loop * control.tf(numerator, denominator)
    return loop


def closed_loop(params, delay_s=0.0):
    return control.feedback(open_loop(params, delay_s), 1)


def _magnitude_db(system, omega):
    return 20 * np.log10(abs(complex(system(1j * omega))))


def figures(params, delay_s=0.0):
    """Crossover, phase margin, -3 dB bandwidth and peaking of the loop."""
    loop = open_loop(params, delay_s)
    _, phase_margin, _, _, crossover, _ = control.stability_margins(loop)
    if not np.isfinite(crossover) or crossover <= 0:
        raise ValueError("the open loop has no gain crossover")

    closed = control.feedback(loop, 1)
    bandwidth = control.bandwidth(closed, dbdrop=-3)
    if not np.isfinite(bandwidth):
        raise ValueError("the closed loop has no -3 dB point")

    omega = np.logspace(np.log10(crossover) - 3, np.log10(crossover) + 2, 2000)
    response = np.abs(closed(1j * omega))
    index = int(np.argmax(response))
    low, high = omega[max(index - 1, 0)], omega[min(index + 1, omega.size - 1)]
    peak = minimize_scalar(lambda w: -_magnitude_db(closed, w), bounds=(low, high), method="bounded")
    peaking = max(-peak.fun, 20 * np.log10(response[index]), 0.0)

    return {
        "crossover_mhz": crossover / (2 * np.pi) / 1e6,
        "phase_margin_deg": float(phase_margin),
        "bandwidth_mhz": bandwidth / (2 * np.pi) / 1e6,
        "peaking_db": float(peaking),
    }


def sampled_map(params):
    """(Phi, Gamma) of the per-cycle map from the reference's lag to the ring's.

    The state is (v_ctrl - v_lock, v_c1 - v_lock, phase) at the sampler's
    opening, with sin(phase) taken as phase.
    """
    loop = Loop(params)
    before = loop.propagator(loop.pulse_start)
    pulse = loop.propagator(params.tp_s)
    after = loop.propagator(params.t_ref - loop.pulse_stop)
    gain = params.gm_s * params.kpd_v
    sampled = np.zeros((1, 3))
    sampled[0, 2] = 1.0
    charge = pulse[:3, 3:4] * gain
    phi = after[:3, :3] @ (pulse[:3, :3] @ before[:3, :3] + charge @ sampled)
    gamma = -after[:3, :3] @ charge
    return phi, gamma


def sampled_figures(params):
    """-3 dB bandwidth and peaking of the sampled loop, up to half of f_ref."""
    phi, gamma = sampled_map(params)
    if np.max(np.abs(np.linalg.eigvals(phi))) >= 1:
        raise ValueError("the sampled loop is unstable")
    output = np.array([[0.0, 0.0, 1.0]])
    frequency = np.logspace(4, np.log10(params.f_ref_hz / 2), 4000)
    points = np.exp(2j * np.pi * frequency * params.t_ref)
    identity = np.eye(3)
    response = np.array([abs((output @ np.linalg.solve(point * identity - phi, gamma))[0, 0])
                         for point in points])
    magnitude = 20 * np.log10(response / response[0])
    below = np.nonzero(magnitude < -3)[0]
    if below.size == 0:
        raise ValueError("the sampled loop has no -3 dB point below f_ref / 2")
    first = below[0]
    bandwidth = np.interp(-3, [magnitude[first], magnitude[first - 1]],
                          [frequency[first], frequency[first - 1]])
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": max(float(magnitude.max()), 0.0)}


def response(params, offsets):
    """Closed loop H = L / (1 + L) of the continuous loop at every offset (Hz) at once."""
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = params.charge_gain * impedance * 2 * np.pi * params.kvco_hz_per_v / s
    return gain / (1 + gain)


def lock_params(chip, band, divide, gm_fraction):
    """The loop at the band's lock point for N + alpha, gm at a fraction of full scale.

    n keeps the value it has, since neither the loop gain nor the filter holds
    the divide, and LoopParams takes only the integer divides.
    """
    if not min(DIVIDES) <= divide <= max(DIVIDES):
        raise ValueError(f"divide {divide!r} lies outside {min(DIVIDES)} to {max(DIVIDES)}")
    if not gm_fraction > 0:
        raise ValueError(f"the gm fraction must be positive, not {gm_fraction!r}")
    row = chip.band_table_hz[band]
    target = divide * chip.loop.f_ref_hz
    if not row[0] <= target <= row[-1]:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    vctrl = float(np.interp(target, row, chip.band_vctrl_v))
    _, kvco = chip.frequency(band, vctrl)
    full = float(np.interp(vctrl, chip.band_vctrl_v, chip.gm_full_s)) if chip.gm_full_s else chip.loop.gm_s
    return replace(chip.loop, kpd_v=chip.detector_gain(band, vctrl, divide), gm_s=full * gm_fraction, kvco_hz_per_v=kvco,
                   vmid_v=vctrl)


def sweep(params, kvco_by_n=None, delay_s=0.0):
    """Figures at every divide; K_VCO may differ per divide, the loop gain does not."""
    kvco_by_n = kvco_by_n or {}
    table = {}
    for n in DIVIDES:
        at_n = params.with_divide(n)
        if n in kvco_by_n:
            at_n = replace(at_n, kvco_hz_per_v=float(kvco_by_n[n]))
        table[n] = figures(at_n, delay_s)
    return table
