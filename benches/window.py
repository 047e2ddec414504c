"""Window comparator: both edges of the window at N = 12, 16 and 20, and the quadrature sign."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obeliq import spice  # noqa: E402

# the comparators are clocked at 1 ghz, not 250 mhz, to keep the run short; each decision is made
# within 100 ps of the falling edge, so the rate does not move the threshold
PERIOD = 1e-9
FIRST_FALL = 1e-9
COMMON_MODE = 0.52
QUADRATURE_V = 0.05
# the held Q difference through the check cycles; the sweep takes the other sign
CHECK_QUADRATURE_SIGN = 1
DIVIDES = (12, 16, 20)
NOMINAL_V_PER_N = 0.104 / 16
SPAN_V = 0.05
CYCLES = 40
SKIPPED = 1
QUADRATURE_CYCLES = 3
MAX_STEP = 3e-12


def falling_edge(difference, near):
    """Difference at which near falls, from one decision a cycle on a rising difference.

    The difference must rise and near must be high, then low, with exactly
    one change; the edge is taken halfway between the last high and the
    first low decision.
    """
    difference = np.asarray(difference, dtype=float)
    near = np.asarray(near)
    if difference.ndim != 1 or difference.shape != near.shape or difference.size < 2:
        raise ValueError("one decision is needed for each difference, at least two of each")
    if not np.all(np.isfinite(difference)) or np.any(np.diff(difference) <= 0):
        raise ValueError("the difference must rise from one decision to the next")
    if near.dtype != bool:
        raise ValueError("decisions must be booleans")
    changes = np.nonzero(near[1:] != near[:-1])[0]
    if changes.size != 1 or not near[0]:
        raise ValueError(f"near must fall exactly once over the sweep, it changed {changes.size} times "
                         f"starting {'high' if near[0] else 'low'}")
    index = changes[0]
    return float((difference[index] + difference[index + 1]) / 2)


def quadrature_sense(positive, negative):
    """Sign of the held Q difference with which near rises, from decisions at one small I difference
    with the Q difference positive and negative."""
    positive, negative = np.asarray(positive), np.asarray(negative)
    if positive.size == 0 or negative.size == 0 or positive.dtype != bool or negative.dtype != bool:
        raise ValueError("the quadrature sense needs boolean decisions with either sign of Q")
    if np.all(positive) and not np.any(negative):
        return 1
    if np.all(negative) and not np.any(positive):
        return -1
    raise ValueError(f"near is high at {np.count_nonzero(positive)} of {positive.size} decisions with Q positive "
                     f"and {np.count_nonzero(negative)} of {negative.size} with Q negative")


def window_and_offset(upper, lower):
    """Half-width and centre of the window from its upper edge and the magnitude of its lower edge."""
    if not (np.isfinite(upper) and np.isfinite(lower)) or upper + lower <= 0:
        raise ValueError(f"edges {upper} and {-lower} V leave no window")
    return (upper + lower) / 2, (upper - lower) / 2


def decisions(time, near, instants, vdd):
    """near read at each instant, as a full-swing logic level."""
    values = np.interp(instants, time, near)
    middle = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(middle):
        raise ValueError(f"near is not a logic level at {np.count_nonzero(middle)} of {len(values)} decisions")
    return values > vdd / 2


def modulus_sources(divide):
    m = divide // 2
    return "".join(f"vm{bit}_{divide} m{bit}_{divide} 0 {{{(m >> bit) & 1}*vdd}}\n" for bit in range(4))


def evaluations():
    """Falling reference edges: warm-up, the quadrature check with Q of CHECK_QUADRATURE_SIGN, then the
    sweep with Q of the other sign."""
    first = FIRST_FALL + SKIPPED * PERIOD
    check = first + PERIOD * np.arange(QUADRATURE_CYCLES)
    sweep = first + PERIOD * np.arange(QUADRATURE_CYCLES, QUADRATURE_CYCLES + CYCLES)
    return check, sweep


def differences(divide, instants):
    """Held I difference at each instant: flat through the check, then rising by one step a cycle."""
    _, sweep = evaluations()
    # the sweep is shifted by a third of a step, so no decision falls on the nominal edge
    step = 2 * SPAN_V / (CYCLES - 1)
    start = NOMINAL_V_PER_N * divide - SPAN_V + step / 3
    rate = step / PERIOD
    return start + rate * np.clip(np.asarray(instants) - sweep[0], 0.0, None)


# klu takes a fifth to a third off the run and gives the same decisions. At ff -40 c with R and C at +20%
# the trapezoidal run stopped on its time step just after the sweep started, so a run that stops under klu
# is repeated with the default solver and then with gear, and each stopped run's log is kept
SETTINGS = (dict(klu=True, gear=False), dict(klu=False, gear=False), dict(klu=False, gear=True))


def window_deck(folder, gear=False, klu=False):
    check, sweep = evaluations()
    stop = sweep[-1] + PERIOD
    begin = sweep[0] - PERIOD / 2
    swap = check[-1] + PERIOD / 2
    half = CHECK_QUADRATURE_SIGN * QUADRATURE_V / 2
    lines = ["vdd vdd 0 {vdd}",
             # ref starts high, so the comparators start in reset
             f"vref refsource 0 pulse({{vdd}} 0 {FIRST_FALL} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
             "rref refsource ref 100",
             f"vhqp hqp 0 pwl(0 {COMMON_MODE + half} {swap} {COMMON_MODE + half} {swap + 20e-12} {COMMON_MODE - half})",
             f"vhqn hqn 0 pwl(0 {COMMON_MODE - half} {swap} {COMMON_MODE - half} {swap + 20e-12} {COMMON_MODE + half})"]
    instances = [(f"upper{divide}", divide, "hp", "hn") for divide in DIVIDES] + [("lower16", 16, "hn", "hp")]
    latches = []
    for name, divide, plus, minus in instances:
        low, high = differences(divide, [begin, stop])
        lines.append(f"vhp_{name} hp_{name} 0 pwl(0 {COMMON_MODE + low / 2} {begin} {COMMON_MODE + low / 2} "
                     f"{stop} {COMMON_MODE + high / 2})")
        lines.append(f"vhn_{name} hn_{name} 0 pwl(0 {COMMON_MODE - low / 2} {begin} {COMMON_MODE - low / 2} "
                     f"{stop} {COMMON_MODE - high / 2})")
        bits = " ".join(f"m{bit}_{divide}" for bit in range(4))
        lines.append(f"x{name} {plus}_{name} {minus}_{name} hqp hqn ref {bits} {name} vdd 0 window")
        # the set-reset latches have a balanced operating point that ngspice cannot leave
        latches += [f"v(x{name}.q{edge})=0 v(x{name}.qb{edge})={{vdd}}" for edge in "ulq"]
    for divide in DIVIDES:
        lines.append(modulus_sources(divide).rstrip())
    nodes = " ".join(f"v({name})" for name, *_ in instances)
    deck = ("window comparator\n" + spice.header() + (spice.GEAR if gear else "") + (".option klu\n" if klu else "")
            + spice.netlist(folder) + "\n".join(lines) + f"""
.ic {" ".join(latches)}
.save {nodes}
* steps of 5 ps and more fail to converge at ff -40 c as the latches regenerate;
* the run starts at rest, because the operating point fails there too, and settles in the warm-up cycle
.tran 1p {stop} 0 {MAX_STEP} uic
.control
run
wrdata {Path(folder) / 'window.txt'} {nodes}
echo {spice.DONE}
.endc
.end
""")
    return deck, [name for name, *_ in instances]


def setting_label(setting):
    """Name of a window run's settings, as its kept log carries it."""
    return ("klu" if setting["klu"] else "default") + ("_gear" if setting["gear"] else "_trap")


def measure_window(folder):
    folder = Path(folder)
    names = window_deck(folder)[1]
    spice.run_in_turn(folder, "window", SETTINGS,
                      lambda setting: spice.run(window_deck(folder, **setting)[0], folder, "window"),
                      label=setting_label, stops=spice.stopped_on_step)
    time, columns = spice.wrdata(folder / "window.txt")
    if len(columns) != len(names):
        raise spice.SimulationError(f"the window run wrote {len(columns)} columns, not {len(names)}")
    near = dict(zip(names, columns))
    vdd = spice.corner_value("vdd")
    check, sweep = evaluations()
    edges, senses = {}, set()
    for name in names:
        checked = decisions(time, near[name], check + PERIOD / 2, vdd)
        swept = decisions(time, near[name], sweep + PERIOD / 2, vdd)
        sides = (checked, swept[:QUADRATURE_CYCLES])[::CHECK_QUADRATURE_SIGN]
        senses.add(quadrature_sense(*sides))
        divide = int(name[5:])
        edges[name] = falling_edge(differences(divide, sweep), swept)
    if len(senses) != 1:
        raise ValueError("the window's comparators differ in their quadrature sense")
    window, offset = window_and_offset(edges["upper16"], edges["lower16"])
    figures = {"near_window_v": window, "near_offset_v": offset, "near_quadrature_sign": senses.pop()}
    for divide in DIVIDES:
        # the other divides take the centre found at N = 16
        figures[f"near_window_{divide}_v"] = edges[f"upper{divide}"] - offset
    figures["near_upper_v"] = edges["upper16"]
    figures["near_lower_v"] = -edges["lower16"]
    return figures


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get(
        "OBELIQ_RUN", "build/window/" + spice.corner_name())).resolve()
    for key, value in measure_window(folder).items():
        print(f"window.{key} = {value:.5g}")


if __name__ == "__main__":
    spice.entry("window", main)
