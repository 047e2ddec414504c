from dataclasses import dataclass, fields, replace

import numpy as np

DIVIDES = (12, 14, 16, 18, 20)


@dataclass(frozen=True)
class LoopParams:
    """Loop gains and timing at one corner, SI units."""

    # sampling detector and gm
    kpd_v: float = 0.2
    gm_s: float = 25e-6
    tp_s: float = 0.5e-9
    pulse_delay_s: float = 60e-12  # sampler window closed by then
    sampler_offset_s: float = 0.0

    # filter
    r1_ohm: float = 10e3
    c1_f: float = 60e-12
    c2_f: float = 0.5e-12

    # ring
    kvco_hz_per_v: float = 1e9
    vmid_v: float = 0.375
    band_table_hz: tuple = ()
    band_vctrl_v: tuple = (0.2, 0.375, 0.55)

    # divide and reference
    f_ref_hz: float = 250e6
    n: int = 16

    # frequency-locked helper
    icp_a: float = 50e-6
    boost_ratio: float = 4.0
    dead_zone_acquire_s: float = 60e-12  # above the pfd reset overlap
    dead_zone_locked_s: float = 470e-12
    min_pulse_s: float = 5e-12  # narrower qualified pulses never switch the pump
    pfd_overlap_s: float = 0.0  # both pfd outputs high while the reset clears

    # measured detector, (phase rad, held volts) over one ring cycle; empty gives kpd_v * sin(phase)
    detector: tuple = ()

    def __post_init__(self):
        positive = ("kpd_v", "gm_s", "tp_s", "r1_ohm", "c1_f", "c2_f", "kvco_hz_per_v",
                    "f_ref_hz", "icp_a")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("pulse_delay_s", "sampler_offset_s", "boost_ratio", "dead_zone_acquire_s",
                     "dead_zone_locked_s", "min_pulse_s", "pfd_overlap_s"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value!r}")
        if self.dead_zone_acquire_s <= self.pfd_overlap_s:
            raise ValueError("the acquire zone must exceed the pfd reset overlap, or the pump fires at zero error")
        if self.n not in DIVIDES:
            raise ValueError(f"n must be one of {DIVIDES}, not {self.n!r}")
        if self.pulse_delay_s < self.sampler_offset_s:
            raise ValueError("the gm pulse must start after the sampler opens")
        if self.pulse_delay_s + self.tp_s >= self.t_ref:
            raise ValueError("the gm pulse must end inside the reference cycle")
        if self.detector:
            table = np.asarray(self.detector, dtype=float)
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 4 or not np.all(np.isfinite(table)):
                raise ValueError("the detector must be four or more finite (phase, volts) pairs")
            if np.any(np.diff(table[:, 0]) <= 0) or table[-1, 0] - table[0, 0] >= 2 * np.pi:
                raise ValueError("the detector's phases must increase within one cycle")
        if self.band_table_hz:
            table = np.asarray(self.band_table_hz, dtype=float)
            if table.ndim != 2 or table.shape[1] != len(self.band_vctrl_v) or not np.all(np.isfinite(table)):
                raise ValueError(f"band table must be [bands, {len(self.band_vctrl_v)}] finite values")

    @property
    def t_ref(self):
        return 1 / self.f_ref_hz

    @property
    def f_out(self):
        return self.n * self.f_ref_hz

    @property
    def c_total(self):
        return self.c1_f + self.c2_f

    @property
    def charge_gain(self):
        """Average detector current per radian of ring phase (A/rad)."""
        return self.kpd_v * self.gm_s * self.tp_s / self.t_ref

    def band_centre(self, band):
        """Middle tuning point of a band and its frequency."""
        middle = len(self.band_vctrl_v) // 2
        return self.band_vctrl_v[middle], self.band_table_hz[band][middle]

    def ring_frequency(self, vctrl, band=None):
        """Ring frequency, linear in vctrl about the band's middle point."""
        if band is None or not self.band_table_hz:
            return self.f_out + self.kvco_hz_per_v * (vctrl - self.vmid_v)
        vctrl_mid, frequency_mid = self.band_centre(band)
        return frequency_mid + self.kvco_hz_per_v * (vctrl - vctrl_mid)

    def v_lock(self, band=None):
        """Control voltage at which the ring runs at n * f_ref."""
        if band is None or not self.band_table_hz:
            return self.vmid_v
        vctrl_mid, frequency_mid = self.band_centre(band)
        return vctrl_mid + (self.f_out - frequency_mid) / self.kvco_hz_per_v

    def with_divide(self, n):
        return replace(self, n=n)


def nominal():
    return LoopParams()


SCALED_BY_R = ("r1_ohm",)
SCALED_BY_C = ("c1_f", "c2_f")


def from_blocks(figures, base=None):
    """Parameters from block-bench figures keyed by field name.

    rfactor and cfactor scale the nominal R1, C1 and C2 unless the figures
    give those directly.
    """
    if figures is None:
        raise ValueError("block figures are missing")
    base = nominal() if base is None else base
    names = {item.name for item in fields(LoopParams)}
    unknown = set(figures) - names - {"rfactor", "cfactor"}
    if unknown:
        raise ValueError(f"unknown block figures: {sorted(unknown)}")

    values = {}
    for name in SCALED_BY_R:
        values[name] = getattr(base, name) * float(figures.get("rfactor", 1.0))
    for name in SCALED_BY_C:
        values[name] = getattr(base, name) * float(figures.get("cfactor", 1.0))
    for name, value in figures.items():
        if name in ("rfactor", "cfactor"):
            continue
        if name in ("band_table_hz", "detector"):
            values[name] = tuple(tuple(float(item) for item in row) for row in value)
        elif name == "band_vctrl_v":
            values[name] = tuple(float(item) for item in value)
        elif name == "n":
            values[name] = int(value)
        else:
            values[name] = float(value)
    return replace(base, **values)
