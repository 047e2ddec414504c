"""Closed-loop bench: block figures, the phase-domain model, then the settling run and the locked run.

    python3 benches/loop.py model [FOLDER]
    python3 benches/loop.py loop [FOLDER] [--plot PNG --run NAME]
"""

import dataclasses
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
import fll  # noqa: E402
import lpf_preset  # noqa: E402
import noise as noise_bench  # noqa: E402
import osc  # noqa: E402
import sspd  # noqa: E402
import timer  # noqa: E402
import window  # noqa: E402
from model import chip as chip_model  # noqa: E402
from model import gain, linear, params  # noqa: E402
from model import loop as model_loop  # noqa: E402
from obeliq import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_LOCK = 16
STEP_DEG = 90.0
DV_START = 0.010
RUN_NS = float(os.environ.get("OBELIQ_RUN_NS", 160.0))
SETTLE_CYCLES = 12
LOCK_LIMIT = 5e-12
CONTROL_OHMS = 1000
G_CODE = 7
MAX_STEP_PS = 2.5
CYCLES = 10
LOCKED_CYCLES = 6
START_ERROR = 4e-12
CHARGE_LEAD = 0.5e-9
CORRECTION_SPAN = 1e-12
RING_START = {"vip": 0.52, "vin": 0.46}
# the div2 squarers take about 4 ns to reach their bias, and the counter needs a clean dclk before this edge
FIRST_EDGE = 9e-9
COUNTER_EDGES = 2
# the counter's start-up edge can leave the PFD latched, so the first divided edge is put on the second
# reference edge, whose pair clears it, and the pump is enabled after that pair
ARM_DELAY = 0.6e-9
RESET_EDGES = 5
# the gm charge characteristic carries gm's compression at large held differences, which the held one leaves out
DETECTOR = "charge"
PULL_IN_CYCLES = 5000
BANDWIDTH_MHZ = (5.0, 15.0)
PEAKING_DB = 1.5
RELOCK_NS = 1000
# the counter's first divided edge after rstn: its delay after a dclk edge (about 50 ps in the settling run's fit)
# and half a dclk period of random phase; the closure's relocks spread it from 0.1 to 0.7 ns
RELEASE_LAG = 0.3e-9
RELOCKS = ((16, 20), (20, 16))
RELOCK_STEPS = ("preset", "acquire", "settle", "lock")
RELOCK_STRETCH_NS = 500
COLD_START_NS = 5000
COLD_START_GOAL_NS = 2000
BANDWIDTH_GOAL_MHZ = 8.0


# ngspice runs at once inside one bench, each on one thread in its own folder
WORKERS = 3


def log(text):
    print(text, flush=True)


def in_parallel(*calls):
    """Results of calls (functions of no argument) in their order, with at most WORKERS running at once.

    Every call runs to its end, and the first failure is raised after them.
    """
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def levels(band, g, pump, m=N_LOCK // 2):
    """Static control levels of the transistor run as after hand-off: pump armed in the locked zone, gm on."""
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits.update({f"m{index}": (m >> index) & 1 for index in range(4)})
    bits.update({f"g{index}": (g >> index) & 1 for index in range(3)})
    bits.update({f"s{index}": (pump >> index) & 1 for index in range(4)})
    bits.update({f"pl{index}": (chip_model.LEVEL_MID >> index) & 1 for index in range(4)})
    bits.update(fll_en=1, dz_sel=1, boost_en=0, pull=0, ss_en=1, preset=0, vco_en=1, rstn=1, tp_run=0)
    return bits


PORTS = ("ref_in clk_i clk_ib clk_q clk_qb b0 b1 b2 b3 m0 m1 m2 m3 g0 g1 g2 s0 s1 s2 s3 "
         "fll_en dz_sel boost_en pull ss_en preset vco_en rstn upq dnq near pl0 pl1 pl2 pl3 tp_run tp_trip vdd vss").split()


def whole_deck(folder, band, code, pump, v_c1, v_ctrl, ref_delay, stop_ns, open_loop=False, ring_ic=None,
               hold_ic=None, rises=None, behaviour=None):
    """The closed loop's deck; with behaviour (the ring's B-source lines and its start phase) the ring and the
    dividers are behavioural and every other block stays transistors."""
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
vdd vdd 0 {supply}
vnext vnext 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay * 1e12:.4f}p 20p 20p {T_REF / 2 * 1e12 - 20:.4f}p {T_REF * 1e12:.4f}p)
rref ref_source ref_in 50
{chr(10).join(sources)}
xdut {pins} {cell}
{loads}
.ic {" ".join(initial)}
.save {" ".join(saved)}
.tran 1p {stop_ns}n 0 {MAX_STEP_PS}p uic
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
               hn="v(xdut.hn)", ref_buffered="v(xdut.ref)", dclk="v(xdut.dclk)", div="v(xdut.div)",
               upq="v(upq)", dnq="v(dnq)",
               **{device: f"@n.xdut.xcp.{device}[ids]" for device in PUMP_DEVICES},
               **{device: f"@n.xdut.xgm.{device}[ids]" for device in GM_DEVICES})
SAVED = list(SIGNALS.values())
# a behavioural run has no output buffer or dclk, and its ring phase is a node
SETTLE_SIGNALS = dict({key: value for key, value in SIGNALS.items() if key not in ("clk_i", "dclk")},
                      phase="v(xdut.phase)")
SETTLE_SAVED = list(SETTLE_SIGNALS.values())


def run_whole(folder, name, **settings):
    folder = Path(folder) / name
    spice.run(whole_deck(folder, **settings), folder, "loop")
    time, columns = spice.wrdata(folder / "loop.txt")
    keys = list(SETTLE_SIGNALS if settings.get("behaviour") else SIGNALS)
    if len(columns) != len(keys):
        raise spice.SimulationError(f"{folder / 'loop.txt'} holds {len(columns)} signals, not {len(keys)}")
    wave = dict(zip(keys, columns))
    wave.update(time=time, ring=wave["vip"] - wave["vin"], common=(wave["vip"] + wave["vin"]) / 2,
                held=wave["hp"] - wave["hn"], pump=-sum(wave.pop(device) for device in PUMP_DEVICES),
                gm=-sum(wave.pop(device) for device in GM_DEVICES))
    return wave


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


def find_lock_voltage(folder, band, code, pump, v_guess, kvco_guess, target=N_LOCK * F_REF, runs=4):
    """Fine-tune voltage that puts the whole deck's ring at the target, by secant steps on short open-loop runs.

    Each run starts vctrl and C1 at one voltage, and the frequency is paired
    with vctrl's mean over the measured cycles. The voltage returned is the
    one at which the fit gives the target, which is where vctrl and C1 rest
    at lock, when the gm's charge per cycle has gone to zero.
    """
    points = []
    v = v_guess
    for index in range(runs):
        wave = run_whole(folder, f"search{index}", band=band, code=code, pump=pump, v_c1=v, v_ctrl=v,
                         ref_delay=FIRST_EDGE, stop_ns=8, open_loop=True, ring_ic=RING_START)
        mean, f = tuning_point(wave, settle=3e-9)
        points.append((mean, f))
        log(f"lock search: vctrl starts at {v:.5f} V, {mean:.5f} V on average, and gives {f / 1e9:.5f} GHz")
        if abs(f - target) < 0.2e6:
            break
        if len(points) >= 2:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else kvco_guess
        else:
            slope = kvco_guess
        v = v + (target - f) / slope
    mean, f = points[-1]
    if abs(f - target) > 1e6:
        raise spice.SimulationError(f"no fine-tune voltage gives {target / 1e9} GHz in band {band}")
    # the last two points can lie a fraction of a millivolt apart, so the slope is fitted to every point
    voltages, frequencies = np.array(points).T
    slope = np.polyfit(voltages, frequencies, 1)[0] if len(points) > 1 else kvco_guess
    return mean + (target - f) / slope, slope, wave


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


def detector_table(phases, held, charges):
    """The model's detector characteristic, (ring lag rad, held volts), from a sweep of the sampling edge.

    A later edge is an earlier ring, so the phase turns round. Zero is put
    where the gm charge falls through zero as the edge moves later, which is
    the lock point, and the held difference there (the gm input offset) is
    taken off.
    """
    phases = measure._increasing("phases", measure._array("phases", phases, least=4))
    held = measure._array("held", held, least=4)
    charges = measure._array("charges", charges, least=4)
    if not phases.size == held.size == charges.size:
        raise ValueError(f"{phases.size} phases against {held.size} held values and {charges.size} charges")
    if phases[-1] - phases[0] >= 2 * np.pi:
        raise ValueError("the sweep spans more than one ring cycle")
    following = np.roll(charges, -1)
    falls = np.nonzero((charges > 0) & (following <= 0))[0]
    if falls.size != 1:
        raise ValueError(f"the gm charge falls through zero {falls.size} times in the sweep, not once")
    index = falls[0]
    after = phases[index + 1] if index + 1 < phases.size else phases[0] + 2 * np.pi
    zero = phases[index] + (after - phases[index]) * charges[index] / (charges[index] - following[index])
    offset = np.interp(zero, phases, held, period=2 * np.pi)
    lags = measure.wrap(zero - phases, 2 * np.pi)
    order = np.argsort(lags)
    return tuple((float(lag), float(value - offset)) for lag, value in zip(lags[order], held[order]))


class Bands:
    """Ring-with-loads runs of the osc bench, one band at a time, kept for the run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.results = {}

    def band(self, number, slowest):
        if number not in self.results:
            folder = self.folder / f"band{number}"
            folder.mkdir(parents=True, exist_ok=True)
            self.results[number] = osc.measure_band(folder, number, slowest)
        return self.results[number]

    def search(self, target):
        """Band whose tuning range holds the target, with the middle point nearest it."""
        slowest = target / 2.5
        low, high = 0, len(osc.BANDS) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.band(middle, slowest)["freq"][1] > target:
                high = middle
            else:
                low = middle
        candidates = []
        for number in (low, high):
            freq = self.band(number, slowest)["freq"]
            if freq[0] <= target <= freq[-1]:
                candidates.append((abs(freq[1] - target), number))
        if not candidates:
            raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz")
        number = min(candidates)[1]
        result = self.band(number, slowest)
        freq = result["freq"]
        vctrl = float(np.interp(target, freq, osc.VCTRL))
        segment = 0 if vctrl < osc.VCTRL[1] else 1
        kvco = (freq[segment + 1] - freq[segment]) / (osc.VCTRL[segment + 1] - osc.VCTRL[segment])
        return dict(band=number, vctrl=vctrl, kvco=kvco, amplitude=result["amplitude"][1],
                    common=float(np.interp(vctrl, osc.VCTRL, result["common"])))


def gm_charge(folder, vout, code, common):
    """Charge per volt of held difference (gm times Tp) and the input offset, at one output voltage."""
    charges = sspd.charge_per_pulse(folder, vout, code, [0.0, -0.05, 0.05, 0.0], common)
    slope = (charges[2] - charges[1]) / 0.1
    return slope, -charges[3] / slope


def logic_codes(row, blocks, levels, divide=N_LOCK):
    """Trim code and pump scale that the logic's rules give from ideal counts of this band and the pulser's Tp.

    The transistor run cannot run the logic, so it takes the rules of
    model.gain with the RTL's own targets; the closure in the model bench
    counts with quantisation and can differ by one code at a boundary.
    """
    kcount = gain.kcount_of_row(row, osc.VCTRL, levels[chip_model.LEVEL_LOW], levels[chip_model.LEVEL_HIGH], F_REF)
    timer = gain.timer_count(blocks.pulser["tp_ns"] * 1e-9, F_REF)
    return (gain.code(kcount, timer, gain.rtl_targets()[divide]),
            gain.pump_code(kcount, gain.rtl_targets(kind="PUMP")[divide]))


class Blocks:
    """Block-bench figures of one corner; the pulser and full-scale gm are measured once.

    gm is driven at the ring's common mode, which sets its headroom.
    """

    def __init__(self, folder, common, pulser=None):
        self.folder = Path(folder)
        self.common = common
        self._pulser = pulser
        self._full_scale = None

    @property
    def pulser(self):
        if self._pulser is None:
            self._pulser = sspd.measure_pulser(self.folder / "pulser")
        return self._pulser

    @property
    def full_scale(self):
        """gm times Tp at code 7 over the tuning points."""
        if self._full_scale is None:
            self._full_scale = [result[0] for result in in_parallel(*[
                lambda index=index, vout=vout: gm_charge(self.folder / f"full{index}", vout, G_CODE, self.common)
                for index, vout in enumerate(osc.VCTRL)])]
            log(f"full-scale gm times Tp at {self.common:.3f} V common mode and vctrl " + ", ".join(
                f"{vout:.3f} V: {slope * 1e15:.2f} fC/V" for vout, slope in zip(osc.VCTRL, self._full_scale)))
        return self._full_scale

    def headroom(self):
        """Full-scale gm at the ends of the tuning range against its middle, the worse end."""
        slopes = self.full_scale
        return min(slopes[0], slopes[-1]) / slopes[1]

    def parameters(self, name, point, code):
        """Loop parameters at an operating point with a given trim code."""
        tp = self.pulser["tp_ns"] * 1e-9
        v_lock, kvco, amplitude = point["vctrl"], point["kvco"], point["amplitude"]
        charge, offset = gm_charge(self.folder / name, v_lock, code, point["common"])
        log(f"gain trim code {code}, gm input offset {offset * 1e3:+.1f} mV")
        figures = dict(
            kpd_v=amplitude, gm_s=charge / tp, tp_s=tp, pulse_delay_s=self.pulser["start_ps"] * 1e-12,
            kvco_hz_per_v=kvco, vmid_v=v_lock, rfactor=spice.corner_value("rfactor"),
            cfactor=spice.corner_value("cfactor"),
        )
        log("block figures: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        return params.from_blocks(figures), code, offset


def band_rows(bands, limit=5.0e9 / 0.7):
    """Bands from 0 upward at the three tuning points, to the first whose middle passes limit.

    The logic's scan reaches only the first band past 5 GHz; the limit keeps
    measured bands above 5 GHz in a table scaled down by 0.7, as the logic
    bench's sweep scales it.
    """
    rows, amplitudes, commons = [], [], []
    slowest = osc.FIRST_GUESS
    for number in osc.BANDS:
        result = bands.band(number, slowest)
        rows.append(list(result["freq"]))
        amplitudes.append(list(result["amplitude"]))
        commons.append(result["common"][1])
        slowest = 0.95 * min(result["freq"])
        if result["freq"][1] > limit:
            break
    return rows, amplitudes, commons


def padded(rows, count=len(osc.BANDS), scale=True):
    """Rows past the measured ones, each faster by the last measured step of the middle point.

    The scan stops at the first band past 5 GHz, so these bands are never
    selected by a logic that works; they only keep the model defined.
    Without scale the last row is repeated (amplitudes).
    """
    rows = [list(row) for row in rows]
    ratio = rows[-1][1] / rows[-2][1] if scale else 1.0
    while len(rows) < count:
        rows.append([value * ratio for value in rows[-1]])
    return rows


def fll_figures(folder):
    """Pump current at every scale code, boost ratio, idle leakage and both dead zones from the pfd and cp
    bench at the corner, and the leakage and zone margin as the bench prints them."""
    figures = fll.measure_cp(Path(folder))
    pumps = [(figures[f"icp_up_ua_{code}"] + figures[f"icp_dn_ua_{code}"]) / 2 * 1e-6
             for code in range(chip_model.PUMP_CODES)]
    boosts = [(figures[f"boost_up_ua_{code}"] + figures[f"boost_dn_ua_{code}"]) / 2 * 1e-6
              for code in range(chip_model.PUMP_CODES)]
    ratio = float(np.mean(np.array(boosts) / np.array(pumps)))
    acquire = (figures["zone_acquire_up_ps"] + figures["zone_acquire_dn_ps"]) / 2 * 1e-12
    locked = (figures["zone_locked_up_ps"] + figures["zone_locked_dn_ps"]) / 2 * 1e-12
    log(f"fll: icp {pumps[0] * 1e6:.1f} to {pumps[-1] * 1e6:.1f} uA over the scale codes, boost "
        f"{ratio:.2f} times, zones {acquire * 1e12:.0f} and {locked * 1e12:.0f} ps, pfd reset overlap "
        f"{figures['overlap_ps']:.0f} ps, idle leakage {figures['leak_out_na']:+.2f} nA into vctrl and "
        f"{figures['leak_boost_na']:+.2f} nA into C1")
    chip = dict(icp_a=pumps[0], pump_a=pumps, boost_ratio=ratio, dead_zone_acquire_s=acquire,
                dead_zone_locked_s=locked, pfd_overlap_s=figures["overlap_ps"] * 1e-12,
                leak_ctrl_a=figures["leak_out_na"] * 1e-9, leak_c1_a=figures["leak_boost_na"] * 1e-9)
    return chip, {name: figures[name] for name in ("cp_leakage_na", "acquire_margin")}


def preset_figures(folder):
    """vmid and the preset's effective source resistance from the lpf bench's run from 0 V."""
    figures = lpf_preset.preset_run(Path(folder), 0.0)
    vmid = figures["vmid_mv"] * 1e-3
    settle = figures["settle_0mv_ns"] * 1e-9
    tau = settle / math.log(vmid / lpf_preset.TOLERANCE)
    c1 = 60e-12 * spice.corner_value("cfactor")
    log(f"preset: vmid {vmid:.4f} V, C1 within {lpf_preset.TOLERANCE * 1e3:.0f} mV after "
        f"{settle * 1e9:.0f} ns, {tau / c1:.0f} ohm effective")
    return dict(vmid_v=vmid, preset_ohm=tau / c1)


def comparator_runs(folder):
    """The block benches of the preset level step, the window comparator and the pulse-width timer."""
    folder = Path(folder)
    return (lambda: lpf_preset.levels_run(folder / "levels"), lambda: window.measure_window(folder / "window"),
            lambda: timer.measure_timer(folder / "timer"))


def comparator_figures(levels, near, timed):
    """Preset level step, window comparator and pulse-width timer from the results of comparator_runs."""
    tp_timer = timed["tp_timer_s"]
    log(f"preset levels: {levels['level_v'][0]:.4f} to {levels['level_v'][-1]:.4f} V in steps of "
        f"{levels['level_step_v'] * 1e3:.1f} mV about {levels['level_mid_v']:.4f} V, divider "
        f"{levels['divider_ua']:.0f} uA in preset only")
    log("window: " + ", ".join(f"N = {divide} +-{near[f'near_window_{divide}_v'] * 1e3:.1f} mV"
                               for divide in window.DIVIDES) + f", centre {near['near_offset_v'] * 1e3:+.1f} mV")
    log(f"pulse-width timer: {tp_timer * 1e9:.1f} ns")
    return dict(level_v=list(levels["level_v"]), near_window_v=near["near_window_v"],
                near_offset_v=near["near_offset_v"], tp_timer_s=tp_timer)


def chip_figures(folder):
    """Every block figure of the corner that the logic's closure needs, from block benches."""
    folder = Path(folder)
    bands = Bands(folder / "bands")
    (rows, amplitudes, commons), pulser, (fll_part, pump_rows), preset_part, levels, near, timed = in_parallel(
        lambda: band_rows(bands), lambda: sspd.measure_pulser(folder / "blocks" / "pulser"),
        lambda: fll_figures(folder / "fll"), lambda: preset_figures(folder / "preset"), *comparator_runs(folder))
    middle = int(np.argmin([abs(row[1] - N_LOCK * F_REF) for row in rows]))
    blocks = Blocks(folder / "blocks", commons[middle], pulser)
    vdd = spice.corner_value("vdd")
    figures = dict(
        kpd_v=amplitudes[middle][1], gm_s=blocks.full_scale[1] / (blocks.pulser["tp_ns"] * 1e-9),
        tp_s=blocks.pulser["tp_ns"] * 1e-9, pulse_delay_s=blocks.pulser["start_ps"] * 1e-12,
        rfactor=spice.corner_value("rfactor"), cfactor=spice.corner_value("cfactor"),
        band_table_hz=padded(rows), amplitude_v=padded(amplitudes, scale=False), band_vctrl_v=list(osc.VCTRL),
        gm_full_s=[charge / (blocks.pulser["tp_ns"] * 1e-9) for charge in blocks.full_scale],
        vdd_v=vdd, release_lag_s=RELEASE_LAG,
    )
    figures.update(fll_part)
    figures.update(preset_part)
    figures.update(comparator_figures(levels, near, timed))
    for name, value in pump_rows.items():
        print(f"{name} = {value:.4g}")
    return figures, blocks, commons[middle], len(rows)


def closure(figures, folder):
    """The RTL in Icarus closed around the model with these figures: cold start, relock and codes."""
    path = Path(folder) / "chip_figures.json"
    path.write_text(json.dumps(figures, indent=1))
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic/runner.py"), "corner", str(path),
                             str(Path(folder) / "closure")], capture_output=True, text=True)
    (Path(folder) / "closure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the logic closure failed, see {Path(folder) / 'closure.log'}")
    values = spice.figures(result.stdout)
    wanted = ["cold_start_ns", "relock_ns"] + [f"{name}_{divide}" for divide in params.DIVIDES
                                               for name in ("gain_code", "band", "pump_code", "level_code")]
    wanted += [f"relock_{first}_{second}_{step}_ns" for first, second in RELOCKS for step in RELOCK_STEPS]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"the logic closure printed no {', '.join(missing)}")
    for line in result.stdout.splitlines():
        log(f"closure: {line}")
    return values


def model_figures(folder):
    """Relock and cold start from the logic's closure, and bandwidth and peaking at every divide
    with the band and trim code that the logic chose from its own counts."""
    folder = Path(folder)
    figures, blocks, common, measured = chip_figures(folder)
    chip = chip_model.from_figures(figures)
    values = closure(figures, folder)
    points = {}
    for divide in params.DIVIDES:
        band, code = int(values[f"band_{divide}"]), int(values[f"gain_code_{divide}"])
        if band >= measured:
            raise spice.SimulationError(f"the logic chose band {band} for N = {divide}, above the measured bands")
        points[divide] = (band, code) + tuple(gain.lock_point(chip, band, divide))
    charges = dict(zip(points, in_parallel(*[
        lambda divide=divide, point=point: gm_charge(blocks.folder / f"n{divide}", point[2], point[1], common)
        for divide, point in points.items()])))
    results = {}
    base = None
    for divide, (band, code, v_lock, kvco, amplitude) in points.items():
        charge, offset = charges[divide]
        loop_params = params.from_blocks(dict(
            kpd_v=amplitude, gm_s=charge / chip.loop.tp_s, tp_s=chip.loop.tp_s,
            pulse_delay_s=chip.loop.pulse_delay_s, kvco_hz_per_v=kvco, vmid_v=v_lock,
            rfactor=spice.corner_value("rfactor"), cfactor=spice.corner_value("cfactor"))).with_divide(divide)
        results[divide] = linear.figures(loop_params)
        log(f"n {divide}: band {band}, code {code}{' (full scale)' if code == gain.CODES - 1 else ''}, vctrl "
            f"{v_lock:.3f} V, kvco {kvco / 1e9:.3f} GHz/V, amplitude {amplitude:.3f} V, gm "
            f"{charge / chip.loop.tp_s * 1e6:.2f} uS, gm offset {offset * 1e3:+.1f} mV, bandwidth "
            f"{results[divide]['bandwidth_mhz']:.2f} MHz, peaking {results[divide]['peaking_db']:.2f} dB")
        pump = int(values[f"pump_code_{divide}"])
        fn, zeta = gain.fll_dynamics(chip.pump(pump), kvco, divide, chip.loop.r1_ohm, chip.loop.c1_f,
                                     chip.loop.boost_ratio)
        log(f"n {divide}: fll pump scale {pump}, icp {chip.pump(pump) * 1e6:.1f} uA, boost "
            f"{chip.loop.boost_ratio:.2f} times, natural frequency {fn / 1e6:.2f} MHz, damping {zeta:.2f}, "
            f"preset level code {int(values[f'level_code_{divide}'])}")
        if divide == N_LOCK:
            base = loop_params
            lock = band, v_lock
    for divide in params.DIVIDES:
        print(f"bandwidth_mhz = {results[divide]['bandwidth_mhz']:.4g}")
        print(f"peaking_db = {results[divide]['peaking_db']:.4g}")
    for first, second in RELOCKS:
        log(f"relock {first} to {second}: " + ", ".join(
            f"{step} at {values[f'relock_{first}_{second}_{step}_ns']:.0f} ns" for step in RELOCK_STEPS)
            + " after the divide write")
    print(f"relock_ns = {values['relock_ns']:.4g}")
    print(f"cold_start_ns = {values['cold_start_ns']:.4g}")
    bandwidths = [entry["bandwidth_mhz"] for entry in results.values()]
    log(f"margins: bandwidth {min(bandwidths) - BANDWIDTH_MHZ[0]:+.2f} MHz above {BANDWIDTH_MHZ[0]} and "
        f"{BANDWIDTH_MHZ[1] - max(bandwidths):+.2f} MHz under {BANDWIDTH_MHZ[1]}, peaking "
        f"{PEAKING_DB - max(entry['peaking_db'] for entry in results.values()):+.2f} dB, relock "
        f"{RELOCK_NS - values['relock_ns']:+.0f} ns ({RELOCK_STRETCH_NS - values['relock_ns']:+.0f} ns to the "
        f"stretch), cold start {COLD_START_NS - values['cold_start_ns']:+.0f} ns "
        f"({COLD_START_GOAL_NS - values['cold_start_ns']:+.0f} ns to the {COLD_START_GOAL_NS} ns goal)")
    inside = sum(abs(value / BANDWIDTH_GOAL_MHZ - 1) <= 0.2 for value in bandwidths)
    log(f"bandwidth goal {BANDWIDTH_GOAL_MHZ} MHz within 20%: {inside} of {len(bandwidths)} divides, "
        f"{min(bandwidths):.2f} to {max(bandwidths):.2f} MHz")
    try:
        pull_in = model_loop.pull_in(base, cycles=PULL_IN_CYCLES)
    except ValueError as error:
        pull_in = PULL_IN_CYCLES * T_REF * 1e9
        log(f"pull-in: {error}; pullin_ns is given as the modelled span")
    print(f"pullin_ns = {pull_in:.4g}")
    print(f"gm_range_ratio = {blocks.headroom():.4g}")
    estimate = noise_bench.estimate(folder / "noise", base, *lock, log=log)
    print(f"jitter_ps = {estimate['jitter_ps']:.4g}")
    return base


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


def model_settling(model_params, period, cycles):
    """Settled offset that the measurement will see, from the model run of the lock row's start."""
    _, errors = model_loop.lock_run(model_params, phase0_deg=STEP_DEG, dv_ctrl=DV_START, cycles=cycles)
    angles = 2 * np.pi * errors[-SETTLE_CYCLES:] / period
    return float(np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi))


def start_state(v_lock, edge, aim=DV_START):
    """C1 and vctrl at t = 0 that leave vctrl aim above C1 at the first edge.

    The difference relaxes through R1 against C2 in series with C1 before the
    edge, and C1 takes its share of the charge.
    """
    r1 = 10e3 * spice.corner_value("rfactor")
    c1, c2 = 60e-12 * spice.corner_value("cfactor"), 0.5e-12 * spice.corner_value("cfactor")
    tau = r1 * c1 * c2 / (c1 + c2)
    excess = aim * math.exp(edge / tau)
    v_c1 = v_lock - c2 / (c1 + c2) * (excess - DV_START)
    return v_c1, v_c1 + excess


def measured_detector(folder, search, late, v_lock, code, charge_per_volt):
    """Detector characteristics of the sampler deck on the whole deck's own ring at the lock voltage.

    held is the held difference over the gm pulse. charge is the gm's charge
    per pulse over its small-signal charge per volt, so it also holds the
    gm's compression.
    """
    ring = (search["time"][late], search["common"][late] + search["ring"][late] / 2,
            search["common"][late] - search["ring"][late] / 2)
    phases, held, charges = sspd.detector_run(folder, ring, N_LOCK * F_REF, v_lock, code)
    tables = dict(held=detector_table(phases, held, charges),
                  charge=detector_table(phases, charges / charge_per_volt, charges))
    for name, table in tables.items():
        values = np.array(table)
        around = np.interp([-0.2, 0.2], values[:, 0], values[:, 1], period=2 * np.pi)
        quarter = np.interp([-np.pi / 2, np.pi / 2], values[:, 0], values[:, 1], period=2 * np.pi)
        log(f"detector ({name}): {values[:, 1].min() * 1e3:+.1f} to {values[:, 1].max() * 1e3:+.1f} mV about the "
            f"lock point over {len(table)} sampling phases, {(around[1] - around[0]) / 0.4 * 1e3:.1f} mV/rad at "
            f"lock, {quarter[0] * 1e3:+.1f} and {quarter[1] * 1e3:+.1f} mV at -90 and +90 degrees")
    return tables


def arming(opened, vdd):
    """Rise times of rstn and fll_en for the closed run, from an open-loop run with the same start.

    Returns them with the dclk edge that the counter's first divided edge
    follows, one period early, and the first buffered reference edge.
    """
    dclk = measure.crossings(opened["time"], opened["dclk"], level=vdd / 2, edge="rise")
    reference = measure.crossings(opened["time"], opened["ref_buffered"], level=vdd / 2, edge="rise")[0]
    release, divided = counter_release(dclk, reference, 2 / (N_LOCK * F_REF))
    return dict(rstn=release + T_REF, fll_en=reference + T_REF + ARM_DELAY), divided, reference


def operating_point(folder):
    """Band and fine-tune point of 4 GHz from the osc runs, the block figures, and the logic's trim and pump codes."""
    bands = Bands(folder / "bands")
    point, pulser, levels = in_parallel(lambda: bands.search(N_LOCK * F_REF),
                                        lambda: sspd.measure_pulser(folder / "blocks" / "pulser"),
                                        lambda: lpf_preset.levels_run(folder / "levels"))
    log(f"band {point['band']} holds {N_LOCK * F_REF / 1e9:.1f} GHz near vctrl {point['vctrl']:.3f} V "
        f"in the osc bench")
    blocks = Blocks(folder / "blocks", point["common"], pulser)
    code, pump = logic_codes(bands.results[point["band"]]["freq"], blocks, levels["level_v"])
    log(f"gain trim code {code} and pump scale {pump} from the logic's rules")
    return point, blocks, code, pump


def settling_run(folder, band, code, pump, v_lock, kvco, common, ring, divider, offset_v, settle, placements=7):
    """The lock row's start and settling with the ring and dividers behavioural, every other block transistors.

    The reference is placed as for the whole deck, by open-loop runs of the
    same deck, and the divided clock is put where the transistor counter's
    release would put it.
    """
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    dclk_phase, delay = divider

    def behaviour(divided, phase, release=1.0):
        return behavioural.oscillator_lines(ring, N_LOCK * F_REF, kvco, v_lock, divided, N_LOCK, vdd,
                                            release), phase

    # the reference stays at FIRST_EDGE and the ring's start phase moves instead, which shifts the first error
    # exactly. The blocks' power-up takes charge off vctrl and C1, so the start's aim and C1 are set first
    phase0, instant, aim, lift = 0.0, None, DV_START, 0.0
    previous = None
    for index in range(placements):
        v_c1, v_ctrl = start_state(v_lock + lift, FIRST_EDGE, aim)
        start = dict(band=band, code=code, pump=pump, v_c1=v_c1, v_ctrl=v_ctrl, hold_ic=common)
        opened = run_whole(folder, f"settle_placement{index}", ref_delay=FIRST_EDGE, stop_ns=FIRST_EDGE * 1e9 + 0.6,
                           open_loop=True, behaviour=behaviour(0.0, phase0), **start)
        error, instant, excess = first_edge_error(opened, vdd, period, instant, offset_v, settle)
        shortfall = v_lock - float(np.interp(FIRST_EDGE, opened["time"], opened["c1"]))
        log(f"settling placement {index}: ring start phase {phase0:+.4f} rad, sampling instant "
            f"{instant * 1e12:.1f} ps after the edge, vctrl {excess * 1e3:.2f} mV above C1 and C1 "
            f"{shortfall * 1e3:.3f} mV under the lock voltage, first error expected {error * 1e12:+.2f} ps with "
            f"{settle * 1e12:+.2f} ps of model settling")
        placed = abs(error + period / 4) < 0.5e-12
        held = abs(excess - DV_START) < 0.3e-3 and abs(shortfall) < 0.1e-3
        if placed and held:
            break
        if index == placements - 1:
            log(f"settling placement not settled after {placements} runs; the run starts from the last of them")
            break
        if held:
            phase0 += 2 * np.pi * (error + period / 4) / period
            continue
        # the power-up takes more charge as the start rises, so each step is scaled by the response of the last
        aim_gain, lift_gain = 1.0, 1.0
        if previous is not None:
            last_aim, last_lift, last_excess, last_shortfall = previous
            if aim != last_aim:
                aim_gain = min(max((excess - last_excess) / (aim - last_aim), 0.2), 1.5)
            if lift != last_lift:
                lift_gain = min(max((last_shortfall - shortfall) / (lift - last_lift), 0.2), 1.5)
        previous = aim, lift, excess, shortfall
        aim += (DV_START - excess) / aim_gain
        lift += shortfall / lift_gain

    reference = measure.crossings(opened["time"], opened["ref_buffered"], level=vdd / 2, edge="rise")[0]
    phase = 2 * np.pi * N_LOCK * F_REF * reference + float(np.interp(reference, opened["time"], opened["phase"]))
    divided = behavioural.divided_phase(phase, dclk_phase, delay, period, N_LOCK)
    # as in the whole deck, the first divided edge comes on the second reference edge, and the pump is enabled
    # after that pair
    rises = dict(fll_en=reference + T_REF + ARM_DELAY)
    wave = run_whole(folder, "settle", ref_delay=FIRST_EDGE, stop_ns=RUN_NS, rises=rises,
                     behaviour=behaviour(divided, phase0, reference + 0.75 * T_REF), **start)
    edges, errors = phase_errors(wave, vdd)
    kept = edges >= FIRST_EDGE - 0.1e-9
    edges, errors = edges[kept], errors[kept]
    log(f"settling run: ring and dividers behavioural (the ring's Fourier shape, {behavioural.HARMONICS} "
        f"harmonics, K_VCO {kvco / 1e9:.3f} GHz/V about C1 {v_lock:.5f} V; the divided edge {delay * 1e12:.1f} ps "
        f"after the dclk phase {dclk_phase:.3f} rad), every other block transistors")
    log(f"settling start: vctrl {excess * 1e3:.2f} mV above C1 at the first edge, first error "
        f"{errors[0] * 1e12:+.1f} ps ({errors[0] / period * 360:+.1f} degrees; negative is a late reference)")
    return dict(wave=wave, edges=edges, errors=errors, first=edges[0], armed=rises["fll_en"])


def locked_cycles(folder, band, code, pump, v_lock, common, offset_v, placements=3):
    """CYCLES reference cycles of the whole transistor deck, started in lock with the ring START_ERROR late.

    vctrl and C1 start at the lock voltage. The error of each edge is read
    against the offset at lock that the sampling instant and the gm input
    offset give.
    """
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    start = dict(band=band, code=code, pump=pump, v_c1=v_lock, v_ctrl=v_lock, ring_ic=RING_START, hold_ic=common)
    shift, instant = 0.0, None
    for index in range(placements):
        opened = run_whole(folder, f"locked_placement{index}", ref_delay=FIRST_EDGE + shift,
                           stop_ns=(FIRST_EDGE + shift) * 1e9 + 0.6, open_loop=True, **start)
        error, instant, _ = first_edge_error(opened, vdd, period, instant, offset_v, 0.0)
        log(f"locked placement {index}: reference {shift * 1e12:.1f} ps late, first error expected "
            f"{error * 1e12:+.2f} ps")
        if abs(error - START_ERROR) < 0.5e-12:
            break
        if index == placements - 1:
            log(f"locked placement not settled after {placements} runs; the run starts from the last of them")
            break
        shift = (shift + error - START_ERROR) % period
    rises, divided, reference = arming(opened, vdd)
    log(f"counter released at {rises['rstn'] * 1e9:.4f} ns, so its first divided edge follows the dclk edge at "
        f"{(divided + T_REF) * 1e9:.4f} ns, {(divided - reference) * 1e12:+.1f} ps from the second reference "
        f"edge at the PFD; fll_en rises at {rises['fll_en'] * 1e9:.4f} ns")
    stop = FIRST_EDGE + shift + (CYCLES + 0.5) * T_REF
    wave = run_whole(folder, "cycles", ref_delay=FIRST_EDGE + shift, stop_ns=stop * 1e9, rises=rises, **start)
    edge, _, locked_offset, _ = edge_offsets(wave, vdd, period, instant, offset_v)
    edges, offsets, _ = offsets_at_edges(wave, vdd, edge - 1e-12, CYCLES + 1)
    errors = wrap(offsets - locked_offset, period)
    log(f"locked run: {CYCLES} reference cycles of the whole deck, every block transistors, from C1 and vctrl at "
        f"{v_lock:.5f} V with the first error {errors[0] * 1e12:+.2f} ps (positive is a late ring)")
    return dict(wave=wave, edges=edges, errors=errors, armed=rises["fll_en"])


def transistor_loop(folder, blocks, band, code, pump, v_estimate, kvco_estimate):
    vdd = spice.corner_value("vdd")
    period = T_REF / N_LOCK
    v_lock, kvco, search = find_lock_voltage(folder, band, code, pump, v_estimate, kvco_estimate)
    late = search["time"] > 3e-9
    amplitude = (search["ring"][late].max() - search["ring"][late].min()) / 2
    common = float(np.mean(search["common"][late]))
    log(f"locked state: band {band}, C1 {v_lock:.5f} V, K_VCO {kvco / 1e9:.3f} GHz/V in the whole deck, "
        f"ring amplitude {amplitude:.3f} V, common mode {common:.3f} V")
    point = dict(vctrl=v_lock, kvco=kvco, amplitude=amplitude, common=common)
    model_params, _, offset_v = blocks.parameters("lock", point, code)
    cycles = int((RUN_NS * 1e-9 - FIRST_EDGE) / T_REF)
    settle = model_settling(model_params, period, cycles)

    ring = behavioural.fit_ring(search["time"], {name: search[name] for name in behavioural.RING_NETS}, 3e-9)
    divider = behavioural.divider_fit(search["time"], ring, search["dclk"], search["div"], vdd, 3e-9)
    fitted = ring.value("vip", ring.phase(search["time"])) - ring.value("vin", ring.phase(search["time"]))
    residual = np.sqrt(np.mean((fitted - search["ring"])[search["time"] >= ring.start] ** 2))
    log(f"behavioural ring from the last search run: period {ring.period * 1e12:.3f} ps, ring difference within "
        f"{residual * 1e3:.2f} mV rms; dclk at {divider[0]:.3f} rad of ring phase, divided edge "
        f"{divider[1] * 1e12:.1f} ps after it")

    # the detector sweep, the settling run and the locked run are independent
    detector, settling, locked = in_parallel(
        lambda: measured_detector(folder / "detector", search, late, v_lock, code,
                                  model_params.gm_s * model_params.tp_s),
        lambda: settling_run(folder, band, code, pump, v_lock, kvco, common, ring, divider, offset_v, settle),
        lambda: locked_cycles(folder, band, code, pump, v_lock, common, offset_v))
    return dict(settling=settling, locked=locked, v_lock=v_lock, kvco=kvco, amplitude=amplitude, period=period,
                vdd=vdd, model_params=model_params, detector=detector)


def pump_activity(wave, armed, begin, stop, vdd, name):
    pulses = sum(measure.pulse_count(wave["time"], wave[signal], vdd / 2, armed, stop) for signal in ("upq", "dnq"))
    pump = measure.charge(wave["time"], wave["pump"], begin, stop)
    references = measure.crossings(wave["time"], wave["ref_buffered"], level=vdd / 2, edge="rise")
    divided = measure.crossings(wave["time"], wave["div"], level=vdd / 2, edge="rise")
    lags = np.array([edge - references[np.argmin(np.abs(references - edge))] for edge in divided if edge >= begin])
    log(f"{name}: qualified pulses from the pump's enable to the end {pulses}, pump charge into vctrl and C1 "
        f"{pump * 1e15:+.4f} fC from {begin * 1e9:.1f} ns" + (
            f", divided edge {lags.min() * 1e12:+.1f} to {lags.max() * 1e12:+.1f} ps after the reference at the PFD"
            if lags.size else ", no divided edge"))
    return pulses, pump


def correction_expected(result):
    """Charge a second of phase error that the block figures give at lock: gm times Tp times the detector slope."""
    table = np.array(result["detector"][DETECTOR])
    around = np.interp([-0.2, 0.2], table[:, 0], table[:, 1], period=2 * np.pi)
    volts_per_rad = (around[1] - around[0]) / 0.4
    params = result["model_params"]
    return params.gm_s * params.tp_s * volts_per_rad * 2 * np.pi / result["period"]


def loop_figures(result, model_params):
    settling, locked = result["settling"], result["locked"]
    wave, edges, errors, first = settling["wave"], settling["edges"], settling["errors"], settling["first"]
    period, vdd = result["period"], result["vdd"]
    try:
        lock = measure.lock_time(edges, errors, LOCK_LIMIT, start=first)
        log(f"settling run: locked under {LOCK_LIMIT * 1e12:.0f} ps {lock * 1e9:.1f} ns after the first reference "
            "edge")
    except ValueError as error:
        lock = RUN_NS * 1e-9
        log(f"settling run: not locked within the run ({error}); lock_ns is given as the run length")
    stop = wave["time"][-1]
    pump_activity(wave, settling["armed"], min(first + lock, stop - SETTLE_CYCLES * T_REF), stop, vdd,
                  "settling run")

    # the locked run's spur, power and pump figures come from its last whole cycles, after the pump is armed,
    # because the spur's window leaks the carrier at about -56 dBc over a span of six and a half cycles
    cycles = locked["wave"]
    begin = locked["edges"][CYCLES - LOCKED_CYCLES]
    stop = begin + LOCKED_CYCLES * T_REF
    spur = measure.spur_dbc(cycles["time"], cycles["clk_i"], N_LOCK * F_REF, F_REF, begin, stop)
    power = measure.average_power(cycles["time"], cycles["supply"], vdd, begin, stop)
    pulses, pump = pump_activity(cycles, locked["armed"], begin, stop, vdd, "locked run")
    ring = measure.crossings(cycles["time"], cycles["ring"], level=0.0, edge="rise")
    divided = measure.crossings(cycles["time"], cycles["div"], level=vdd / 2, edge="rise")
    counts = measure.cycle_counts(ring, divided[divided > locked["armed"] - T_REF])
    count = worst_count(counts, N_LOCK)
    charges = measure.cycle_charges(cycles["time"], cycles["gm"], locked["edges"], CHARGE_LEAD)
    gain = measure.correction_gain(locked["errors"][:-1], charges, CORRECTION_SPAN)
    expected = correction_expected(result)
    log(f"locked run: ring cycles per divided period {', '.join(str(value) for value in counts)}")
    log("locked run, edge ns, error ps, gm charge fC: " + ", ".join(
        f"{(edge - locked['edges'][0]) * 1e9:.0f} {error * 1e12:+.2f} {charge * 1e15:+.4f}"
        for edge, error, charge in zip(locked["edges"], locked["errors"], charges)))
    log(f"locked run: gm charge {gain * 1e3:+.4f} fC a picosecond of error, against {expected * 1e3:+.4f} from "
        f"the block figures (gm times Tp times the detector's slope); spur and power from "
        f"{begin * 1e9:.1f} to {stop * 1e9:.1f} ns")

    step = errors[0]
    phase0 = -errors[0] / period * 360
    compared = (edges - first) <= 160e-9
    # the model starts from the filter's state that the settling run has at its first edge
    dv_ctrl = float(np.interp(first, wave["time"], wave["vctrl"])) - result["v_lock"]
    dv_c1 = float(np.interp(first, wave["time"], wave["c1"])) - result["v_lock"]
    log(f"filter at the first edge: vctrl {dv_ctrl * 1e3:+.2f} mV and C1 {dv_c1 * 1e3:+.3f} mV from the lock "
        "voltage; the model starts there")

    def compare(params):
        _, modelled = model_loop.lock_run(params, phase0_deg=phase0, dv_ctrl=dv_ctrl, dv_c1=dv_c1,
                                          cycles=len(edges))
        modelled = measure.wrap(modelled - np.mean(modelled[-SETTLE_CYCLES:]), period)
        return modelled, measure.agreement_pct(modelled[compared], errors[compared], step)

    tables = dict(result["detector"], sine=())
    results = {name: compare(replace(model_params, detector=table)) for name, table in tables.items()}
    log("agreement with the settling run by detector characteristic: " + ", ".join(
        f"{name} {value:.2f}%" for name, (_, value) in results.items()) + f"; the figure takes {DETECTOR}")
    model_errors, agreement = results[DETECTOR]
    log("settling run, edge ns, transistor ps, model ps:")
    for time, transistor, model in zip(edges[compared] - first, errors[compared], model_errors[compared]):
        log(f"  {time * 1e9:6.1f} {transistor * 1e12:+8.2f} {model * 1e12:+8.2f}")
    return dict(lock_ns=lock * 1e9, spur_dbc=spur, power_mw=power * 1e3, agreement_pct=agreement,
                pump_charge_fc=pump * 1e15, qualified_pulses=pulses, divide_count=count,
                correction_ratio=gain / expected, model_errors=model_errors)


def worst_count(counts, divide):
    """The count furthest from divide, the first of equals."""
    counts = np.asarray(counts, dtype=int)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no divided period to count")
    return int(counts[np.argmax(np.abs(counts - divide))])


def plot_lock(result, figures, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settling = result["settling"]
    edges = (settling["edges"] - settling["first"]) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(edges, settling["errors"] * 1e12, "o-", markersize=3, label="settling run")
    top.plot(edges, figures["model_errors"] * 1e12, "s--", markersize=3, label="model")
    top.axhspan(-LOCK_LIMIT * 1e12, LOCK_LIMIT * 1e12, color="0.85")
    top.set_ylabel("phase error (ps)")
    top.legend()
    wave = settling["wave"]
    time = (wave["time"] - settling["first"]) * 1e9
    bottom.plot(time, wave["vctrl"] * 1e3, label="vctrl")
    bottom.plot(time, wave["c1"] * 1e3, label="C1")
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time after the first reference edge (ns)")
    bottom.legend()
    corner = spice.corner_name()
    top.set_title(f"lock at 4 GHz, {corner}: settling run (behavioural ring and dividers, other blocks "
                  f"transistors) and model\nrun {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an uncommitted tree"


def main():
    arguments = sys.argv[1:]
    options = {}
    for option in ("--plot", "--run"):
        if option in arguments:
            index = arguments.index(option)
            options[option] = arguments[index + 1]
            del arguments[index:index + 2]
    if not arguments or arguments[0] not in ("model", "loop"):
        raise SystemExit(__doc__)
    mode = arguments[0]
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {spice.corner_name()}, {spice.corner_value('vdd')} V, {spice.corner_value('temp')} C")

    if mode == "model":
        model_figures(folder)
        return

    point, blocks, code, pump = operating_point(folder)
    result = transistor_loop(folder, blocks, point["band"], code, pump, point["vctrl"], point["kvco"])
    figures = loop_figures(result, result["model_params"])
    settling = result["settling"]
    (folder / "compare.json").write_text(json.dumps(dict(
        generator="benches/loop.py", edges=list(settling["edges"]), errors=list(settling["errors"]),
        first=settling["first"], model_params=dataclasses.asdict(result["model_params"]),
        detector=result["detector"]), indent=1))
    log("lock_ns and agreement_pct come from the settling run; spur_dbc, power_mw, pump_charge_fc, "
        "qualified_pulses, divide_count and correction_ratio from the locked run on transistors")
    for name in ("lock_ns", "spur_dbc", "power_mw", "agreement_pct", "pump_charge_fc", "qualified_pulses",
                 "divide_count", "correction_ratio"):
        print(f"{name} = {figures[name]:.4g}")
    run = options.get("--run") or f"loop bench at {commit()}"
    plot_lock(result, figures, folder / "lock.png", run)
    if "--plot" in options:
        plot_lock(result, figures, options["--plot"], run)


if __name__ == "__main__":
    spice.entry("loop", main)
