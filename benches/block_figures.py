"""Block figures of a corner from the block benches, for the model bench and the loop bench."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector_gain  # noqa: E402
import fll  # noqa: E402
import lpf_preset  # noqa: E402
import osc  # noqa: E402
import sspd  # noqa: E402
import timer  # noqa: E402
import window  # noqa: E402
from model import chip as chip_model  # noqa: E402
from model import gain, params  # noqa: E402
from obeliq import measure, spice  # noqa: E402
from deck import F_REF, G_CODE, N_LOCK, WORKERS, in_parallel, levels, log  # noqa: E402


# the counter's first divided edge after rstn: its delay after a dclk edge (about 50 ps in the settling run's fit)
# and half a dclk period of random phase; the closure's relocks spread it from 0.1 to 0.7 ns
RELEASE_LAG = 0.3e-9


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

    def ahead(self, low, high, slowest, count=WORKERS):
        """Run at once the first count bands, not yet run, that the bisection of low to high can visit next.

        The bands are taken level by level, so a full set of three holds the
        next middle and both middles that can follow it.
        """
        spans, wanted = [(low, high)], []
        while spans and len(wanted) < count:
            low, high = spans.pop(0)
            if high - low <= 1:
                continue
            middle = (low + high) // 2
            if middle not in self.results:
                wanted.append(middle)
            spans += [(low, middle), (middle, high)]
        in_parallel(*(lambda number=number: self.attempt(number, slowest) for number in wanted))

    def attempt(self, number, slowest):
        # a band run ahead can be one that the bisection never reaches, so its failure is dropped here and the
        # band runs again, and raises, only when the bisection asks for it
        try:
            self.band(number, slowest)
        except (spice.SimulationError, ValueError, osc.TooSlow):
            pass

    def search(self, target):
        """Band whose tuning range holds the target, with the middle point nearest it."""
        slowest = target / 2.5
        low, high = 0, len(osc.BANDS) - 1
        while high - low > 1:
            if (low + high) // 2 not in self.results:
                self.ahead(low, high, slowest)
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
    """Trim code and pump scale that the logic's rules give from unquantised counts on the chord of this band's
    tuning points and from the pulser's Tp. The ring's own count between the preset levels is higher, because the
    tuning curve bends, so a chip can take the code below near a code boundary.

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
    log(f"fll: divided edge stepping by a ring period ({fll.RING_PERIOD * 1e12:.0f} ps) with the late cycles "
        f"blanked: at most {figures['blanked_charge_fc']:.4f} fC in a blanked cycle against "
        f"{figures['unblanked_charge_fc']:.2f} fC in a late cycle left enabled, {figures['blanked_flags']:.0f} "
        f"qualified flags in the blanked cycles for the logic to mask; locked zone "
        f"{figures['locked_margin']:.3f} times the {fll.LOCK_SKEW * 1e12:.0f} ps lock skew")
    return chip, {name: figures[name] for name in ("cp_leakage_na", "acquire_margin", "locked_margin",
                                                   "blanked_ratio")}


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
    log(f"window: near rises with the held Q difference {'positive' if near['near_quadrature_sign'] > 0 else 'negative'}")
    log(f"pulse-width timer: {tp_timer * 1e9:.1f} ns")
    return dict(level_v=list(levels["level_v"]), near_window_v=near["near_window_v"],
                near_offset_v=near["near_offset_v"], near_quadrature_sign=int(near["near_quadrature_sign"]),
                tp_timer_s=tp_timer)


def quadrature_sign(bands, band, gm_charge):
    """Sign of the ring's Q difference at the crossing of I that the loop holds, from one band's runs."""
    result = bands.results[band]
    edge = measure.stable_edge(gm_charge, result["freq"][-1] - result["freq"][0])
    values = result[f"q_{edge}"]
    if not (all(value < 0 for value in values) or all(value > 0 for value in values)):
        raise spice.SimulationError(f"the Q difference at the {edge} crossings of band {band} changes sign with vctrl")
    log(f"band {band}: the loop holds the {osc.RISING[edge]} crossing of I, where the Q difference is "
        + ", ".join(f"{value:+.3f}" for value in values) + " V over the tuning points")
    return 1 if values[0] > 0 else -1


def measured_lock(folder, divide, band, code, vctrl, amplitude, chord, common):
    """The loop at a divide's lock point on the top level's blocks: the detector's slope, K_VCO there and gm's
    charge a volt at the trim code, and their product over the model's amplitude and band K_VCO."""
    folder = Path(folder)
    charge, _ = gm_charge(folder / "gm", vctrl, code, common)
    measured = detector_gain.measure_gain(folder / "gain", band, code, vctrl, charge, divide)
    ratio = measured["slope_v"] * measured["kvco"] / (amplitude * chord)
    log(f"n {divide}: band {band}, code {code}, detector slope {measured['slope_v'] * 1e3:.1f} mV/rad against the "
        f"amplitude {amplitude * 1e3:.1f} mV, K_VCO {measured['kvco'] / 1e9:.3f} GHz/V on the top level against "
        f"{chord / 1e9:.3f} GHz/V of the band, loop gain at lock {ratio:.3f} times the model's")
    return dict(band=band, code=code, vctrl=vctrl, charge=charge, slope_v=measured["slope_v"], kvco=measured["kvco"],
                amplitude=amplitude, chord=chord, ratio=ratio)


def lock_gain(folder, chip, divide, common, blocks, levels, band=None, code=None):
    """measured_lock at a divide's lock point in the chip model's band table. Without band and code, the band
    is the one whose middle is nearest and the trim code the logic's from the chord's counts."""
    band = gain.band_for(chip, divide) if band is None else band
    if band >= len(common):
        raise spice.SimulationError(f"N = {divide} falls in band {band}, above the measured bands")
    if code is None:
        code, _ = logic_codes(chip.band_table_hz[band], blocks, levels, divide)
    vctrl, chord, _ = gain.lock_point(chip, band, divide)
    return measured_lock(folder, divide, band, code, vctrl, chip.amplitude(band, vctrl), chord, common[band])


def lock_gains(folder, figures, commons, blocks, levels):
    """lock_gain at every divide, at once."""
    chip = chip_model.from_figures(figures)
    return dict(zip(params.DIVIDES, in_parallel(*[
        lambda divide=divide: lock_gain(Path(folder) / f"lock{divide}", chip, divide, commons, blocks, levels)
        for divide in params.DIVIDES], workers=len(params.DIVIDES))))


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
    figures["quadrature_sign"] = quadrature_sign(bands, middle, blocks.full_scale[1])
    for name, value in pump_rows.items():
        print(f"{name} = {value:.4g}")
    locks = lock_gains(folder / "lock", figures, commons, blocks, figures["level_v"])
    figures["lock_gain_ratio"] = [locks[divide]["ratio"] for divide in params.DIVIDES]
    return figures, blocks, commons[middle], len(rows), locks, commons


def operating_point(folder):
    """Band and fine-tune point of 4 GHz from the osc runs, the block figures, and the logic's trim and pump codes."""
    bands = Bands(folder / "bands")
    # the band search runs its bisection's next bands three at a time, so the pulser and levels follow it
    point = bands.search(N_LOCK * F_REF)
    pulser, levels = in_parallel(lambda: sspd.measure_pulser(folder / "blocks" / "pulser"),
                                 lambda: lpf_preset.levels_run(folder / "levels"))
    log(f"band {point['band']} holds {N_LOCK * F_REF / 1e9:.1f} GHz near vctrl {point['vctrl']:.3f} V "
        f"in the osc bench")
    blocks = Blocks(folder / "blocks", point["common"], pulser)
    code, pump = logic_codes(bands.results[point["band"]]["freq"], blocks, levels["level_v"])
    log(f"gain trim code {code} and pump scale {pump} from the logic's rules")
    return point, blocks, code, pump
