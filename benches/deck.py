"""The chip's whole deck and its runs, shared by the loop bench's settling and locked runs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
from model import chip as chip_model  # noqa: E402
from obeliq import measure, spice  # noqa: E402


F_REF = 250e6
T_REF = 1 / F_REF
N_LOCK = 16
STEP_DEG = 90.0
DV_START = 0.010
RUN_NS = float(os.environ.get("OBELIQ_RUN_NS", 160.0))
SETTLE_CYCLES = 12
CONTROL_OHMS = 1000
G_CODE = 7
MAX_STEP_PS = 2.5
# a paced deck steps at up to PACED_STEP_PS away from the reference edges. Within about 80 ps after an edge the
# samplers' window, the window comparators and the flip-flops switch, and a step of 3.3 ps or more there can fail
# Newton and end the run on its time step, so the pace holds the step near 2.5 ps from 50 ps before each
# edge to 250 ps after it. At 10 and 20 ps the runs also stopped 0.35 to 0.75 ns after a rising edge, as gm's
# pulse ends, and in the supply's rise, and the ring's crossing ahead of each rising edge, which the phase error
# is read from, was interpolated over steps of up to 20 ps. A slower burst with a flat top therefore holds about
# 5 ps from 150 ps before each rising edge to 750 ps after it, and one more the supply's rise
PACED_STEP_PS = 20.0
PACE_HZ = 55e9
PACE_LEAD = 100e-12
PACE_SHARPNESS = 42
PACE_PULSE_HZ = 27.5e9
PACE_PULSE_LEAD = 300e-12
PACE_PULSE_SHARPNESS = 12
PACE_START = 0.8e-9
PACE_START_WIDTH = 0.6e-9
RING_START = {"vip": 0.52, "vin": 0.46}
# the div2 squarers take about 4 ns to reach their bias, and the counter needs a clean dclk before this edge
FIRST_EDGE = 9e-9
COUNTER_EDGES = 2
# the counter's start-up edge can leave the PFD latched, so the first divided edge is put on the second
# reference edge, whose pair clears it, and the pump is enabled after that pair
ARM_DELAY = 0.6e-9
RESET_EDGES = 5
# the first round of the lock search runs the guess and this far either side of it at once
SEARCH_SPREAD = 0.006
# ngspice runs at once inside one bench, each on one thread in its own folder
WORKERS = 3
# whole_deck's klu and gear of a run, and of each run after it stops
SOLVERS = (dict(klu=True, gear=False), dict(klu=False, gear=False), dict(klu=True, gear=True))


def log(text):
    print(text, flush=True)


def bench_folder(arguments, usage):
    """The run folder of a bench from its one optional argument or sign-off's folder, made, with the corner logged."""
    if len(arguments) > 1:
        raise SystemExit(usage)
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {spice.corner_name()}, {spice.corner_value('vdd')} V, {spice.corner_value('temp')} C")
    return folder


def in_parallel(*calls, workers=WORKERS):
    """Results of calls (functions of no argument) in their order, with at most workers running at once.

    Every call runs to its end, and the first failure is raised after them.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def levels(band, g, pump, m=N_LOCK // 2):
    """Static control levels of the transistor run as after hand-off: pump armed in the locked zone, gm on."""
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits.update({f"m{index}": (m >> index) & 1 for index in range(4)})
    bits.update({f"g{index}": (g >> index) & 1 for index in range(3)})
    bits.update({f"s{index}": (pump >> index) & 1 for index in range(4)})
    bits.update({f"pl{index}": (chip_model.LEVEL_MID >> index) & 1 for index in range(4)})
    bits.update(fll_en=1, dz_sel=1, boost_en=0, pull=0, kick=0, ss_en=1, preset=0, vco_en=1, rstn=1, tp_run=0)
    return bits


PORTS = ("ref_in clk_i clk_ib clk_q clk_qb b0 b1 b2 b3 m0 m1 m2 m3 g0 g1 g2 s0 s1 s2 s3 "
         "fll_en dz_sel boost_en pull kick ss_en preset vco_en rstn upq dnq near pl0 pl1 pl2 pl3 tp_run tp_trip vdd vss").split()


def pace_lines(ref_delay):
    """Bench elements whose truncation error holds the time step near MAX_STEP_PS about each reference edge.

    A sine and a cosine burst at PACE_HZ, each on its own capacitor, rise
    about every rising and falling edge of the reference, centred PACE_LEAD
    after it, and fall below the charge tolerance between edges. A flat-topped
    pair at PACE_PULSE_HZ spans the ring's crossing ahead of each rising edge
    and gm's pulse after it, and a third pair the supply's rise. No node
    touches the chip.
    """
    def window(lead, sharpness, period, power=""):
        return (f"exp(-{sharpness}*(1-cos(2*pi*(time-{(ref_delay + lead) * 1e12:.4f}p)/"
                f"{period * 1e12:.4f}p)){power})")

    start = f"exp(-((time-{PACE_START * 1e12:.1f}p)/{PACE_START_WIDTH * 1e12:.1f}p)^2)"
    bursts = (("", PACE_HZ, window(PACE_LEAD, PACE_SHARPNESS, T_REF / 2)),
              ("pulse", PACE_PULSE_HZ, window(PACE_PULSE_LEAD, PACE_PULSE_SHARPNESS, T_REF, "^2")),
              ("start", PACE_HZ, start))
    return "\n".join(f"bpace{tag}_{name} pace{tag}_{name} 0 v={wave}(2*pi*{hz:.6g}*time)*{shape}\n"
                     f"cpace{tag}_{name} pace{tag}_{name} 0 1p"
                     for tag, hz, shape in bursts for name, wave in (("s", "sin"), ("c", "cos")))


def whole_deck(folder, band, code, pump, v_c1, v_ctrl, ref_delay, stop_ns, open_loop=False, ring_ic=None,
               hold_ic=None, rises=None, behaviour=None, klu=True, gear=False, paced=False):
    """The closed loop's deck; with behaviour (the ring's B-source lines and its start phase) the ring and the
    dividers are behavioural and every other block stays transistors. A paced deck takes longer steps away
    from the reference edges."""
    bits = levels(band, code, pump)
    if open_loop:
        bits.update(ss_en=0, fll_en=0)
    rises = rises or {}
    sources = []
    for name, value in bits.items():
        if name in rises:
            sources.append(f"v{name} {name}_level 0 pwl(0 0 {rises[name] * 1e12:.4f}p 0 "
                           f"{rises[name] * 1e12 + 20:.4f}p {{vdd}})")
        else:
            sources.append(f"v{name} {name}_level 0 {{{value}*vdd}}")
        sources.append(f"r{name} {name}_level {name} {CONTROL_OHMS}")
    pins = " ".join("0" if port == "vss" else port for port in PORTS)
    ring_ic = ring_ic or {}
    initial = [f"v(xdut.c1)={v_c1:.6f}", f"v(xdut.vctrl)={v_ctrl:.6f}"]
    initial += [f"v(xdut.{net})={value:.4f}" for net, value in ring_ic.items()]
    if hold_ic is not None:
        initial += [f"v(xdut.{net})={hold_ic:.4f}" for net in ("hp", "hn", "hqp", "hqn")]
    # the window comparator's latches start decided, because ngspice cannot leave their balanced point
    initial += [f"v(xdut.xwindow.q{edge})=0 v(xdut.xwindow.qb{edge})={spice.corner_value('vdd')}" for edge in "ulq"]
    if behaviour is None:
        top, top_include, cell, saved = spice.top_text(), spice.top(), "obeliq", SAVED
        loads = "\n".join(f"xload_{name} 0 vnext clk_{name} load_{name} BUFx4_ASAP7_75t_R\n"
                          f"cwire_{name} clk_{name} 0 5f" for name in ("i", "ib", "q", "qb"))
    else:
        lines, phase = behaviour
        top = behavioural.top_text(lines)
        path = Path(folder) / "settle_top.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(top)
        top_include, cell, saved = f'.include "{path}"\n', "obeliq_settle", SETTLE_SAVED
        initial.append(f"v(xdut.phase)={phase:.9f}")
        # the outputs have no buffers behind a behavioural ring, so each is held by a resistor
        loads = "\n".join(f"rload_{name} clk_{name} 0 1meg" for name in ("i", "ib", "q", "qb"))
    # from a supply step the behavioural deck stopped on its time step at the start, so its supply rises over 1 ns
    supply = "pwl(0 0 1n {vdd})" if behaviour else "{vdd}"
    bench = f"""
{".option klu" if klu else ""}
{spice.GEAR if gear else ""}vdd vdd 0 {supply}
vnext vnext 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay * 1e12:.4f}p 20p 20p {T_REF / 2 * 1e12 - 20:.4f}p {T_REF * 1e12:.4f}p)
rref ref_source ref_in 50
{pace_lines(ref_delay) if paced else ""}
{chr(10).join(sources)}
xdut {pins} {cell}
{loads}
.ic {" ".join(initial)}
.save {" ".join(saved)}
.tran 1p {stop_ns}n 0 {PACED_STEP_PS if paced else MAX_STEP_PS}p uic
.control
run
wrdata loop.txt {" ".join(saved)}
echo {spice.DONE}
.endc
.end
"""
    return ("obeliq whole loop\n" + spice.header() + spice.netlist(folder, top + bench)
            + top_include + bench)


# the pump's output devices, a leg for code 0 and one for each scale bit: current into each drain, out of vctrl (nuim, ndim) or C1
# (nubm, ndbm)
PUMP_DEVICES = tuple(f"{kind}{leg}" for kind in ("nuim", "ndim", "nubm", "ndbm") for leg in (0, 1, 2, 4, 8))
# the gm's output devices, each a single device to a rail
GM_DEVICES = tuple(f"nout{side}_{slice}" for slice in ("fixed", "bit0", "bit1", "bit2") for side in "np")
SIGNALS = dict(ref="v(ref_in)", vip="v(xdut.vip)", vin="v(xdut.vin)", vqp="v(xdut.vqp)", vqn="v(xdut.vqn)",
               vctrl="v(xdut.vctrl)", c1="v(xdut.c1)", clk_i="v(clk_i)", supply="i(vdd)", hp="v(xdut.hp)",
               hn="v(xdut.hn)", hqp="v(xdut.hqp)", hqn="v(xdut.hqn)", ref_buffered="v(xdut.ref)",
               dclk="v(xdut.dclk)", div="v(xdut.div)", upq="v(upq)", dnq="v(dnq)", near="v(near)",
               **{device: f"@n.xdut.xcp.{device}[ids]" for device in PUMP_DEVICES},
               **{device: f"@n.xdut.xgm.{device}[ids]" for device in GM_DEVICES})
SAVED = list(SIGNALS.values())
# a behavioural run has no output buffer or dclk, and its ring phase is a node
SETTLE_SIGNALS = dict({key: value for key, value in SIGNALS.items() if key not in ("clk_i", "dclk")},
                      phase="v(xdut.phase)")
SETTLE_SAVED = list(SETTLE_SIGNALS.values())


def run_whole(folder, name, **settings):
    folder = Path(folder) / name
    # klu takes a third off these runs, and the default solver crawled at 7.3 ns in a settling placement at ff
    # where klu ran through; klu stopped on its time step 123 ns into a settling run at ss, so a deck that
    # stops under klu runs again with the default solver, and then with gear under klu. A paced deck that
    # stops runs first at the plain step limit
    choices = ((dict(SOLVERS[0], paced=True),) if settings.pop("paced", False) else ()) + SOLVERS
    spice.run_in_turn(folder, "loop", choices,
                      lambda choice: spice.run(whole_deck(folder, **choice, **settings), folder, "loop"),
                      label=solver_label, say=lambda text: log(f"{name}: {text}"))
    time, columns = spice.wrdata(folder / "loop.txt")
    keys = list(SETTLE_SIGNALS if settings.get("behaviour") else SIGNALS)
    if len(columns) != len(keys):
        raise spice.SimulationError(f"{folder / 'loop.txt'} holds {len(columns)} signals, not {len(keys)}")
    wave = dict(zip(keys, columns))
    wave.update(time=time, ring=wave["vip"] - wave["vin"], common=(wave["vip"] + wave["vin"]) / 2,
                held=wave["hp"] - wave["hn"], held_q=wave["hqp"] - wave["hqn"], pump=-sum(wave.pop(device) for device in PUMP_DEVICES),
                gm=-sum(wave.pop(device) for device in GM_DEVICES))
    return wave


def solver_label(choice):
    """Name of a whole-deck run's solver settings, as its kept log carries it."""
    return "_".join(["klu" if choice["klu"] else "default"] + [name for name in ("gear", "paced") if choice.get(name)])


def tuning_point(wave, settle):
    """Mean vctrl and ring frequency of a run after settle.

    vctrl is not still in these runs: the deck's start from rest kicks it by
    a few millivolts, which relax through R1 with R1 C2 = 5 ns. The frequency
    belongs to the mean vctrl over the same cycles, not to the start value.
    """
    return measure.tuning_point(wave["time"], wave["ring"], wave["vctrl"], settle=settle)


def phase_errors(wave, vdd):
    edges = measure.crossings(wave["time"], wave["ref"], level=vdd / 2, edge="rise")
    ring = measure.crossings(wave["time"], wave["ring"], level=0.0, edge="rise")
    return measure.phase_error(edges, ring, T_REF / N_LOCK, settle_cycles=SETTLE_CYCLES)


def find_lock_voltage(folder, band, code, pump, v_guess, kvco_guess, target=N_LOCK * F_REF, rounds=3,
                      spread=SEARCH_SPREAD):
    """Fine-tune voltage that puts the whole deck's ring at the target, from short open-loop runs.

    Each run starts vctrl and C1 at one voltage, and the frequency is paired
    with vctrl's mean over the measured cycles. The first round runs the
    guess and a voltage either side of it at once. Unless that round
    brackets the target, every later round runs once where a straight line
    through every point so far meets the target, until one lies within
    0.2 MHz of it. The voltage returned is the one at which that line gives
    the target, which is where vctrl and C1 rest at lock, when the gm's
    charge per cycle has gone to zero.
    """
    def search(index, v):
        if not 0 < v < spice.corner_value("vdd"):
            raise spice.SimulationError(f"the lock search stepped to {v:.3f} V, outside the supply, in band {band}")
        wave = run_whole(folder, f"search{index}", band=band, code=code, pump=pump, v_c1=v, v_ctrl=v,
                         ref_delay=FIRST_EDGE, stop_ns=8, open_loop=True, ring_ic=RING_START)
        mean, f = tuning_point(wave, settle=3e-9)
        log(f"lock search: vctrl starts at {v:.5f} V, {mean:.5f} V on average, and gives {f / 1e9:.5f} GHz")
        return dict(start=v, mean=mean, f=f, wave=wave)

    def line(points):
        return np.polyfit([point["mean"] for point in points], [point["f"] for point in points], 1)[0]

    first = [v_guess - spread, v_guess, v_guess + spread]
    points = in_parallel(*(lambda index=index, v=v: search(index, v) for index, v in enumerate(first)))
    # the line through the first round interpolates, over a span of twice the spread, where it brackets the target
    bracketed = min(point["f"] for point in points) <= target <= max(point["f"] for point in points)
    for index in range(len(first), len(first) + rounds - 1):
        nearest = min(points, key=lambda point: abs(point["f"] - target))
        if bracketed or abs(nearest["f"] - target) < 0.2e6:
            break
        points.append(search(index, nearest["start"] + (target - nearest["f"]) / line(points)))
    nearest = min(points, key=lambda point: abs(point["f"] - target))
    if not bracketed and abs(nearest["f"] - target) > 1e6:
        raise spice.SimulationError(f"no fine-tune voltage gives {target / 1e9} GHz in band {band}")
    slope = line(points)
    return nearest["mean"] + (target - nearest["f"]) / slope, slope, nearest["wave"]


def offsets_at_edges(wave, vdd, first, count):
    edges = measure.crossings(wave["time"], wave["ref"], level=vdd / 2, edge="rise")
    ring = measure.crossings(wave["time"], wave["ring"], level=0.0, edge="rise")
    edges = edges[edges >= first][:count]
    period = T_REF / N_LOCK
    offsets = []
    for edge in edges:
        nearest = ring[np.argmin(np.abs(ring - edge))]
        offsets.append(nearest - edge)
    return edges, np.array(offsets), period


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def counter_release(dclk_edges, target, period):
    """Counter reset release that puts the divided edge on target, the reference edge at the PFD.

    From the reset state of circuits/counter.sp the output rises on the
    second rising dclk edge after the release, and then every M edges, which
    is one reference period at lock. The release therefore falls halfway
    between the two dclk edges before the one nearest target, and dclk must
    run cleanly for RESET_EDGES edges before it to fill the shift register.
    """
    edges = np.asarray(dclk_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise ValueError("the counter release needs a record of dclk edges")
    nearest = int(np.argmin(np.abs(edges - target)))
    counted = nearest - COUNTER_EDGES + 1
    if counted - RESET_EDGES < 0:
        raise ValueError(f"only {nearest} dclk edges before the one nearest {target * 1e9:.3f} ns")
    used = edges[counted - RESET_EDGES:nearest + 1]
    if np.any(np.abs(np.diff(used) / period - 1) > 0.1):
        raise ValueError("dclk is not running at its locked period before the target: "
                         + ", ".join(f"{value * 1e12:.0f} ps" for value in np.diff(used)))
    return (edges[counted - 1] + edges[counted]) / 2, edges[nearest]


def sampling_instant(wave, edge, period):
    """Time after the edge at which the held difference equals the ring's.

    The ring's difference meets the held value twice a cycle, so the meeting
    nearest the window's close (where the held value stops following the
    ring) is taken.
    """
    window = (wave["time"] >= edge) & (wave["time"] <= edge + period)
    time, ring, held = wave["time"][window], wave["ring"][window], wave["held"][window]
    final = np.interp(edge + 0.4e-9, wave["time"], wave["held"])
    rate = np.abs(np.diff(held) / np.diff(time))
    moving = np.nonzero(rate > 0.5e9)[0]
    if moving.size == 0:
        raise ValueError("the held difference never follows the ring after the first edge")
    close = time[moving[-1]]
    meetings = np.concatenate([measure.crossings(time, ring - final, edge=slope)
                               for slope in ("rise", "fall")
                               if np.any(np.diff(np.sign(ring - final)) != 0)])
    return meetings[np.argmin(np.abs(meetings - close))] - edge


def first_edge_error(wave, vdd, period, instant, offset_v, settle_s):
    """Error that the measurement will report at the first edge of an open-loop run.

    The ring locks where its difference falls through the gm input offset at
    the sampling instant, because gm raises vctrl for a positive held
    difference and the ring speeds up with vctrl. The measurement reads the
    error against the settled phase of the run's last cycles, which still
    carries the slow C1 tail, so the model's settled offset settle_s is
    taken off.
    """
    edge, offset, locked_offset, instant = edge_offsets(wave, vdd, period, instant, offset_v)
    excess = np.interp(edge, wave["time"], wave["vctrl"] - wave["c1"])
    return wrap(offset - locked_offset - settle_s, period), instant, excess


def edge_offsets(wave, vdd, period, instant, offset_v):
    """First reference edge, its ring offset, the offset at lock and the sampling instant."""
    edges = measure.crossings(wave["time"], wave["ref"], level=vdd / 2, edge="rise")
    edge = edges[edges >= FIRST_EDGE - 0.1e-9][0]
    if instant is None:
        instant = sampling_instant(wave, edge, period)
    before = (wave["time"] > edge - 2 * period) & (wave["time"] < edge)
    slope = 2 * np.pi * N_LOCK * F_REF * (wave["ring"][before].max() - wave["ring"][before].min()) / 2
    rising = measure.crossings(wave["time"], wave["ring"], level=0.0, edge="rise")
    offset = rising[np.argmin(np.abs(rising - edge))] - edge
    return edge, offset, instant + offset_v / slope + period / 2, instant


def arming(opened, vdd, shift=0.0):
    """Rise times of rstn and fll_en for the closed run, from an open-loop run with the same start.

    A closed run whose reference comes shift later than the open run's takes
    its arming from the open run's dclk, since the ring runs alone in an
    open-loop run. Returns the rise times with the dclk edge that the
    counter's first divided edge follows, one period early, and the first
    buffered reference edge.
    """
    dclk = measure.crossings(opened["time"], opened["dclk"], level=vdd / 2, edge="rise")
    reference = measure.crossings(opened["time"], opened["ref_buffered"], level=vdd / 2, edge="rise")[0] + shift
    release, divided = counter_release(dclk, reference, 2 / (N_LOCK * F_REF))
    return dict(rstn=release + T_REF, fll_en=reference + T_REF + ARM_DELAY), divided, reference


def start_phase_move(wave, vdd, period, instant, offset_v, settle_s, aim):
    """Move of the behavioural ring's start phase that puts the first error of an open-loop run at aim.

    In an open-loop run nothing that the ring drives reaches vctrl, so a move
    of the start phase moves the ring's phase at the edge by as much. Its
    crossings move by that over the ring's own rate, and vctrl above C1 takes
    the ring off the lock frequency, so the move is taken in the ring's own
    period at the edge. The error is read as first_edge_error reads it.
    """
    edge, offset, locked_offset, _ = edge_offsets(wave, vdd, period, instant, offset_v)
    rising = measure.crossings(wave["time"], wave["ring"], level=0.0, edge="rise")
    around = rising[np.abs(rising - edge) < 2 * period]
    if around.size < 3:
        raise ValueError("the ring does not cross zero about the first edge")
    own = float(np.mean(np.diff(around)))
    wanted = wrap(locked_offset + settle_s + aim, period)
    return float((2 * np.pi * (offset - wanted) / own) % (2 * np.pi)), own
