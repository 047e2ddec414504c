"""Detector gain at lock: gm's charge against the sampling phase on the top level's own ring, samplers,
reference buffer, pulser, gate, gm, window and bias, with vctrl held and the reference edge sliding through
one ring cycle.

    python3 benches/detector_gain.py [FOLDER]

prints, at every divide, the loop gain at lock over the model's, and the bandwidth and peaking with it.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from obeliq import measure, spice  # noqa: E402

import osc  # noqa: E402
import sspd  # noqa: E402
from deck import F_REF, GM_DEVICES, N_LOCK, T_REF, bench_folder, in_parallel, log  # noqa: E402
from model import linear, params  # noqa: E402
from model.params import DIVIDES  # noqa: E402

# the top level's blocks that the ring, the samplers and gm see; the filter gives way to a held vctrl, and the
# divider's counter, the pfd, the pump, the levels and the timer reach none of them
KEPT = ("xrefbuf", "xvco", "xsampler_i", "xsampler_q", "xpulser", "xgate", "xgm", "xwindow", "xbias", "xdiv2_i",
        "xdiv2_q", "xc2c", "xoutbuf_i", "xoutbuf_q")
DROPPED_NETS = ("c1", "div", "up", "dn")
# the sampling phase steps by 1/STEPS of a ring cycle from ADVANCE_RAD before the stable crossing's expected place.
# Over the divides at tt, ss and ff the crossing fell 0.49 to 0.78 rad after the first measured edge, so nine
# measured edges hold it with SPAN_RAD and two phases or more on either side
STEPS = 40
EDGES = 10
ADVANCE_RAD = 0.7
FIRST_EDGE = 3e-9
TRIAL_STOP = 7e-9
# vctrl either side of the lock point for the ring's gain there
KVCO_STEP_V = 0.005
EDGE = 20e-12
# at ff -40 C the trials stopped on their time step at the 2.5 ps limit (at xrefbuf.mid, with trap or gear) and
# ran through at 2 ps, so a run that stops runs again at 2 ps, then at 1 ps, then with gear
SETTINGS = ((2.5e-12, False), (2e-12, False), (1e-12, False), (1e-12, True))
# the slope is the tangent of a cubic through the sampling phases within this of the stable crossing
SPAN_RAD = 0.4
# a sweep that misses the stable crossing, or holds it too near an end, is placed again, this many in all
SWEEPS = 4


def top_lines():
    """The kept instances and wire loads of circuits/obeliq.sp, on the deck's own nets."""
    body = re.search(r"^\.subckt obeliq\b.*?\n(.*?)^\.ends", spice.top_text(), re.S | re.M)
    if body is None:
        raise spice.SimulationError("circuits/obeliq.sp holds no subcircuit obeliq")
    lines = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        name = words[0].lower()
        if name in KEPT or (name.startswith("cw_") and words[1] not in DROPPED_NETS):
            lines.append(line)
    found = {line.split()[0].lower() for line in lines}
    missing = [name for name in KEPT if name not in found]
    if missing:
        raise spice.SimulationError(f"circuits/obeliq.sp has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def reference(edges):
    """PWL of the reference at ref_in with a rising edge at each of edges and half a reference period high."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}", f"{edge + T_REF / 2:.6e} {{vdd}}",
                   f"{edge + T_REF / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(folder, band, code, vctrl, edges, stop, divide, max_step, gear):
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits.update({f"g{index}": (code >> index) & 1 for index in range(3)})
    bits.update({f"m{index}": ((divide // 2) >> index) & 1 for index in range(4)})
    bits.update(ss_en=1, vco_en=1)
    # static levels sit on the pins with no resistor, because a 1k feed to the band bits stopped the run on its
    # time step at ff
    sources = "".join(f"v{name} {name} 0 {{{value}*vdd}}\n" for name, value in bits.items())
    loads = "".join(f"xload_{name} vss vdd clk_{name} load_{name} BUFx4_ASAP7_75t_R\ncload_{name} clk_{name} vss 5f\n"
                    for name in ("i", "ib", "q", "qb"))
    latches = " ".join(f"v(xwindow.q{edge})=0 v(xwindow.qb{edge})={{vdd}}" for edge in "ulq")
    saved = ["v(vip,vin)", "v(hp,hn)", "v(ref)", "v(ref_in)", "v(xsampler_i.w)"] + [f"@n.xgm.{device}[ids]" for device in GM_DEVICES]
    body = top_lines()
    return ("detector gain on the top level's ring and detector\n" + spice.header() + (spice.GEAR if gear else "")
            + spice.netlist(folder, body + loads) + f"""
vdd vdd 0 pwl(0 0 {osc.RAMP} {{vdd}})
vss vss 0 0
{sources}vhold vctrl 0 {vctrl:.6f}
vref ref_in 0 {reference(edges)}
{body}{loads}
.ic v(vip)=0.05 v(vin)=0 {" ".join(f"v({net})=0.52" for net in ("hp", "hn", "hqp", "hqn"))}
.ic {latches}
.save {" ".join(saved)}
.tran {max_step / 2:.3e} {stop:.5e} 0 {max_step:.3e} uic
.control
run
wrdata gain.txt {" ".join(saved)}
echo {spice.DONE}
.endc
.end
""")


def run(folder, band, code, vctrl, edges, stop, divide, first=0):
    """The deck from SETTINGS[first] onward; the wave holds the index of the setting that ran through."""
    folder = Path(folder)

    def attempt(index):
        spice.run(deck(folder, band, code, vctrl, edges, stop, divide, *SETTINGS[index]), folder, "gain")
        return index

    used = spice.run_in_turn(
        folder, "gain", range(first, len(SETTINGS)), attempt,
        label=lambda index: f"{'gear' if SETTINGS[index][1] else 'trap'}_{SETTINGS[index][0] * 1e12:.1f}ps",
        stops=spice.stopped_on_step)
    time, (ring, held, buffered, source, window, *devices) = spice.wrdata(folder / "gain.txt")
    return dict(time=time, ring=ring, held=held, ref=buffered, ref_in=source, window=window, gm=-sum(devices),
                setting=used)


def sweep(wave, vdd, first, least=EDGES - 3):
    """Sampling phase (rad, later positive) and gm charge of each reference edge after first.

    The phase is the buffered reference edge's delay after the ring's last
    falling crossing over the ring's period there, unwrapped from edge to edge.
    """
    time = wave["time"]
    rises = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["ring"], 0.0, "fall")
    rises = rises[rises > first]
    bounds = np.append(rises[1:], time[-1] + 0.2e-9) - 0.2e-9
    phases, charges = [], []
    for edge, stop in zip(rises, bounds):
        index = np.searchsorted(falls, edge) - 1
        if index < 0 or index + 1 >= falls.size or stop - edge < T_REF / 2:
            continue
        phases.append(2 * np.pi * (edge - falls[index]) / (falls[index + 1] - falls[index]))
        charges.append(measure.charge(time, wave["gm"], edge, stop))
    if len(phases) < least:
        raise spice.SimulationError(f"the run holds {len(phases)} measured reference edges, needs {least}")
    phases = np.unwrap(phases)
    if np.any(np.diff(phases) <= 0) or phases[-1] - phases[0] >= 2 * np.pi:
        raise spice.SimulationError("the sampling phase does not advance at every edge within one ring cycle")
    return phases, np.array(charges)


def placed_edges(trial, vdd, count=EDGES, advance=ADVANCE_RAD):
    """Reference edges at ref_in, the first as in the trial run and each next one about a reference period
    later, at which the sampler's window closes from advance ahead of the ring's falling crossing onward in
    steps of 1/STEPS of a ring cycle, with the ring's phase and frequency and the window's delay from the
    trial run."""
    time = trial["time"]
    falls = measure.crossings(time, trial["ring"], 0.0, "fall")
    falls = falls[falls > FIRST_EDGE]
    if falls.size < 8:
        raise spice.SimulationError(f"the trial run shows {falls.size} ring cycles after the first edge")
    ring_hz = (falls.size - 1) / (falls[-1] - falls[0])
    source = measure.first_crossing(time, trial["ref_in"], vdd / 2, "rise", FIRST_EDGE - 0.1e-9)
    # the sampler's window closes on the falling edge of its switch drive, and the ring is held there
    close = measure.first_crossing(time, trial["window"], vdd / 2, "fall", source)
    delay = close - source
    edges = [FIRST_EDGE]
    for index in range(1, count):
        aim = FIRST_EDGE + index * T_REF
        phase = -advance + (index - 1) * 2 * np.pi / STEPS
        cycle = np.round((aim + delay - falls[0]) * ring_hz)
        edges.append(falls[0] + cycle / ring_hz + phase / (2 * np.pi * ring_hz) - delay)
    return edges, ring_hz


def next_advance(advance, phases, charges):
    """The advance of the next sweep, or None when this one holds the stable crossing with two sampling phases
    or more within SPAN_RAD on each side.

    A crossing near an end is put in the middle. A sweep without one moves on
    by its span less SPAN_RAD toward the smaller charge.
    """
    phases = measure._increasing("phases", measure._array("phases", phases, least=4))
    charges = measure._array("charges", charges, least=4)
    if phases.size != charges.size:
        raise ValueError(f"{phases.size} phases against {charges.size} charges")
    zeros = sspd.falling_zeros(phases, charges, cyclic=False)
    if len(zeros) > 1:
        raise spice.SimulationError(f"the gm charge falls through zero {len(zeros)} times in the sweep")
    if zeros:
        zero = zeros[0]
        before = np.count_nonzero((phases < zero) & (phases >= zero - SPAN_RAD))
        after = np.count_nonzero((phases > zero) & (phases <= zero + SPAN_RAD))
        if before >= 2 and after >= 2:
            return None
        return advance - (zero - (phases[0] + phases[-1]) / 2)
    later = abs(charges[-1]) < abs(charges[0])
    return advance + (SPAN_RAD - (phases[-1] - phases[0])) * (1 if later else -1)


def measure_gain(folder, band, code, vctrl, charge_per_volt, divide=N_LOCK):
    """Slope at the stable crossing of gm's charge characteristic on the top level's blocks, in volts of held
    difference a radian (charge over gm's small-signal charge a volt), the ring's frequency and the table."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    # short runs give the ring's phase, frequency and gain in this deck, so that the sweep's edges can be placed
    # a run that needed a shorter step or gear hands its setting on
    trial_edges = [FIRST_EDGE, FIRST_EDGE + T_REF]
    trials = [run(folder / "trial0", band, code, vctrl, trial_edges, TRIAL_STOP, divide)]
    trials += in_parallel(*[
        lambda index=index, offset=offset: run(folder / f"trial{index}", band, code, vctrl + offset, trial_edges,
                                               TRIAL_STOP, divide, trials[0]["setting"])
        for index, offset in ((1, -KVCO_STEP_V), (2, KVCO_STEP_V))], workers=2)
    first = max(trial["setting"] for trial in trials)
    low, high = (placed_edges(trial, vdd)[1] for trial in trials[1:])
    kvco = (high - low) / (2 * KVCO_STEP_V)

    # sweeps across the stable crossing
    advance = ADVANCE_RAD
    for index in range(SWEEPS):
        edges, ring_hz = placed_edges(trials[0], vdd, advance=advance)
        wave = run(folder / ("sweep" if index == 0 else f"sweep{index}"), band, code, vctrl, edges,
                   edges[-1] + T_REF, divide, first)
        first = wave["setting"]
        phases, charges = sweep(wave, vdd, FIRST_EDGE + T_REF / 2)
        advance = next_advance(advance, phases, charges)
        if advance is None:
            break
        log(f"detector on the top level: band {band}, code {code}, the sweep holds no stable crossing with "
            f"{SPAN_RAD} rad either side, the next one starts {advance:.3f} rad ahead")
    else:
        raise spice.SimulationError(f"{SWEEPS} sweeps of band {band} at code {code} hold no stable crossing with "
                                    f"{SPAN_RAD} rad of sampling phases either side")
    table = sspd.detector_table(phases, charges / charge_per_volt, charges, cyclic=False)
    slope = measure.slope_at_zero(table, SPAN_RAD)
    values = np.array(table)
    log(f"detector on the top level: band {band}, vctrl {vctrl:.4f} V, ring {ring_hz / 1e9:.4f} GHz, K_VCO "
        f"{kvco / 1e9:.3f} GHz/V, code {code}, "
        f"{phases.size} sampling phases, {values[:, 1].min() * 1e3:+.1f} to {values[:, 1].max() * 1e3:+.1f} mV "
        f"of held difference, slope at the stable crossing {slope * 1e3:.1f} mV/rad "
        f"({slope * charge_per_volt * 2 * np.pi * ring_hz * 1e-12 * 1e15:.4f} fC/ps)")
    return dict(slope_v=slope, ring_hz=ring_hz, kvco=kvco, table=table)


def main():
    from block_figures import Bands, Blocks, logic_codes, measured_lock
    import lpf_preset

    folder = bench_folder(sys.argv[1:], __doc__)
    bands = Bands(folder / "bands")
    points = {divide: bands.search(divide * F_REF) for divide in DIVIDES}
    pulser, levels = in_parallel(lambda: sspd.measure_pulser(folder / "pulser"),
                                 lambda: lpf_preset.levels_run(folder / "levels"))
    blocks = Blocks(folder, points[N_LOCK]["common"], pulser)
    locks = {}
    for divide, point in points.items():
        result = bands.results[point["band"]]
        code, _ = logic_codes(result["freq"], blocks, levels["level_v"], divide)
        amplitude = float(np.interp(point["vctrl"], osc.VCTRL, result["amplitude"]))
        locks[divide] = (point["band"], code, point["vctrl"], amplitude, point["kvco"], point["common"])
    found = dict(zip(locks, in_parallel(*[lambda divide=divide, lock=lock: measured_lock(
        folder / f"n{divide}", divide, *lock) for divide, lock in locks.items()], workers=len(locks))))
    tp = pulser["tp_ns"] * 1e-9
    for divide, lock in found.items():
        figures = linear.figures(params.from_blocks(dict(
            kpd_v=lock["slope_v"], gm_s=lock["charge"] / tp, tp_s=tp, pulse_delay_s=pulser["start_ps"] * 1e-12,
            kvco_hz_per_v=lock["kvco"], vmid_v=lock["vctrl"], rfactor=spice.corner_value("rfactor"),
            cfactor=spice.corner_value("cfactor"))).with_divide(divide))
        log(f"n {divide}: bandwidth {figures['bandwidth_mhz']:.2f} MHz, peaking {figures['peaking_db']:.2f} dB")
        print(f"lock_gain_ratio_{divide} = {lock['ratio']:.4g}")


if __name__ == "__main__":
    spice.entry("detector_gain", main)
