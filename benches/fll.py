"""Charge pump, PFD and reference buffer figures of the frequency-locked loop."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import measure, spice  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 100
LEVELS = (0.2, 0.375, 0.55)


def crossings(time, wave, level, rising=True):
    return measure.edges(time, wave, level, "rise" if rising else "fall")


def clock_pwl(starts, vdd):
    points = ["0 0"]
    for index, start in enumerate(starts):
        gap = starts[index + 1] - start if index + 1 < len(starts) else PERIOD
        high = min(PERIOD / 2, gap / 2)
        points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vdd}",
                   f"{start + high:.4e} {vdd}", f"{start + high + EDGE:.4e} 0"]
    return " ".join(points)


def level_pwl(values, changes, ramp=100e-12):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        points += [f"{changes[index]:.4e} {values[index - 1]}",
                   f"{changes[index] + ramp:.4e} {values[index]}"]
    return " ".join(points)


def pump_deck(folder, cycles, vdd):
    """pfd and cp driven cycle by cycle: (skew, dz_sel, en, out volts) per cycle."""
    first = 1e-9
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
vout out 0 pwl({levels(3)})
vboost boost 0 pwl({levels(3)})
xcp up dn en dz out boost upq dnq vdd 0 bn cp
cupq upq 0 1f
cdnq dnq 0 1f

* bias unit from a resistor, about 10 ua at every supply
rbn vdd bn {{(vdd - 0.3) / 10u}}
nbn bn bn 0 0 nmos_lvt nfin=4
vunit unit 0 0.3
nunit unit bn 0 0 nmos_lvt nfin=4

* the mirror nodes start near their bias so the pump settles within the first cycle
.ic v(bn)=0.3 v(xcp.pb)={{vdd - 0.36}} v(xcp.nb)=0.36
.tran 1p {stop:.4e} uic
.control
run
wrdata pump.txt v(up) v(dn) v(upq) v(dnq) i(vout) i(vboost) i(vunit)
echo obeliq_run_complete
.endc
.end
""", bounds


def run_pump(folder, cycles):
    vdd = spice.corner_value("vdd")
    deck, bounds = pump_deck(folder, cycles, vdd)
    spice.run(deck, folder, "pump")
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


def measure_cp(folder):
    long_skew, acquire_skew, locked_skew = 1.5e-9, 0.6e-9, 1.5e-9
    cycles = [(0, 0, 1, 0.375)]
    cycles += [(long_skew, 0, 1, level) for level in LEVELS]
    cycles += [(-long_skew, 0, 1, level) for level in LEVELS]
    cycles += [(acquire_skew, 0, 1, 0.375), (-acquire_skew, 0, 1, 0.375),
               (locked_skew, 1, 1, 0.375), (-locked_skew, 1, 1, 0.375),
               (0, 0, 1, 0.375), (long_skew, 0, 0, 0.375), (-long_skew, 0, 0, 0.375)]
    results, unit = run_pump(folder, cycles)
    figures = {"unit_ua": -unit * 1e6}
    for index, level in enumerate(LEVELS):
        tag = f"{round(level * 1000)}"
        figures[f"icp_up_ua_{tag}"] = results[1 + index]["upq_out_ua"]
        figures[f"icp_dn_ua_{tag}"] = -results[4 + index]["dnq_out_ua"]
        figures[f"boost_up_ua_{tag}"] = results[1 + index]["upq_boost_ua"]
        figures[f"boost_dn_ua_{tag}"] = -results[4 + index]["dnq_boost_ua"]
    figures["zone_acquire_up_ps"] = zone(results[7], "upq")
    figures["zone_acquire_dn_ps"] = zone(results[8], "dnq")
    figures["zone_locked_up_ps"] = zone(results[9], "upq")
    figures["zone_locked_dn_ps"] = zone(results[10], "dnq")
    figures["locked_boost_fc"] = abs(results[9]["boost_fc"]) + abs(results[10]["boost_fc"])
    still = results[11]
    figures["overlap_ps"] = (min(still["up"][1], still["dn"][1])
                             - max(still["up"][0], still["dn"][0])) * 1e12
    figures["quiet_charge_fc"] = still["charge_fc"]
    figures["quiet_pulses"] = float(still["upq_peak"] > 0.5) + float(still["dnq_peak"] > 0.5)
    figures["off_charge_fc"] = max(abs(results[12]["charge_fc"]), abs(results[13]["charge_fc"]))
    figures["off_boost_fc"] = max(abs(results[12]["boost_fc"]), abs(results[13]["boost_fc"]))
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
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else f"runs/fll_{spice.corner_name()}")
    for name, value in measure_refbuf(folder / "refbuf").items():
        print(f"refbuf_{name} = {value:.2f}")
    for name, value in measure_cp(folder / "cp").items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
