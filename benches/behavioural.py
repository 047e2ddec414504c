"""Behavioural ring and dividers for the loop's settling run, fitted to the whole deck's own open-loop runs."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from obeliq import measure  # noqa: E402

HARMONICS = 5
# blocks that the behavioural ring and dividers take the place of, and the wire loads of the nets left open
REPLACED = ("xvco", "xdiv2_i", "xdiv2_q", "xc2c", "xcounter", "xoutbuf_i", "xoutbuf_q")
OPEN_NETS = ("vip", "vin", "vqp", "vqn", "dip", "din", "dqp", "dqn", "dclk", "div")
RING_NETS = ("vip", "vin", "vqp", "vqn")
# edge of the divided output, a tanh of the sine at the divided rate; 60 gives about 15 ps from 20 to 80%
DIVIDED_SHARPNESS = 60
RELEASE_SECONDS = 10e-12
# the phase node integrates the frequency offset on a 1 nF capacitor, so its current is scaled by 1e-9
PHASE_FARADS = 1e-9


@dataclass(frozen=True)
class RingFit:
    """Ring waveforms as Fourier series of the ring phase, zero at a rising crossing of vip - vin."""

    period: float
    start: float
    shapes: dict

    def phase(self, time):
        return 2 * np.pi * (np.asarray(time, dtype=float) - self.start) / self.period

    def value(self, name, phase):
        coefficients = self.shapes[name]
        phase = np.asarray(phase, dtype=float)
        total = np.full_like(phase, coefficients[0])
        for harmonic in range(1, len(coefficients) // 2 + 1):
            total += (coefficients[2 * harmonic - 1] * np.cos(harmonic * phase)
                      + coefficients[2 * harmonic] * np.sin(harmonic * phase))
        return total


def fit_ring(time, signals, settle, harmonics=HARMONICS):
    """Period, phase origin and Fourier shape of each node after settle.

    The ring difference vip - vin sets the period and the origin by a
    straight line through its rising zero crossings, so the phase is zero
    at a rising crossing. Each node is then fitted over the whole cycles
    between the first and the last crossing.
    """
    checked = {name: measure._series(time, signals.get(name), name) for name in RING_NETS}
    time = checked["vip"][0]
    ring = checked["vip"][1] - checked["vin"][1]
    kept = time >= settle
    zeros = measure.edges(time[kept], ring[kept], 0.0, "rise")
    if zeros.size < 5:
        raise ValueError(f"{max(zeros.size - 1, 0)} ring cycles after {settle} s, needs at least 4")
    slope, start = np.polyfit(np.arange(zeros.size), zeros, 1)
    if np.max(np.abs(np.diff(zeros) / slope - 1)) > 0.05:
        raise ValueError("the ring's period varies by more than 5% over the fit")
    inside = (time >= zeros[0]) & (time <= zeros[-1])
    phase = 2 * np.pi * (time[inside] - start) / slope
    basis = [np.ones_like(phase)]
    for harmonic in range(1, harmonics + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.array(basis).T
    shapes = {name: tuple(float(value) for value in
                          np.linalg.lstsq(basis, checked[name][1][inside], rcond=None)[0])
              for name in RING_NETS}
    return RingFit(period=float(slope), start=float(start), shapes=shapes)


# a dclk period further than this from two ring periods is a slip of div2
SLIP = 0.02


def divider_fit(time, fit, dclk, div, vdd, settle):
    """Ring phase of the divided clock's rising edge, and the counter's delay from dclk.

    dclk counts once it runs at two ring periods, and the divided edge is
    the counter's output after the dclk edge before it. Returns (phase of the
    dclk edge in radians within one ring cycle, delay of the divided edge after
    that dclk edge in seconds).
    """
    time, dclk = measure._series(time, dclk, "dclk")
    _, div = measure._series(time, div, "div")
    clocks = measure.edges(time, dclk, vdd / 2, "rise")
    late = clocks[clocks >= settle]
    regular = np.abs(np.diff(late) / (2 * fit.period) - 1) < SLIP
    # div2 can still be slipping after settle (at ss with 0.30 fF of wire load), so only the edges after its
    # last slip count
    first = np.nonzero(~regular)[0][-1] + 1 if np.any(~regular) else 0
    clean = list(late[first:-1]) if late.size > 1 else []
    if len(clean) < 4:
        raise ValueError(f"{len(clean)} dclk edges at two ring periods after {settle} s, needs 4")
    clean = np.array(clean)
    angles = fit.phase(clean)
    phase = float(np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi))
    if np.max(np.abs(np.angle(np.exp(1j * (angles - phase))))) > 0.3:
        raise ValueError("the dclk edges wander by more than 0.3 rad of ring phase")
    divided = measure.edges(time, div, vdd / 2, "rise")
    delays = []
    for edge in divided[divided > clean[0]]:
        before = clocks[clocks < edge]
        if before.size and edge - before[-1] < 2 * fit.period:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no divided edge follows a clean dclk edge")
    return phase, float(np.median(delays))


def divided_phase(ring_phase, dclk_phase, delay, period, divide):
    """Ring phase, within one divided cycle, at which the behavioural divided clock rises.

    The transistor counter is released so that its divided edge follows the
    dclk edge nearest the reference edge by the counter's delay, so the
    edge is put that delay after the dclk phase nearest ring_phase, the
    ring's whole phase at the reference edge. dclk runs at half the ring's
    rate, and the behavioural edge may take either of its two ring cycles.
    """
    cycles = (ring_phase - dclk_phase) / (2 * np.pi)
    edge = dclk_phase + 2 * np.pi * round(float(cycles)) + 2 * np.pi * delay / period
    return float(edge % (2 * np.pi * divide))


def _series_text(coefficients, argument):
    terms = [f"{coefficients[0]:.6g}"]
    for harmonic in range(1, len(coefficients) // 2 + 1):
        cosine, sine = coefficients[2 * harmonic - 1], coefficients[2 * harmonic]
        terms.append(f"{cosine:+.6g}*cos({harmonic}*({argument}))")
        terms.append(f"{sine:+.6g}*sin({harmonic}*({argument}))")
    return " ".join(terms)


def oscillator_lines(fit, frequency, kvco, v_lock, divided, divide, vdd, release):
    """B-source lines of the ring and dividers inside the top level.

    The phase is 2 pi frequency t plus the node phase, which holds only the
    integrated offset from frequency, so it stays small against the
    simulator's relative tolerance over a long run. The divided clock is held
    low until release, as the counter is held in reset.
    """
    argument = f"{2 * math.pi * frequency:.12g}*time+v(phase)"
    lines = ["* behavioural ring and dividers",
             f"bfine vss phase i={2 * math.pi * kvco * PHASE_FARADS:.8g}*(v(vctrl)-{v_lock:.8g})",
             f"cphase phase vss {PHASE_FARADS:g}",
             "rphase phase vss 1e15"]
    for name in RING_NETS:
        lines.append(f"bring_{name} {name} vss v={_series_text(fit.shapes[name], argument)}")
    lines.append(f"bdivided div vss v={vdd / 2:.6g}*(1+tanh({DIVIDED_SHARPNESS}*sin(({argument}-{divided:.10g})"
                 f"/{divide})))*0.5*(1+tanh((time-{release:.6g})/{RELEASE_SECONDS:g}))")
    return lines


def top_text(lines, text=None):
    """circuits/obeliq.sp as the subcircuit obeliq_settle, with the ring and dividers behavioural."""
    text = (ROOT / "circuits/obeliq.sp").read_text() if text is None else text
    kept, replaced, opened = [], set(), set()
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head in REPLACED:
            replaced.add(head)
            continue
        if head.startswith("cw_") and head[3:] in OPEN_NETS:
            opened.add(head[3:])
            continue
        if head == ".subckt":
            line = re.sub(r"(?i)^\.subckt\s+obeliq\b", ".subckt obeliq_settle", line)
        if head == ".ends":
            kept += lines
            line = ".ends obeliq_settle"
        kept.append(line)
    missing = set(REPLACED) - replaced
    if missing:
        raise ValueError(f"the top level has no {', '.join(sorted(missing))}")
    if not any(line.lower().startswith(".subckt obeliq_settle") for line in kept):
        raise ValueError("the top level holds no subcircuit obeliq")
    return "\n".join(kept) + "\n"
