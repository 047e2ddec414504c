"""A digital-to-time converter ahead of the sampler, for a fractional divide N + alpha.

At reference edge k the ring has run k (N + alpha) turns, so its next rising zero crossing
lies u_k = (-k alpha mod 1) output periods after the edge. The DTC delays the reference by
u_k T_out, and the sampler sees the ring at its zero crossing at every edge. Whatever the
DTC gets wrong in that delay is a time error at the sampler, which the loop passes to the
output through H as it passes the reference's own phase.
"""

import argparse
import json
import math
from dataclasses import dataclass, replace

import numpy as np

from model import chip as chip_model
from model import gain, linear, noise
from model.fraction import FRACTION_BITS, FractionPath, divide_value, divide_word, split_word
from model.params import DIVIDES, nominal


@dataclass(frozen=True)
class Dtc:
    """Full-scale delay, bits, a bow INL of peak inl_peak_s (zero at both ends) and the error
    of the period calibration, as a fraction of the delay."""

    range_s: float
    bits: int
    inl_peak_s: float = 0.0
    gain_error: float = 0.0

    def __post_init__(self):
        if not math.isfinite(self.range_s) or self.range_s <= 0:
            raise ValueError(f"range_s must be a positive number, not {self.range_s!r}")
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not 1 <= self.bits <= 16:
            raise ValueError(f"bits must be an integer from 1 to 16, not {self.bits!r}")
        for name in ("inl_peak_s", "gain_error"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be a number")

    @property
    def lsb_s(self):
        return self.range_s / 2 ** self.bits

    def inl_s(self, delay_s):
        x = np.asarray(delay_s) / self.range_s
        return 4 * self.inl_peak_s * x * (1 - x)

    def delay_s(self, code):
        """Delay of a code, with the gain error and the INL."""
        ideal = np.asarray(code) * self.lsb_s
        return ideal * (1 + self.gain_error) + self.inl_s(ideal)


def check_fraction(alpha):
    if not math.isfinite(alpha) or not 0 < alpha < 1:
        raise ValueError(f"the fraction must lie between 0 and 1, not {alpha!r}")
    return alpha


def check_frequency(name, value):
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return value


# first cut of circuits/dtc.sp on the dtc bench: range from code 0 to code 255 and peak INL, nominal devices
FIRST_CUT = {"tt": (525.0e-12, 1.83e-12), "ss": (627.2e-12, 4.09e-12), "ff": (415.4e-12, 0.97e-12)}
FIRST_CUT_BITS = 8


# second design of circuits/dtc.sp on the dtc bench at the trim that the logic's rule picks: range from code 0 to
# code 255 and the worst peak INL of five seeds of 32 codes
SECOND_CUT = {"tt": (477.2e-12, 0.26e-12), "ss": (503.5e-12, 0.41e-12), "ff": (436.2e-12, 0.18e-12)}


def measured_line(figures, process):
    """The parametric DTC with a dtc bench's range and INL at a process corner, from FIRST_CUT or SECOND_CUT."""
    if process not in figures:
        raise ValueError(f"no DTC figures at {process!r}; the dtc bench ran {sorted(figures)}")
    span, inl = figures[process]
    codes = 2 ** FIRST_CUT_BITS
    return Dtc(span * codes / (codes - 1), FIRST_CUT_BITS, inl)


def second_cut(process):
    return measured_line(SECOND_CUT, process)


def first_cut(process):
    return measured_line(FIRST_CUT, process)


def delay_table(dtc):
    """Delay of every code, the table that a measured DTC gives as well."""
    return tuple(float(delay) for delay in dtc.delay_s(np.arange(2 ** dtc.bits)))


def table_gain(table_s, f_ref_hz=250e6):
    """G, the reference period in DTC steps, from the table's mean step."""
    table = np.asarray(table_s, dtype=float)
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)) or table[-1] <= table[0]:
        raise ValueError("the DTC table must hold two or more finite delays, the last above the first")
    return (table.size - 1) / (check_frequency("f_ref_hz", f_ref_hz) * (table[-1] - table[0]))


# range and resolution
def required_range_s(f_out_low_hz=3.0e9, margin=0.2):
    """One period of the slowest output, with margin for the spread of the delay line."""
    return (1 + margin) / check_frequency("f_out_low_hz", f_out_low_hz)


def quantisation_rms_s(dtc):
    """Rounding to the nearest code, taken as white once the fraction is dithered."""
    return dtc.lsb_s / math.sqrt(12)


# delay sequence
def targets(alpha, cycles):
    """u_k, the delay at edge k in output periods."""
    k = np.arange(int(cycles))
    return np.mod(-k * check_fraction(alpha), 1.0)


def time_errors(dtc, alpha, f_out_hz, cycles):
    """DTC delay less the ideal u_k T_out at each edge, with the nearest code taken."""
    period = 1 / check_frequency("f_out_hz", f_out_hz)
    if period > dtc.range_s:
        raise ValueError(f"an output period of {period * 1e12:.1f} ps exceeds the DTC's range of "
                         f"{dtc.range_s * 1e12:.1f} ps")
    wanted = targets(alpha, cycles) * period
    codes = np.clip(np.round(wanted / dtc.lsb_s), 0, 2 ** dtc.bits - 1)
    return dtc.delay_s(codes) - wanted


def tone_s(errors, alpha):
    """Amplitude of the component of an error sequence at alpha cycles a reference cycle."""
    errors = np.asarray(errors, dtype=float)
    k = np.arange(errors.size)
    return 2 * abs(np.mean(errors * np.exp(2j * np.pi * alpha * k)))


# fractional spurs
def spur_offset_hz(alpha, f_ref_hz):
    """The fundamental of a sequence periodic in u_k, folded into the first Nyquist zone."""
    alpha = check_fraction(alpha)
    return min(alpha, 1 - alpha) * check_frequency("f_ref_hz", f_ref_hz)


def inl_tone_s(dtc, f_out_hz):
    """Fundamental of the bow INL along u_k.

    With r = T_out / range the error is 4 p (r u - r^2 u^2). The sawtooth u gives
    -sin(2 pi u)/pi and u^2 gives cos(2 pi u)/pi^2 - sin(2 pi u)/pi at the fundamental.
    """
    r = 1 / (check_frequency("f_out_hz", f_out_hz) * dtc.range_s)
    sine = r * (1 - r) / math.pi
    cosine = r * r / math.pi ** 2
    return 4 * abs(dtc.inl_peak_s) * math.hypot(sine, cosine)


def gain_tone_s(dtc, f_out_hz):
    """Fundamental of the gain error along u_k, a sawtooth of gain_error T_out."""
    return abs(dtc.gain_error) / (check_frequency("f_out_hz", f_out_hz) * math.pi)


def spur_dbc(tone_s, f_out_hz, transfer=1.0):
    """Either sideband of a time modulation of amplitude tone_s at the sampler, through |H| = transfer."""
    if tone_s <= 0:
        return -math.inf
    return 20 * math.log10(math.pi * check_frequency("f_out_hz", f_out_hz) * tone_s * abs(transfer))


def transfer_at(params, offset_hz):
    return complex(noise.transfer(params, [offset_hz])[0])


# the logic's codes at N + alpha
FLL_DIVIDES = tuple(range(13, 20))
FLL_FRACTIONS = (2 ** -8, 1 / 4, 1 / 2, 1 - 2 ** -8)


def counted(chip):
    """(band, KCOUNT) of each integer divide and TP_COUNT, as the logic counts them but without quantisation."""
    bands = {divide: gain.band_for(chip, divide) for divide in DIVIDES}
    return {divide: (band, gain.kcount(chip, band)) for divide, band in bands.items()}, gain.tp_count(chip)


def table_divide(divide):
    """The even divide whose table entries the logic takes at N + alpha as it enters search: the nearest, the higher
    one at an odd N."""
    return chip_model.even_divide(divide)


def blanked_pump_code(code):
    """The pump code at a blanking divide, twice the current of the table's code and at most full scale."""
    return min(2 * code + 1, chip_model.PUMP_CODES - 1)


def setting(chip, divide, counts, tp_count, targets=None, pump_targets=None):
    """Band, gain code, pump scale and preset level code of the logic at N + alpha.

    An even integer divide takes its own band, codes and the level predicted from the band's counts. Every other
    divide searches from vmid for the band whose middle lies nearest the target, has no level (None), takes the
    codes of the even divide that model.chip.code_divide gives for that band and doubles the pump's current.
    """
    if not min(DIVIDES) <= divide <= max(DIVIDES):
        raise ValueError(f"divide {divide!r} lies outside {min(DIVIDES)} to {max(DIVIDES)}")
    targets = gain.rtl_targets() if targets is None else targets
    pump_targets = gain.rtl_targets(kind="PUMP") if pump_targets is None else pump_targets
    blanking = chip_model.blanking_divide(divide)
    band = gain.band_for(chip, divide) if blanking else counts[table_divide(divide)][0]
    even = chip_model.code_divide(divide, band, {key: counts[key][0] for key in DIVIDES})
    kcount = counts[even][1]
    gain_code = gain.code(kcount, tp_count, targets[even])
    pump_code = gain.pump_code(kcount, pump_targets[even])
    if blanking:
        return {"band": band, "kcount": kcount, "gain_code": gain_code, "pump_code": blanked_pump_code(pump_code),
                "level_code": None, "code_divide": even}
    middle = gain.WK * chip.frequency(band, chip.level(chip_model.LEVEL_MID))[0] / chip.loop.f_ref_hz
    span = chip_model.LEVEL_HIGH - chip_model.LEVEL_LOW
    low = middle - kcount * (chip_model.LEVEL_MID - chip_model.LEVEL_LOW) / span
    return {"band": band, "kcount": kcount, "gain_code": gain_code, "pump_code": pump_code,
            "level_code": gain.predicted_code(low, low + kcount, divide), "code_divide": even}


def fll_cases(chip, gain_value, counts, tp_count, divides=FLL_DIVIDES, fractions=FLL_FRACTIONS,
              locked_cycles=25000, targets=None, pump_targets=None):
    """model.chip.fractional_run at every N + alpha of the cases, keyed by N + alpha."""
    runs = {}
    for n in divides:
        for alpha in fractions:
            divide = divide_value(divide_word(n + alpha))
            codes = setting(chip, divide, counts, tp_count, targets, pump_targets)
            runs[divide] = chip_model.fractional_run(chip, divide, gain_value, codes["band"], codes["gain_code"],
                                                     codes["pump_code"], locked_cycles)
    return runs


def worst_handoff(runs):
    """Latest hand-off over the runs, and the divide; a run without a hand-off is worst."""
    if not runs:
        raise ValueError("no fractional runs")
    divide = max(runs, key=lambda key: math.inf if runs[key].handoff is None else runs[key].handoff)
    handoff = runs[divide].handoff
    return (math.inf if handoff is None else handoff), divide


def worst_qualified(runs):
    """Most qualified pulses over the locked span, and the divide; a run that never locked is worst."""
    if not runs:
        raise ValueError("no fractional runs")
    divide = max(runs, key=lambda key: math.inf if runs[key].lock is None else runs[key].qualified)
    run = runs[divide]
    return (math.inf if run.lock is None else run.qualified), divide


# fractional spurs of the logic's codes through the delay table
SPUR_CYCLES = 2048
SPUR_DIVIDES = tuple(range(12, 20))
SPUR_STEPS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128)  # alpha in 1/256, up to 1/2
SPUR_FRACTIONS = tuple(sorted({step / 256 for step in SPUR_STEPS} | {1 - step / 256 for step in SPUR_STEPS}))
GAIN_OFF = 0.003


def fraction_errors(table_s, word, gain_value, cycles=SPUR_CYCLES, f_ref_hz=250e6):
    """Delay of the logic's code less u T_out at each edge, seconds."""
    table = np.asarray(table_s, dtype=float)
    path = FractionPath(word, gain_value)
    steps = [path.step() for _ in range(int(cycles))]
    codes = np.array([step.code for step in steps])
    if codes.max() >= table.size:
        raise ValueError(f"code {codes.max()} lies past the DTC table's {table.size} codes")
    u = np.array([step.u for step in steps])
    return table[codes] - u / (divide_value(word) * check_frequency("f_ref_hz", f_ref_hz))


def tones_s(errors):
    """Amplitude of every tone of an error sequence at k / size cycles a reference cycle, k = 1 to size / 2."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise ValueError("an error sequence needs four or more finite values")
    spectrum = 2 * np.abs(np.fft.rfft(errors - errors.mean())) / errors.size
    if errors.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum[1:], np.arange(1, spectrum.size) / errors.size


def worst_spur(errors, f_out_hz, params, f_ref_hz=250e6):
    """Largest spur of the error sequence at the output through H, dBc, and its offset in Hz."""
    amplitudes, cycles = tones_s(errors)
    offsets = cycles * check_frequency("f_ref_hz", f_ref_hz)
    levels = amplitudes * np.abs(linear.response(params, offsets))
    index = int(np.argmax(levels))
    return spur_dbc(levels[index], f_out_hz), float(offsets[index])


def spur_sweep(chip, table_s, gain_value, counts, tp_count, divides=SPUR_DIVIDES, fractions=SPUR_FRACTIONS,
               cycles=SPUR_CYCLES, targets=None):
    """Worst spur (dBc, Hz) at every N + alpha, with the loop of the logic's gain code there."""
    f_ref = chip.loop.f_ref_hz
    result = {}
    for n in divides:
        for alpha in fractions:
            word = divide_word(n + alpha)
            divide = divide_value(word)
            codes = setting(chip, divide, counts, tp_count, targets)
            params = linear.lock_params(chip, codes["band"], divide, (1 + codes["gain_code"]) / gain.CODES)
            errors = fraction_errors(table_s, word, gain_value, cycles, f_ref)
            result[divide] = worst_spur(errors, divide * f_ref, params, f_ref)
    return result


def worst_of(spurs):
    """The highest spur of a sweep and its divide."""
    if not spurs:
        raise ValueError("no spurs")
    divide = max(spurs, key=lambda key: spurs[key][0])
    return spurs[divide][0], divide


def fractional_bandwidths(chip, counts, tp_count, divides=FLL_DIVIDES, fractions=FLL_FRACTIONS, targets=None):
    """Bandwidth and peaking of the linear loop at every N + alpha of the cases, with the logic's gain code."""
    result = {}
    for n in divides:
        for alpha in fractions:
            divide = divide_value(divide_word(n + alpha))
            codes = setting(chip, divide, counts, tp_count, targets)
            params = linear.lock_params(chip, codes["band"], divide, (1 + codes["gain_code"]) / gain.CODES)
            result[divide] = dict(linear.figures(params), band=codes["band"], gain_code=codes["gain_code"])
    return result


# quantisation noise through the loop
def noise_bandwidth_hz(params, transfer=None, points=4000):
    """Integral of |H|^2 from 0 to f_ref / 2."""
    top = params.f_ref_hz / 2
    offsets = np.linspace(top / points, top, points)
    response = np.abs(transfer(offsets) if transfer else noise.transfer(params, offsets)) ** 2
    return float(np.trapezoid(np.concatenate(([1.0], response)), np.concatenate(([0.0], offsets))))


def output_jitter_s(rms_s, f_ref_hz, bandwidth_hz):
    """A white time error of rms_s a reference cycle, one-sided density 2 rms^2 / f_ref, through |H|^2."""
    return rms_s * math.sqrt(2 * bandwidth_hz / check_frequency("f_ref_hz", f_ref_hz))


# figures of a design
def loop_at_bandwidth(params, bandwidth_mhz):
    """The loop with gm scaled to a closed-loop bandwidth."""
    def scaled(scale):
        return replace(params, gm_s=params.gm_s * scale)

    return scaled(gain.scale_for_bandwidth(scaled, bandwidth_mhz, 0.05, 20.0))


def design_lines(dtc, bandwidths_mhz=(7.9, 12.0), outputs_hz=(3.0e9, 4.0e9, 5.0e9), alpha=1 / 64):
    params = nominal()
    lines = [f"range {dtc.range_s * 1e12:.1f} ps, {dtc.bits} bits, lsb {dtc.lsb_s * 1e12:.3f} ps, "
             f"quantisation {quantisation_rms_s(dtc) * 1e15:.0f} fs rms",
             f"range needed for 3.0 GHz with 20% margin {required_range_s() * 1e12:.1f} ps"]
    for bandwidth in bandwidths_mhz:
        loop = loop_at_bandwidth(params, bandwidth)
        noise_bandwidth = noise_bandwidth_hz(loop)
        jitter = output_jitter_s(quantisation_rms_s(dtc), loop.f_ref_hz, noise_bandwidth)
        offset = spur_offset_hz(alpha, loop.f_ref_hz)
        gain = abs(transfer_at(loop, offset))
        lines.append(f"loop of {bandwidth:.1f} MHz: noise bandwidth {noise_bandwidth / 1e6:.2f} MHz, "
                     f"quantisation jitter at the output {jitter * 1e15:.0f} fs rms, "
                     f"|H| {gain:.3f} at alpha = 1/{round(1 / alpha)} ({offset / 1e6:.2f} MHz)")
        for f_out in outputs_hz:
            lines.append(f"  {f_out / 1e9:.1f} GHz: INL spur {spur_dbc(inl_tone_s(dtc, f_out), f_out, gain):.1f} dBc, "
                         f"gain-error spur {spur_dbc(gain_tone_s(dtc, f_out), f_out, gain):.1f} dBc")
    return lines


def fractional_figures(chip, counts, tp_count, locked_cycles=25000, report=print, fll_divides=FLL_DIVIDES,
                       spur_divides=SPUR_DIVIDES, spur_fractions=SPUR_FRACTIONS):
    """The fractional mode's figures of a corner whose chip holds the DTC's delay table.

    The report lines carry no figures of the name = value form.
    """
    table = chip.dtc_delay_s
    exact = round(table_gain(table, chip.loop.f_ref_hz))
    off = round(exact * (1 + GAIN_OFF))
    report(f"fractional: G {exact} from the DTC table, {off} for a gain error of {GAIN_OFF:.1%}")

    runs = fll_cases(chip, exact, counts, tp_count, fll_divides, locked_cycles=locked_cycles)
    for divide, run in runs.items():
        codes = setting(chip, divide, counts, tp_count)
        report(f"fractional {divide:.6f}: band {codes['band']}, gain code {codes['gain_code']}, pump scale "
               f"{codes['pump_code']}, search from vmid, hand-off at {run.handoff} cycles of acquire after "
               f"{run.acquire_pulses} pulses, lock flag at {run.lock}, {run.settle_pulses} pulses in settle, "
               f"{run.blanked_flags} flags of blanked comparisons left out, "
               f"{run.qualified} qualified pulses over {run.locked_cycles} locked cycles, largest unblanked lag "
               f"{run.worst_lag_s * 1e12:.0f} ps against a locked zone of "
               f"{chip.loop.dead_zone_locked_s * 1e12:.0f} ps, "
               f"error {run.error_rms_s * 1e12:.2f} ps rms")
    handoff, handoff_at = worst_handoff(runs)
    qualified, qualified_at = worst_qualified(runs)

    spurs = {}
    for name, value in (("exact", exact), ("off", off)):
        sweep = spur_sweep(chip, table, value, counts, tp_count, spur_divides, spur_fractions)
        spurs[name] = worst_of(sweep)
        for n in spur_divides:
            level, divide = worst_of({key: item for key, item in sweep.items() if int(key) == n})
            report(f"fractional spur, G {name}: worst near N {n} at {divide:.6f}, {level:.1f} dBc at "
                   f"{sweep[divide][1] / 1e6:.3f} MHz")

    loops = fractional_bandwidths(chip, counts, tp_count, fll_divides)
    for divide, entry in loops.items():
        report(f"fractional {divide:.6f}: bandwidth {entry['bandwidth_mhz']:.2f} MHz, peaking "
               f"{entry['peaking_db']:.2f} dB at gain code {entry['gain_code']} in band {entry['band']}")
    report(f"fractional worst: hand-off {handoff} cycles at {handoff_at:.6f}, {qualified} qualified pulses at "
           f"{qualified_at:.6f}, spur {spurs['exact'][0]:.1f} dBc at {spurs['exact'][1]:.6f} with G exact and "
           f"{spurs['off'][0]:.1f} dBc at {spurs['off'][1]:.6f} with G off")
    bandwidths = [entry["bandwidth_mhz"] for entry in loops.values()]
    return {"frac_spur_dbc": spurs["exact"][0], "frac_spur_gain_off_dbc": spurs["off"][0],
            "frac_handoff_cycles": handoff, "frac_qualified_pulses": qualified,
            "frac_bandwidth_min_mhz": min(bandwidths), "frac_bandwidth_max_mhz": max(bandwidths),
            "frac_peaking_db": max(entry["peaking_db"] for entry in loops.values())}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.dtc", description="figures of a DTC design, or with "
                                     "--figures the fractional mode of one corner's chip figures")
    parser.add_argument("--range-ps", type=float, default=400.0)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--inl-ps", type=float, default=1.0, help="peak of a bow INL")
    parser.add_argument("--gain-error", type=float, default=0.01)
    parser.add_argument("--figures", help="JSON of one corner's chip figures")
    parser.add_argument("--process", choices=sorted(SECOND_CUT), help="the DTC's second design at this process")
    parser.add_argument("--locked-cycles", type=int, default=25000)
    options = parser.parse_args(arguments)
    if options.figures:
        if not options.process:
            parser.error("--figures needs --process")
        with open(options.figures) as handle:
            chip = chip_model.from_figures(json.load(handle))
        chip = replace(chip, dtc_delay_s=delay_table(second_cut(options.process)))
        figures = fractional_figures(chip, *counted(chip), locked_cycles=options.locked_cycles)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 0
    dtc = Dtc(options.range_ps * 1e-12, options.bits, options.inl_ps * 1e-12, options.gain_error)
    for line in design_lines(dtc):
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
