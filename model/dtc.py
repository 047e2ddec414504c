"""A digital-to-time converter ahead of the sampler, for a fractional divide N + alpha.

At reference edge k the ring has run k (N + alpha) turns, so its next rising zero crossing
lies u_k = (-k alpha mod 1) output periods after the edge. The DTC delays the reference by
u_k T_out, and the sampler sees the ring at its zero crossing at every edge. Whatever the
DTC gets wrong in that delay is a time error at the sampler, which the loop passes to the
output through H as it passes the reference's own phase.
"""

import argparse
import math
from dataclasses import dataclass, replace

import numpy as np

from model import gain, noise
from model.params import nominal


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


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.dtc", description="figures of a DTC design")
    parser.add_argument("--range-ps", type=float, default=400.0)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--inl-ps", type=float, default=1.0, help="peak of a bow INL")
    parser.add_argument("--gain-error", type=float, default=0.01)
    options = parser.parse_args(arguments)
    dtc = Dtc(options.range_ps * 1e-12, options.bits, options.inl_ps * 1e-12, options.gain_error)
    for line in design_lines(dtc):
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
