"""Block benches of the sampling detector: sampler, pulser and gated transconductor."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice

FREQUENCY = 4e9
AMPLITUDE = 0.2
COMMON_MODE = 0.52
PERIOD = 4e-9
FIRST_EDGE = 1.5e-9
STEPS = [0.0, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2]
HARMONICS = 5
DETECTOR_POINTS = 24


def _supply_and_clock():
    # every run starts from zero with a supply ramp, because the operating point of the
    # sampler's shorted dummies is fragile in ngspice
    return f"""
vdd vdd 0 pwl 0 0 0.2n {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} {FIRST_EDGE} 15p 15p 1.985n {PERIOD})
rclock clocksource clk 100
"""


def _deck(title, body, stop, folder, name, lines):
    deck = (f"{title}\n" + spice.header() + spice.netlist(folder) + _supply_and_clock() + body
            + f"\n.tran 0.5p {stop} uic\n.control\nrun\n" + "\n".join(lines)
            + "\necho obeliq_run_complete\n.endc\n.end\n")
    return spice.run(deck, folder, name)


def _crossing(time, signal, level, rising, after):
    return measure.first_crossing(time, signal, level, "rise" if rising else "fall", after)


def _vdd():
    return spice.corner_value("vdd")


def _charge_run(folder, name, vout, code, steps, common_mode=COMMON_MODE):
    """Charge into out over each reference cycle while the input steps once a cycle."""
    folder = Path(folder)
    halves = {"p": "0 {0}".format(common_mode), "n": "0 {0}".format(common_mode)}
    for index, step in enumerate(steps):
        change = FIRST_EDGE + 2e-9 + PERIOD * index
        before = steps[index - 1] if index else steps[0]
        for side, sign in (("p", 1), ("n", -1)):
            halves[side] += (f" {change - 50e-12:.4e} {common_mode + sign * before / 2:.4f}"
                             f" {change:.4e} {common_mode + sign * step / 2:.4f}")
    levels = "".join(
        f"vtrim{bit} trimsource{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
        f"rtrim{bit} trimsource{bit} g{bit} 1k\n" for bit in range(3))
    stop = FIRST_EDGE + 2e-9 + PERIOD * len(steps)
    body = f"""
vbiassupply vddbias vdd 0
vpulsersupply vddpulser vdd 0
vgmsupply vddgm vdd 0
xbias vmid bp bn vddbias 0 bias
xpulser clk pulse vddpulser 0 bp pulser
vhp hp 0 pwl({halves['p']})
vhn hn 0 pwl({halves['n']})
{levels}
vout out 0 {vout}
xgm hp hn pulse g0 g1 g2 out vddgm 0 bn gm
"""
    _deck("gm charge per pulse", body, f"{stop:.4e}", folder, name,
          [f"wrdata {folder / (name + '.txt')} i(vout) i(vbiassupply) i(vpulsersupply) i(vgmsupply)"])
    time, (current, bias, pulser, gm) = spice.wrdata(folder / f"{name}.txt")
    charges = []
    for index in range(len(steps)):
        start = FIRST_EDGE + 2e-9 + PERIOD * index
        window = (time >= start) & (time < start + PERIOD)
        # vout's branch current is the current delivered into out
        charges.append(np.trapezoid(current[window], time[window]))
    quiet = (time > stop - 1.1e-9) & (time < stop - 0.1e-9)
    settled = time > stop - PERIOD
    supply = {key: -np.trapezoid(value[settled], time[settled]) / (time[settled][-1] - time[settled][0])
              for key, value in (("bias", bias), ("pulser", pulser), ("gm", gm))}
    return np.array(charges), float(np.mean(current[quiet])), supply


def charge_per_pulse(folder, vout, code, steps, common_mode=COMMON_MODE):
    """Charge into out in each reference cycle, the held difference stepping once a cycle."""
    charges, _, _ = _charge_run(folder, "charge", vout, code, steps, common_mode)
    return charges


def harmonics(time, wave, frequency, count=HARMONICS):
    """Mean, amplitudes and phases (sine, degrees) of the first count harmonics over whole cycles."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 8 * count:
        raise ValueError("the ring record is too short or garbled for its harmonics")
    cycles = int(np.floor((time[-1] - time[0]) * frequency))
    if cycles < 1:
        raise ValueError("the ring record holds no whole cycle")
    grid = np.linspace(time[-1] - cycles / frequency, time[-1], 64 * cycles * count, endpoint=False)
    values = np.interp(grid, time, wave)
    terms = []
    for order in range(1, count + 1):
        phasor = 2 * np.mean(values * np.exp(-2j * np.pi * order * frequency * (grid - grid[0])))
        # a sin(wt + p) has the phasor a exp(j (p - 90 deg)); the phases refer to the grid's start,
        # which only moves the rebuilt ring against the clock
        terms.append((abs(phasor), float(np.degrees(np.angle(phasor))) + 90.0))
    return float(np.mean(values)), terms


def _series_source(name, node, mean, terms, frequency):
    lines, previous = [], node
    for order, (amplitude, phase) in enumerate(terms, start=1):
        below = f"{node}_{order}" if order < len(terms) else "0"
        offset = mean if order == len(terms) else 0
        lines.append(f"v{name}{order} {previous} {below} sin({offset:.6f} {amplitude:.6f} "
                     f"{order * frequency:.6e} 0 0 {phase:.4f})")
        previous = below
    return "\n".join(lines)


def detector_run(folder, ring, frequency, vout, code, points=DETECTOR_POINTS):
    """Held difference and gm charge against the phase of the sampling edge on the ring's own waveform.

    ring holds one record of the whole deck's vip and vin (time, vip, vin),
    rebuilt here from its harmonics so that it repeats exactly at frequency.
    The clock period is one reference period and 1/points of a ring cycle,
    so the edges walk once through the ring cycle. Returns the edge's delay
    into the cycle as a phase (rad, later positive), the held difference over
    the gm pulse (V) and the charge into out (C) of each edge.
    """
    folder = Path(folder)
    time, vip, vin = ring
    sides = {side: harmonics(time, wave, frequency) for side, wave in (("p", vip), ("n", vin))}
    step = 1 / frequency / points
    period = PERIOD + step
    first = FIRST_EDGE + 2 * period
    levels = "".join(
        f"vtrim{bit} trimsource{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
        f"rtrim{bit} trimsource{bit} g{bit} 1k\n" for bit in range(3))
    stop = first + period * (points + 1)
    body = f"""
vdd vdd 0 pwl 0 0 0.2n {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} {FIRST_EDGE} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
rclock clocksource clk 100
{_series_source("ringp", "vp", *sides["p"], frequency)}
{_series_source("ringn", "vn", *sides["n"], frequency)}
xsampler vp vn clk hp hn vdd 0 sampler
xbias vmid bp bn vdd 0 bias
xpulser clk pulse vdd 0 bp pulser
{levels}
vout out 0 {vout}
xgm hp hn pulse g0 g1 g2 out vdd 0 bn gm
cw_hp hp 0 {{cwire}}
cw_hn hn 0 {{cwire}}
"""
    deck = ("detector characteristic\n" + spice.header() + spice.netlist(folder) + body
            + f"\n.tran 0.5p {stop:.6e} 0 2p uic\n.control\nrun\n"
            + f"wrdata {folder / 'detector.txt'} v(clk) v(hp) v(hn) v(pulse) i(vout)\n"
            + "echo obeliq_run_complete\n.endc\n.end\n")
    spice.run(deck, folder, "detector")
    time, (clock, held_p, held_n, pulse, current) = spice.wrdata(folder / "detector.txt")
    half = _vdd() / 2
    edges = measure.crossings(time, clock, level=half, edge="rise")
    edges = edges[edges > first - period / 2][:points]
    if edges.size < points:
        raise spice.SimulationError(f"the detector run shows {edges.size} clock edges, not {points}")
    phases, held, charges = [], [], []
    for edge in edges:
        cycle = (time >= edge) & (time < edge + PERIOD - 0.2e-9)
        on = cycle & (pulse > half)
        if np.count_nonzero(on) < 2:
            raise spice.SimulationError(f"no gm pulse after the edge at {edge * 1e9:.3f} ns")
        phases.append(2 * np.pi * (frequency * (edge - edges[0]) % 1.0))
        held.append(float(np.mean((held_p - held_n)[on])))
        # vout's branch current is the current delivered into out
        charges.append(float(np.trapezoid(current[cycle], time[cycle])))
    return np.array(phases), np.array(held), np.array(charges)


def falling_zeros(phases, charges, cyclic=True):
    """Phases at which the charge falls through zero as the edge moves later, each between its two points.

    A cyclic sweep covers a whole ring cycle, so its last and first points are
    neighbours; a sweep over part of a cycle is not cyclic.
    """
    following = np.roll(charges, -1)
    falls = np.nonzero((charges > 0) & (following <= 0))[0]
    if not cyclic:
        falls = falls[falls < charges.size - 1]
    zeros = []
    for index in falls:
        after = phases[index + 1] if index + 1 < phases.size else phases[0] + 2 * np.pi
        zeros.append(phases[index] + (after - phases[index]) * charges[index] / (charges[index] - following[index]))
    return zeros


def detector_table(phases, held, charges, cyclic=True):
    """The model's detector characteristic, (ring lag rad, held volts), from a sweep of the sampling edge.

    A later edge is an earlier ring, so the phase turns round. Zero is put
    where the gm charge falls through zero as the edge moves later, which is
    the lock point, and the held difference there (the gm input offset) is
    taken off. A sweep over part of a cycle is not cyclic, and its last and
    first points are not neighbours.
    """
    phases = measure._increasing("phases", measure._array("phases", phases, least=4))
    held = measure._array("held", held, least=4)
    charges = measure._array("charges", charges, least=4)
    if not phases.size == held.size == charges.size:
        raise ValueError(f"{phases.size} phases against {held.size} held values and {charges.size} charges")
    if phases[-1] - phases[0] >= 2 * np.pi:
        raise ValueError("the sweep spans more than one ring cycle")
    zeros = falling_zeros(phases, charges, cyclic)
    if len(zeros) != 1:
        raise ValueError(f"the gm charge falls through zero {len(zeros)} times in the sweep, not once")
    zero = zeros[0]
    offset = np.interp(zero, phases, held, period=2 * np.pi)
    lags = measure.wrap(zero - phases, 2 * np.pi)
    order = np.argsort(lags)
    return tuple((float(lag), float(value - offset)) for lag, value in zip(lags[order], held[order]))


def pulser_figures(time, clock, pulse, window, vdd):
    """Width and start of the pulse after the second clock edge, and its start after the window's close."""
    half = vdd / 2
    edge = _crossing(time, clock, half, True, FIRST_EDGE + PERIOD - 0.2e-9)
    rise = _crossing(time, pulse, half, True, edge)
    fall = _crossing(time, pulse, half, False, rise)
    close = _crossing(time, window, half, False, edge)
    if fall > edge + PERIOD:
        raise ValueError(f"the pulse after the edge at {edge * 1e9:.3f} ns outlasts the reference cycle")
    return {"tp_ns": (fall - rise) * 1e9, "start_ps": (rise - edge) * 1e12,
            "margin_ps": (rise - close) * 1e12}


def measure_pulser(folder):
    folder = Path(folder)
    body = """
vbiassupply vddbias vdd 0
xbias vmid bp bn vddbias 0 bias
vpulsersupply vddpulser vdd 0
xpulser clk pulse vddpulser 0 bp pulser
xsampler clk clk clk hp hn vdd 0 sampler
.ic v(hp)=0 v(hn)=0
"""
    # the run holds the whole second reference cycle, because tp grows with rfactor and cfactor
    # and reaches about 1 ns with both at 1.2
    _deck("pulser width and start", body, f"{FIRST_EDGE + 2 * PERIOD - 0.1e-9:.4e}", folder, "pulser",
          [f"wrdata {folder / 'pulser.txt'} v(clk) v(pulse) v(xsampler.w)"])
    time, (clock, pulse, window) = spice.wrdata(folder / "pulser.txt")
    return pulser_figures(time, clock, pulse, window, _vdd())


def measure_gm(folder):
    folder = Path(folder)
    results = {}
    for label, vout in (("low", 0.2), ("mid", 0.375), ("high", 0.55)):
        charges, leak, supply = _charge_run(folder, f"gm_{label}", vout, 4, STEPS)
        slope = (charges[5] - charges[3]) / 0.1
        results[f"qslope_{label}_fc_per_v"] = slope * 1e15
        results[f"offset_{label}_fc"] = charges[4] * 1e15
        results[f"leak_{label}_pa"] = leak * 1e12
        for step, charge in zip(STEPS[1:], charges[1:]):
            if step != 0.0:
                results[f"q_{label}_{'m' if step < 0 else 'p'}{abs(step) * 1000:.0f}mv_fc"] = charge * 1e15
        # large-signal gain against the small-signal slope
        results[f"compression_{label}_pct"] = 100 * (1 - (charges[7] - charges[1]) / 0.4 / slope)
        if label == "mid":
            for key, value in supply.items():
                results[f"supply_{key}_ua"] = value * 1e6
    tp = measure_pulser(folder)["tp_ns"] * 1e-9
    results["tp_ns"] = tp * 1e9
    for label in ("low", "mid", "high"):
        results[f"gm_{label}_us"] = results[f"qslope_{label}_fc_per_v"] * 1e-15 / tp * 1e6
    results["gm_us"] = results["gm_mid_us"]
    for code in range(8):
        charges, _, _ = _charge_run(folder, f"gm_code{code}", 0.375, code, [0.0, -0.05, 0.05])
        results[f"gm_code{code}_us"] = (charges[2] - charges[1]) / 0.1 / tp * 1e6
    return results


def measure_sampler(folder):
    folder = Path(folder)
    # the sine crosses zero 40 ps after the clock edge, where the slope resolves time best
    delay = FIRST_EDGE + 40e-12
    body = f"""
vringp vp 0 sin({COMMON_MODE} {AMPLITUDE / 2} {FREQUENCY} {delay} 0 0)
vringn vn 0 sin({COMMON_MODE} {-AMPLITUDE / 2} {FREQUENCY} {delay} 0 0)
vsamplersupply vddsampler vdd 0
xsampler vp vn clk hp hn vddsampler 0 sampler
xbias vmid bp bn vdd 0 bias
vlow low 0 0
xgm hp hn low low low low out vdd 0 bn gm
vout out 0 0.375
.ic v(hp)={COMMON_MODE} v(hn)={COMMON_MODE}
"""
    stop = FIRST_EDGE + 2 * PERIOD - 0.1e-9
    _deck("sampler window and offset", body, f"{stop:.4e}", folder, "sampler",
          [f"wrdata {folder / 'sampler.txt'} v(clk) v(xsampler.w) v(hp) v(hn) i(vsamplersupply)"])
    time, (clock, window, held_p, held_n, supply) = spice.wrdata(folder / "sampler.txt")
    half = _vdd() / 2
    edge = _crossing(time, clock, half, True, FIRST_EDGE + PERIOD - 0.2e-9)
    opened = _crossing(time, window, half, True, edge)
    closed = _crossing(time, window, half, False, opened)
    held = held_p - held_n
    early = np.interp(closed + 0.2e-9, time, held)
    late = np.interp(closed + 3.8e-9, time, held)
    omega = 2 * np.pi * FREQUENCY
    instant = delay + PERIOD + np.arcsin(np.clip(early / AMPLITUDE, -1, 1)) / omega
    ideal = AMPLITUDE * np.sin(omega * (closed - delay))
    cycle = (time > edge) & (time < edge + PERIOD)
    return {
        "window_ps": (closed - opened) * 1e12,
        "window_close_ps": (closed - edge) * 1e12,
        "sample_instant_ps": (instant - edge) * 1e12,
        "offset_ps": (instant - closed) * 1e12,
        "held_mv": early * 1e3,
        "ideal_at_close_mv": ideal * 1e3,
        "droop_mv": (late - early) * 1e3,
        "droop_common_mv": (np.interp(closed + 3.8e-9, time, (held_p + held_n) / 2)
                            - np.interp(closed + 0.2e-9, time, (held_p + held_n) / 2)) * 1e3,
        "supply_sampler_ua": -np.mean(supply[cycle]) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SSPD_FOLDER", "build/sspd/" + spice.corner_name())).resolve()
    figures = {}
    figures.update({f"sampler.{key}": value for key, value in measure_sampler(folder).items()})
    figures.update({f"pulser.{key}": value for key, value in measure_pulser(folder).items()})
    figures.update({f"gm.{key}": value for key, value in measure_gm(folder).items()})
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
