"""Charge pump, PFD and reference buffer figures of the frequency-locked loop."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
FIRST_EDGE = 1e-9
LEVEL_RAMP = 100e-12
SOURCE_OHMS = 100
LEVELS = (0.2, 0.375, 0.55)
CODES = range(16)
# the legs are identical, so code 0 and each bit alone give every code
BIT_CODES = (0, 1, 2, 4, 8)
FULL_SCALE = 15
LEAK_CODES = (0, FULL_SCALE)
# step of the idle runs' dc sweep, which moves every held output through LEVELS together
LEVEL_STEP = 0.025
# largest skew of the divided edge at the pfd in lock once the one-period lag of a fractional divide is blanked:
# the parked phase (164 ps), half a ring period at 3.0 GHz (167 ps) and the divider path's drift over
# temperature (about 100 ps), the plan's budget and not a figure of this bench
LOCK_SKEW = 431e-12
# the lag that blanking removes, one ring period at the slowest output
RING_PERIOD = 1 / 3.0e9
PARKED = 164e-12
# start after the reference edge and width of the gm pulse that gates a kick, near the pulser's at tt
GM_PULSE = (150e-12, 500e-12)
# every static deck shunts each node to ground (rshunt); the idle runs repeat at twice
# the conductance to take the shunt back out of their readings. 10 GΩ does not converge
# from code 1 at ss -40 C 0.665 V, 1 GΩ does not converge at ff -40 C 0.735 V and 2 GΩ
# neither at ff -40 C with R and C at +20%, so a static run takes the first pair that converges
SHUNTS = ((1e10, 5e9), (1e9, 5e8), (5e8, 2.5e8))
# the pumps take bn from the chip's bias block, as the top level connects them
BIAS = """
xbias vmid bp bn vdd 0 bias
cw_bn bn 0 {cwire}
"""
# preset and pull low, as in lock. Outside preset every tap of the levels block is off
# at any code, so its code pins sit at 0
IDLE_FILTER = """
* idle filter, vmid from the bias and levels blocks
xlpf vctrl c1 0 0 vmid vdd 0 lpf
xlevels 0 0 0 0 0 vmid vdd 0 levels
vfctrl vctrl {held} 0
vfc1 c1 {held} 0
"""
# quiet cycles at zero skew ahead of the measured ones, so that the pump's 1 pF mirror references settle on the
# bias block's bn
SETTLE_CYCLES = 12
SETTLING = [(0, 0, 1, 0.375)] * SETTLE_CYCLES
# the pulse run leaves the edges out of the first QUIET_CYCLES settling cycles, where the references settle just
# as well at the paced run's long step
QUIET_CYCLES = 9
# a paced pulse run steps at up to PACED_STEP_PS between the edges of its sources. Bursts at PACE_HZ, each on a
# capacitor of its own, hold the step near 2.5 ps over the supply's rise and from PACE_LEAD before each edge to
# PACE_TAIL after it. A step that grows to 20 ps as the pfd resets can fail Newton and end the run on its time
# step, and at ss the reset ends about 250 ps after the later rising edge, so the span of a cycle's rising edges
# runs on for PACE_RESET_TAIL
PACED_STEP_PS = 20
PACE_HZ = 50e9
PACE_PHASES = 4
PACE_LEAD = 30e-12
PACE_TAIL = 200e-12
PACE_RESET_TAIL = 400e-12
PACE_START = 400e-12
PACE_RAMP = 10e-12


def crossings(time, wave, level, rising=True):
    return measure.edges(time, wave, level, "rise" if rising else "fall")


def clock_edges(starts):
    """(rise, fall) of each pulse of a clock, where its ramps start."""
    edges = []
    for index, start in enumerate(starts):
        gap = starts[index + 1] - start if index + 1 < len(starts) else PERIOD
        edges.append((start, start + min(PERIOD / 2, gap / 2)))
    return edges


def clock_pwl(starts, vdd):
    points = ["0 0"]
    for rise, fall in clock_edges(starts):
        points += [f"{rise:.9e} 0", f"{rise + EDGE:.9e} {vdd}", f"{fall:.9e} {vdd}", f"{fall + EDGE:.9e} 0"]
    return " ".join(points)


def level_pwl(values, changes, ramp=LEVEL_RAMP):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        points += [f"{changes[index]:.9e} {values[index - 1]}",
                   f"{changes[index] + ramp:.9e} {values[index]}"]
    return " ".join(points)


def scale_bits(code):
    """The pump's scale pins s0..s3 for a code, s3 the most significant."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_SCALE:
        raise ValueError(f"pump code must be an integer from 0 to {FULL_SCALE}, not {code!r}")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def scale_sources(code, vdd, prefix=""):
    return "".join(f"vs{prefix}{bit} {prefix}s{bit} 0 {vdd * high}\n"
                   for bit, high in enumerate(scale_bits(code)))


def pace_spans(refs, divs, cycles, changes):
    """Merged (start, end) spans of a pulse run that its pace holds at a short step."""
    spans = [(0.0, PACE_START)]
    for ref, div in zip(clock_edges(refs), clock_edges(divs)):
        spans.append((min(ref[0], div[0]) - PACE_LEAD, max(ref[0], div[0]) + EDGE + PACE_RESET_TAIL))
        spans += [(edge - PACE_LEAD, edge + EDGE + PACE_TAIL)
                  for edge in (ref[0] + GM_PULSE[0], ref[0] + GM_PULSE[0] + GM_PULSE[1])]
        spans += [(fall - PACE_LEAD, fall + EDGE + PACE_TAIL) for fall in (ref[1], div[1])]
    for index in range(1, len(cycles)):
        if cycles[index][1:] != cycles[index - 1][1:]:
            spans.append((changes[index] - PACE_LEAD, changes[index] + LEVEL_RAMP + PACE_TAIL))
    merged = []
    for start, end in sorted(spans):
        if merged and start - merged[-1][1] <= 2 * PACE_RAMP:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def pace_lines(spans, stop):
    """Bursts at PACE_HZ over the spans and off between them, in PACE_PHASES phases each on its own capacitor.

    The truncation error of one burst swings with its phase and made the step
    controller reject a quarter of its steps, and the phases together hold it
    within a few percent.
    """
    bounds = [time for span in spans for time in span]
    if not spans or bounds[0] < 0 or any(end <= start for start, end in spans) \
            or any(start - end <= 2 * PACE_RAMP for end, start in zip(bounds[1::2], bounds[2::2])):
        raise ValueError(f"pace spans must be apart and in order: {spans!r}")
    points = []
    for start, end in spans:
        if start <= 0:
            points += [(0.0, 1.0)]
        else:
            points += [(start - PACE_RAMP, 0.0), (start, 1.0)]
        points += [(end, 1.0), (end + PACE_RAMP, 0.0)]
    # the pwl function runs on along its last segment, so a flat one ends it
    points.append((max(stop, points[-1][0]) + PERIOD, 0.0))
    envelope = ", ".join(f"{time * 1e12:.3f}p, {level:g}" for time, level in points)
    return "".join(f"bpace{phase} pace{phase} 0 v=sin(2*pi*{PACE_HZ:.6g}*time+{phase}*pi/{PACE_PHASES})"
                   f"*pwl(time, {envelope})\ncpace{phase} pace{phase} 0 1p\n" for phase in range(PACE_PHASES))


def pump_deck(folder, cycles, vdd, code=FULL_SCALE, paced=False, first=FIRST_EDGE):
    """pfd and cp driven cycle by cycle: (skew, dz_sel, en, out volts) per cycle, at one pump code.

    The first reference edge comes at first. A paced deck runs under klu and
    steps at up to PACED_STEP_PS between the spans of pace_spans.
    """
    refs = [first + index * PERIOD for index in range(len(cycles))]
    divs = [edge + cycle[0] for edge, cycle in zip(refs, cycles)]
    changes = [0.0]
    for index in range(1, len(cycles)):
        quiet = refs[index - 1] + max(0.0, cycles[index - 1][0]) + 0.4e-9
        busy = refs[index] + min(0.0, cycles[index][0]) - 0.1e-9
        if busy <= quiet:
            raise ValueError(f"cycle {index} leaves no quiet time for its level changes")
        changes.append((quiet + busy) / 2)
    stop = first + len(cycles) * PERIOD
    bounds = changes[1:] + [stop]
    bounds[0:0] = [first - 0.5e-9]

    def levels(column, scale=1.0):
        return level_pwl([cycle[column] * scale for cycle in cycles], changes)

    # a gm pulse in every cycle, as the pulser gives, and the logic's kick in the cycles that ask for it
    kicks = level_pwl([(cycle[4] if len(cycle) > 4 else 0) * vdd for cycle in cycles], changes)
    pulses = " ".join(f"{edge + GM_PULSE[0]:.9e} 0 {edge + GM_PULSE[0] + EDGE:.9e} {vdd} "
                      f"{edge + GM_PULSE[0] + GM_PULSE[1]:.9e} {vdd} {edge + GM_PULSE[0] + GM_PULSE[1] + EDGE:.9e} 0"
                      for edge in refs)

    pace = ".option klu\n" + pace_lines(pace_spans(refs, divs, cycles, changes), stop) if paced else ""

    return "fll pump bench\n" + spice.header() + spice.netlist(folder) + f"""
vdd vdd 0 pwl(0 0 200p {vdd})
vref sref 0 pwl({clock_pwl(refs, vdd)})
rref sref refin {SOURCE_OHMS}
vdiv sdiv 0 pwl({clock_pwl(divs, vdd)})
rdiv sdiv divin {SOURCE_OHMS}
xrefbuf refin ref vdd 0 refbuf
xdivbuf divin div vdd 0 refbuf
xpfd ref div up dn vdd 0 pfd
vdz sdz 0 pwl({levels(1, vdd)})
rdz sdz dz 1k
ven sen 0 pwl({levels(2, vdd)})
ren sen en 1k
{scale_sources(code, vdd)}vout out 0 pwl({levels(3)})
vboost boost 0 pwl({levels(3)})
vkick kick 0 pwl({kicks})
vpulse pulse 0 pwl(0 0 {pulses})
xcp up dn en dz vdd kick pulse s0 s1 s2 s3 out boost upq dnq vdd 0 bn cp
cupq upq 0 1f
cdnq dnq 0 1f

{BIAS}vunit unit 0 0.3
nunit unit bn 0 0 nmos_lvt nfin=4 l=40n

{pace}* the mirror nodes start near their bias so the pump settles within the first cycle
.ic v(bn)=0.3 v(xcp.pb)={{vdd - 0.4}} v(xcp.nb)=0.4
.tran 1p {stop:.9e} 0 {PACED_STEP_PS if paced else 2}p uic
.control
run
wrdata pump.txt v(up) v(dn) v(upq) v(dnq) i(vout) i(vboost) i(vunit)
echo {spice.DONE}
.endc
.end
""", bounds


def run_pump(folder, cycles, code=FULL_SCALE, paced=False, first=FIRST_EDGE):
    vdd = spice.corner_value("vdd")

    def run(choice):
        deck, bounds = pump_deck(folder, cycles, vdd, code, choice, first)
        spice.run(deck, folder, "pump")
        return bounds

    # a paced run that stops on its time step runs again at the plain step limit
    if paced:
        bounds = spice.run_in_turn(folder, "pump", (True, False), run,
                                   label=lambda choice: "paced" if choice else "plain", stops=spice.stopped_on_step)
    else:
        bounds = run(False)
    time, (up, dn, upq, dnq, out, boost, unit) = spice.wrdata(Path(folder) / "pump.txt")
    results = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        window = (time >= start) & (time < end)
        results.append(cycle_figures(time[window], up[window], dn[window], upq[window],
                                     dnq[window], out[window], boost[window], vdd))
    return results, float(unit[-1])


def pulse(time, wave, vdd):
    rise = crossings(time, wave, vdd / 2, True)
    fall = crossings(time, wave, vdd / 2, False)
    if len(rise) == 0 or len(fall) == 0 or fall[-1] < rise[0]:
        return None
    return rise[0], fall[fall > rise[0]][0]


def cycle_figures(time, up, dn, upq, dnq, out, boost, vdd):
    figures = {"up": pulse(time, up, vdd), "dn": pulse(time, dn, vdd),
               "upq": pulse(time, upq, vdd), "dnq": pulse(time, dnq, vdd)}
    figures["charge_fc"] = np.trapezoid(out, time) * 1e15
    figures["boost_fc"] = np.trapezoid(boost, time) * 1e15
    figures["upq_peak"] = float(upq.max()) / vdd
    figures["dnq_peak"] = float(dnq.max()) / vdd
    for name in ("upq", "dnq"):
        span = figures[name]
        if span and span[1] - span[0] > 0.6e-9:
            steady = (time > span[0] + 0.3e-9) & (time < span[1] - 0.1e-9)
            figures[f"{name}_out_ua"] = float(np.mean(out[steady])) * 1e6
            figures[f"{name}_boost_ua"] = float(np.mean(boost[steady])) * 1e6
    return figures


def zone(figures, name):
    """Exclusive width less the qualified width, taken from one long pulse."""
    up, dn, qualified = figures["up"], figures["dn"], figures[name]
    exclusive = abs(dn[0] - up[0])
    return (exclusive - (qualified[1] - qualified[0])) * 1e12


def edge_charge(figures, name):
    """Charge of a long qualified pulse beyond its steady current times its width, in fC."""
    span = figures[name]
    current = figures[f"{name}_out_ua"] * 1e-6
    return figures["charge_fc"] - current * (span[1] - span[0]) * 1e15


def static_deck(folder, pumps, vdd, control, shunt, switches=False, level=False):
    """Pumps with static inputs for a control block that alters their sources between analyses.

    A pump is (up, dn, en, dz_sel); pump i has scale sources vs<i>_<bit> and holds
    its outputs with vo<i> and vb<i>, all starting at 0 V. With switches the deck
    also holds the idle filter, with vmid from the bias and levels blocks as on
    the chip, and holds its vctrl and C1 with vfctrl and vfc1, also from 0 V.
    With level every held output sits on node level, which vlevel drives, so that
    a dc sweep of vlevel moves them together.
    """
    held = "level" if level else "0"
    lines = ["vlevel level 0 0\n"] if level else []
    for index, pins in enumerate(pumps):
        drive = " ".join("vdd" if high else "0" for high in pins) + " vdd 0 0"
        scale = " ".join(f"p{index}s{bit}" for bit in range(4))
        lines.append(f"xcp{index} {drive} {scale} o{index} b{index} u{index} d{index} vdd 0 bn cp\n"
                     f"vo{index} o{index} {held} 0\nvb{index} b{index} {held} 0\n"
                     f"cu{index} u{index} 0 1f\ncd{index} d{index} 0 1f\n"
                     + "".join(f"vs{index}_{bit} p{index}s{bit} 0 0\n" for bit in range(4)))
    # the zone replicas' kit flip-flops sit in set or reset with clock and d high, which
    # leaves stack nodes between off devices that only gate tunnelling drives at -40 C,
    # and the operating point does not converge there at any process without the shunt
    return "fll pump static bench\n" + spice.header() + f".option rshunt={shunt:g}\n" \
        + spice.netlist(folder) + f"""
vdd vdd 0 {vdd}
{"".join(lines)}{BIAS}{IDLE_FILTER.format(held=held) if switches else ""}
.control
{control}
echo {spice.DONE}
.endc
.end
"""


def alter_lines(index, code, level, vdd):
    return scale_lines(index, code, vdd) + [f"alter vo{index} dc={level}", f"alter vb{index} dc={level}"]


def scale_lines(index, code, vdd):
    return [f"alter vs{index}_{bit} dc={vdd * high}" for bit, high in enumerate(scale_bits(code))]


def shunted(folder, name, run):
    """run(pair) with the first pair of SHUNTS whose operating points converge."""
    return spice.run_in_turn(folder, name, SHUNTS, run, label=lambda pair: f"{pair[0]:g}")


def run_codes(folder, codes=CODES):
    """Operating points of a pump held on, up and then down, in the acquire zone at each code."""
    vdd = spice.corner_value("vdd")
    # straight to source stepping, because gmin stepping fails on the held pumps at
    # -40 C and took most of the run
    control = ["option gminsteps=0"]
    for code in codes:
        for index in (0, 1):
            control += alter_lines(index, code, 0.375, vdd)
        control += ["op"] + [f"let code_{code}_{name} = i({source})" for name, source in
                             (("up_out", "vo0"), ("up_boost", "vb0"), ("dn_out", "vo1"), ("dn_boost", "vb1"))]
        control.append(f"print code_{code}_up_out code_{code}_up_boost code_{code}_dn_out code_{code}_dn_boost")

    def run(pair):
        printed = spice.run(static_deck(folder, [(1, 0, 1, 0), (0, 1, 1, 0)], vdd, "\n".join(control), pair[0]),
                            folder, "codes")
        names = [f"code_{code}_{name}" for code in codes for name in ("up_out", "up_boost", "dn_out", "dn_boost")]
        missing = [name for name in names if name not in printed]
        if missing:
            raise spice.SimulationError(f"the operating point of {missing[0]} was not printed, see {folder}")
        return printed

    printed = shunted(folder, "codes", run)
    return {code: ((printed[f"code_{code}_up_out"], printed[f"code_{code}_up_boost"]),
                   (printed[f"code_{code}_dn_out"], printed[f"code_{code}_dn_boost"])) for code in codes}


def run_idle(folder):
    """Currents of the idle pumps and of the idle filter switches, into vctrl and C1, at each level.

    The pumps sit in the locked zone, one at each leakage code, and the filter
    with preset and pull low, all in one deck. The shunt on the outputs and on
    the inner nodes of their devices takes about 1 nS times the level, more than
    the leakage itself, so each level runs at both shunts of a pair and the
    currents are extrapolated to none. Returns the pumps' {(code, level): (out,
    boost)} and the switches' {level: (vctrl, c1)}.
    """
    vdd = spice.corner_value("vdd")
    pumps = [(0, 0, 1, 1)] * len(LEAK_CODES)
    probes = " ".join(f"i(vo{index}) i(vb{index})" for index in range(len(LEAK_CODES))) + " i(vfctrl) i(vfc1)"

    # every input is static, so each level needs only its operating point. A transient at each level repeated
    # the gmin stepping of its operating point, about 1200 iterations; in a sweep only the first point takes
    # that, and each later one starts from the one before and takes about 4
    def run(pair):
        control = [line for index, code in enumerate(LEAK_CODES) for line in scale_lines(index, code, vdd)]
        for step, ohms in enumerate(pair):
            control += [f"option rshunt={ohms:g}", f"dc vlevel {LEVELS[0]} {LEVELS[-1]} {LEVEL_STEP}",
                        f"wrdata idle_{step}.txt {probes}"]
        spice.run(static_deck(folder, pumps, vdd, "\n".join(control), pair[0], switches=True, level=True),
                  folder, "idle")

    shunted(folder, "idle", run)
    readings = []
    for step in range(len(SHUNTS[0])):
        sweep, columns = spice.wrdata(Path(folder) / f"idle_{step}.txt")
        if len(columns) != 2 * len(LEAK_CODES) + 2:
            raise spice.SimulationError(f"the idle sweep holds {len(columns)} currents")
        readings.append(at_levels(sweep, columns, LEVELS))
    leaks, switches = {}, {}
    for level in LEVELS:
        currents = [unshunted(single, double) for single, double in zip(readings[0][level], readings[1][level])]
        for index, code in enumerate(LEAK_CODES):
            leaks[(code, level)] = (currents[2 * index], currents[2 * index + 1])
        switches[level] = (currents[-2], currents[-1])
    return leaks, switches


def at_levels(sweep, columns, levels):
    """{level: [each column at that level]} from a dc sweep's points, each level within 1 uV of a point."""
    sweep = np.asarray(sweep, dtype=float)
    table = {}
    for level in levels:
        points = np.nonzero(np.isclose(sweep, level, rtol=0, atol=1e-6))[0]
        if points.size != 1:
            raise ValueError(f"the sweep has {points.size} points at {level} V, not one")
        table[level] = [measure._number(f"current at {level} V", column[points[0]]) for column in columns]
    return table


def with_switches(pumps, switches):
    """The idle pump's (out, boost) at each code and level plus the filter switches' (vctrl, c1) at that level."""
    if not pumps:
        raise ValueError("no pump leakage cases")
    levels = {level for _code, level in pumps}
    if set(switches) != levels:
        raise ValueError(f"the switches hold levels {sorted(switches)}, the pumps {sorted(levels)}")
    total = {}
    for (code, level), pair in pumps.items():
        out, boost = leak_pair(f"pump leakage of code {code} at {level} V", pair)
        ctrl, c1 = leak_pair(f"switch leakage at {level} V", switches[level])
        total[(code, level)] = (out + ctrl, boost + c1)
    return total


def leak_pair(name, pair):
    """Two finite currents, into vctrl and into C1."""
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise ValueError(f"{name} is not a (vctrl, C1) pair: {pair!r}")
    return tuple(measure._number(name, value) for value in pair)


def unshunted(single, double):
    """Current with no shunt, from readings at the deck's shunt and at twice its conductance.

    The shunt's share is linear in its conductance, so the line through both
    readings meets zero conductance at 2 * single - double.
    """
    single = measure._number("reading at the single shunt", single)
    return 2 * single - measure._number("reading at the double shunt", double)


def worst_leakage(leaks):
    """(key, out, boost) of the case whose net leakage into out and boost together is largest."""
    if not leaks:
        raise ValueError("no leakage cases")
    worst = None
    for key, pair in leaks.items():
        if pair is None or len(pair) != 2:
            raise ValueError(f"leakage of {key} is not an (out, boost) pair: {pair!r}")
        out, boost = (measure._number(f"leakage of {key}", value) for value in pair)
        if worst is None or abs(out + boost) > abs(worst[1] + worst[2]):
            worst = (key, out, boost)
    return worst


def acquire_margin(zone_up_ps, zone_dn_ps, overlap_ps):
    """The narrower acquire zone as a multiple of the pfd's reset overlap."""
    overlap = measure._number("overlap", overlap_ps)
    if overlap <= 0:
        raise ValueError(f"overlap must be positive, not {overlap}")
    return min(measure._number("up zone", zone_up_ps), measure._number("down zone", zone_dn_ps)) / overlap


def locked_margin(zone_up_ps, zone_dn_ps, skew_s=LOCK_SKEW):
    """The narrower locked zone as a multiple of the largest lock skew."""
    skew = measure._number("skew", skew_s)
    if skew <= 0:
        raise ValueError(f"skew must be positive, not {skew}")
    return min(measure._number("up zone", zone_up_ps), measure._number("down zone", zone_dn_ps)) * 1e-12 / skew


def blanked_charge(blanked, late):
    """Largest charge into vctrl and C1 of a blanked cycle, that of a late cycle left enabled, and their ratio."""
    if not blanked:
        raise ValueError("no blanked cycle")
    worst = max(abs(cycle["charge_fc"] + cycle["boost_fc"]) for cycle in blanked)
    open_charge = abs(late["charge_fc"] + late["boost_fc"])
    if open_charge <= 0:
        raise ValueError("the late cycle left enabled gave no charge, so the case shows nothing")
    return worst, open_charge, worst / open_charge


def qualified_pulses(cycles):
    return sum(float(cycle["upq_peak"] > 0.5) + float(cycle["dnq_peak"] > 0.5) for cycle in cycles)


def code_figures(currents):
    """Pump and boost currents in uA at each code from the static runs: {code: (up pair, down pair)}."""
    figures = {}
    for code, ((up_out, up_boost), (dn_out, dn_boost)) in sorted(currents.items()):
        figures[f"icp_up_ua_{code}"] = up_out * 1e6
        figures[f"icp_dn_ua_{code}"] = -dn_out * 1e6
        figures[f"boost_up_ua_{code}"] = up_boost * 1e6
        figures[f"boost_dn_ua_{code}"] = -dn_boost * 1e6
    return figures


def superposed(currents):
    """Currents at every code from code 0 and each bit alone: {code: (up pair, down pair)}."""
    missing = [code for code in BIT_CODES if code not in currents]
    if missing:
        raise ValueError(f"no currents at codes {missing}")
    base = np.asarray(currents[0], dtype=float)
    if base.shape != (2, 2) or not np.all(np.isfinite(base)):
        raise ValueError(f"code 0 is not two finite (out, boost) pairs: {currents[0]!r}")
    steps = {}
    for bit in range(4):
        value = np.asarray(currents[1 << bit], dtype=float)
        if value.shape != (2, 2) or not np.all(np.isfinite(value)):
            raise ValueError(f"code {1 << bit} is not two finite (out, boost) pairs")
        steps[bit] = value - base
    table = {}
    for code in CODES:
        total = base + sum(steps[bit] for bit in range(4) if (code >> bit) & 1)
        table[code] = tuple(tuple(float(item) for item in pair) for pair in total)
    return table


def kick_ratio(charge_fc, current_ua, width_s):
    """A kick's charge over the pump's static up current times the gm pulse width that gates it."""
    charge = measure._number("charge_fc", charge_fc)
    current = measure._number("current_ua", current_ua, positive=True)
    width = measure._number("width_s", width_s, positive=True)
    return charge * 1e-15 / (current * 1e-6 * width)


def measure_static(folder, codes=BIT_CODES):
    return static_figures(run_codes(folder / "codes", codes), run_idle(folder / "idle"))


def static_figures(currents, idle):
    """Code table and the idle leakage of pump and filter switches together, from run_codes and run_idle."""
    pumps, switches = idle
    leaks = with_switches(pumps, switches)
    figures = code_figures(superposed(currents))
    for (code, level), pair in leaks.items():
        figures[f"leak_na_{code}_{round(level * 1000)}"] = sum(pair) * 1e9
        pump, switch = pumps[(code, level)], switches[level]
        print(f"idle leakage at code {code} and {level:.3f} V, pump, filter switches and sum: vctrl "
              f"{pump[0] * 1e9:+.3f}, {switch[0] * 1e9:+.3f}, {pair[0] * 1e9:+.3f} nA; C1 {pump[1] * 1e9:+.3f}, "
              f"{switch[1] * 1e9:+.3f}, {pair[1] * 1e9:+.3f} nA; net {sum(pump) * 1e9:+.3f}, "
              f"{sum(switch) * 1e9:+.3f}, {sum(pair) * 1e9:+.3f} nA", flush=True)
    (code, level), out, boost = worst_leakage(leaks)
    pump, switch = pumps[(code, level)], switches[level]
    print(f"idle leakage worst at code {code} and {level:.3f} V: pump {sum(pump) * 1e9:+.3f} nA, filter switches "
          f"{sum(switch) * 1e9:+.3f} nA, sum {(out + boost) * 1e9:+.3f} nA", flush=True)
    figures["leak_out_na"] = out * 1e9
    figures["leak_boost_na"] = boost * 1e9
    figures["cp_leakage_na"] = abs(out + boost) * 1e9
    figures["leak_worst_code"] = code
    figures["leak_worst_mv"] = round(level * 1000)
    return figures


def measure_cp(folder):
    # the pulse, code and idle runs are independent, so they run at once
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(measure_pulses, folder / "pulse"),
                pool.submit(run_codes, folder / "static" / "codes", BIT_CODES),
                pool.submit(run_idle, folder / "static" / "idle")]
    figures, currents, idle = (run.result() for run in runs)
    figures.update(static_figures(currents, idle))
    # the kick runs at full scale with the output at 0.375 V, as the static runs hold it
    figures["kick_ratio"] = kick_ratio(figures["kick_fc"], figures[f"icp_up_ua_{FULL_SCALE}"], GM_PULSE[1])
    return figures


def measure_pulses(folder):
    """Both dead zones, the pfd's reset overlap and the charge of idle locked cycles, at full scale."""
    acquire_skew, locked_skew = 0.6e-9, 1.5e-9
    cycles = [(0, 0, 1, 0.375), (acquire_skew, 0, 1, 0.375), (-acquire_skew, 0, 1, 0.375),
              (locked_skew, 1, 1, 0.375), (-locked_skew, 1, 1, 0.375), (0, 0, 1, 0.375)]
    # idle in the locked zone, with pulses inside it
    quiet = [(0, 1, 1, 0.375), (0.3e-9, 1, 1, 0.375), (-0.3e-9, 1, 1, 0.375)]
    kicked = [(0, 1, 1, 0.375, 1)]
    # the divided edge a ring period late in the cycles that the lag bit blanks (en low), from its parked phase
    # in either zone; the last cycle is late and not blanked
    late = [(0, 0, 1, 0.375), (RING_PERIOD, 0, 0, 0.375), (RING_PERIOD, 0, 0, 0.375), (0, 0, 1, 0.375),
            (-PARKED, 1, 1, 0.375), (RING_PERIOD - PARKED, 1, 0, 0.375), (-PARKED, 1, 1, 0.375)]
    unblanked = [(RING_PERIOD, 0, 1, 0.375)]
    # the measured edges keep the times of a run with every settling cycle, because the sources print five
    # digits and moving an edge past 100 ns moves its rounding by up to 5 ps
    settling = SETTLING[QUIET_CYCLES:]
    results, unit = run_pump(folder, settling + cycles + quiet + kicked + late + unblanked, paced=True,
                             first=FIRST_EDGE + QUIET_CYCLES * PERIOD)
    results = results[len(settling):]
    figures = {"unit_ua": -unit * 1e6}
    figures["zone_acquire_up_ps"] = zone(results[1], "upq")
    figures["zone_acquire_dn_ps"] = zone(results[2], "dnq")
    figures["zone_locked_up_ps"] = zone(results[3], "upq")
    figures["zone_locked_dn_ps"] = zone(results[4], "dnq")
    figures["locked_boost_fc"] = abs(results[3]["boost_fc"]) + abs(results[4]["boost_fc"])
    still = results[5]
    figures["overlap_ps"] = (min(still["up"][1], still["dn"][1])
                             - max(still["up"][0], still["dn"][0])) * 1e12
    figures["acquire_margin"] = acquire_margin(figures["zone_acquire_up_ps"], figures["zone_acquire_dn_ps"],
                                               figures["overlap_ps"])
    figures["quiet_charge_fc"] = still["charge_fc"]
    figures["quiet_pulses"] = qualified_pulses([still])
    locked = results[len(cycles):len(cycles) + len(quiet)]
    kick = results[len(cycles) + len(quiet)]
    stepped = results[-len(late) - len(unblanked):-len(unblanked)]
    blanked = [result for cycle, result in zip(late, stepped) if cycle[2] == 0]
    figures["locked_margin"] = locked_margin(figures["zone_locked_up_ps"], figures["zone_locked_dn_ps"])
    # the pfd's qualified flags still rise in a blanked cycle, and the logic masks them with the same lag bit
    figures["blanked_flags"] = qualified_pulses(blanked)
    figures["blanked_charge_fc"], figures["unblanked_charge_fc"], figures["blanked_ratio"] = blanked_charge(
        blanked, results[-1])
    figures["kick_fc"] = kick["charge_fc"]
    figures["kick_boost_fc"] = kick["boost_fc"]
    figures["locked_charge_fc"] = sum(cycle["charge_fc"] + cycle["boost_fc"] for cycle in locked)
    figures["locked_pulses"] = qualified_pulses(locked)
    return figures


def measure_refbuf(folder, source_ohms=200, edge=83e-12):
    """Delay and 20-80% edges of refbuf with its loads, from a 50 ps (20-80%) source edge."""
    vdd = spice.corner_value("vdd")
    deck = "refbuf bench\n" + spice.header() + spice.netlist(folder) + f"""
vdd vdd 0 pwl(0 0 200p {vdd})
vsrc src 0 pulse(0 {vdd} 1n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
rsrc src in {source_ohms}
xbuf in out vdd 0 refbuf
cload out 0 4f
xload vss vdd out vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
vss vss 0 0
.tran 0.5p 9n uic
.control
run
wrdata refbuf.txt v(in) v(out)
echo obeliq_run_complete
.endc
.end
"""
    spice.run(deck, folder, "refbuf")
    time, (source, out) = spice.wrdata(Path(folder) / "refbuf.txt")
    half = vdd / 2
    last = time > 5e-9
    time, source, out = time[last], source[last], out[last]
    return {
        "delay_rise_ps": (crossings(time, out, half)[0] - crossings(time, source, half)[0]) * 1e12,
        "delay_fall_ps": (crossings(time, out, half, False)[0]
                          - crossings(time, source, half, False)[0]) * 1e12,
        "edge_rise_ps": (crossings(time, out, 0.8 * vdd)[0] - crossings(time, out, 0.2 * vdd)[0]) * 1e12,
        "edge_fall_ps": (crossings(time, out, 0.2 * vdd, False)[0]
                         - crossings(time, out, 0.8 * vdd, False)[0]) * 1e12,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else f"runs/fll_{spice.corner_name()}").resolve()
    for name, value in measure_refbuf(folder / "refbuf").items():
        print(f"refbuf_{name} = {value:.2f}")
    for name, value in measure_cp(folder / "cp").items():
        print(f"{name} = {value:.3f}" if name.startswith(("leak", "cp_leak", "locked_charge")) else
              f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
