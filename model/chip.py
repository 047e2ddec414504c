"""The analog side of the IP stepped once per reference cycle, for the control logic to close around.

The ring's phase is its lag behind (N + alpha) * f_ref in ring radians, as in
model.loop. Within a cycle the ring is linearised about the control voltage at
the cycle's start, and the filter (C2 at vctrl, R1, C1, with the preset
switches when they are on) is integrated exactly over each stretch of constant
current.

gm sees the held I difference as the ring's amplitude times the sine of its
phase, with a third harmonic that gives the loop gain at lock measured on the
top level's blocks (lock_gain_ratio, which also carries the ring's gain at the
lock point over the band table's chord). The window sees the plain sine.

At a fractional divide the logic gives the divide word, the DTC code, the
counter's modulus and the blanking of the pump every cycle (model.fraction).
The DTC delays the edge into the sampler, the pulser and the PFD, so the
sampler sees the ring against an ideal N + alpha ring at the delayed edge, and
the divided edge counts 2 M or 2 (M + 1) ring cycles. The blank stops both
pump legs, while the PFD still raises its flag, as the pump bench shows.
"""

from bisect import bisect_left
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from model.fraction import CODE_OFFSET, FRACTION_BITS, FractionPath, divide_value, divide_word, split_word
from model.loop import fold_lag, propagator
from model.params import DIVIDES, LoopParams, from_blocks

LEVEL_CODES = 16
LEVEL_MID = 8
LEVEL_HIGH = 12  # the gain count's two levels, vmid +- 0.1 V
LEVEL_LOW = 4
LEVEL_STEP_V = 0.025
PUMP_CODES = 16
PUMP_UNIT_A = 6e-6


@dataclass(frozen=True)
class ChipParams:
    """Block figures of one corner that the loop and the logic see, SI units."""

    loop: LoopParams
    band_table_hz: tuple  # [band][point] at band_vctrl_v
    quadrature_sign: int  # sign of the held Q difference at the stable crossing of I, from the osc bench
    near_quadrature_sign: int  # sign of the held Q difference with which the window can raise near
    amplitude_v: tuple = ()  # [band][point]; empty takes loop.kpd_v everywhere
    lock_gain_ratio: tuple = ()  # at each of DIVIDES, the loop gain at lock measured over the model's; empty is 1
    band_vctrl_v: tuple = (0.2, 0.375, 0.55)
    gm_full_s: tuple = ()  # full-scale gm at band_vctrl_v; empty takes 8/(1+7) * loop.gm_s
    vdd_v: float = 0.7
    vmid_v: float = 0.375
    level_v: tuple = ()  # preset level at each code; empty steps LEVEL_STEP_V about vmid_v
    preset_ohm: float = 500.0
    pump_a: tuple = ()  # FLL pump current at each scale code; empty takes (1 + code) * PUMP_UNIT_A
    leak_ctrl_a: float = 0.0  # idle pump and filter switches into vctrl, positive raises it
    leak_c1_a: float = 0.0  # idle pump and filter switches into C1
    vctrl_span_v: tuple = (0.05, 0.65)  # the pump and the tail leave no swing past these
    near_window_v: float = 0.104  # at N = 16; the threshold follows the modulus
    near_offset_v: float = 0.0
    tp_timer_s: float = 640e-9  # pulse-width timer, 1280 times the pulser's Tp
    release_lag_s: float = 1.0e-9  # first divided edge after rstn rises, against the reference
    jitter_s: float = 0.0  # rms at the sampling instant
    divider_limit_hz: float = float("inf")  # the divider drops alternate edges above this
    dead_gm: bool = False
    dtc_delay_s: tuple = ()  # DTC delay of every code; the fractional mode needs it

    def __post_init__(self):
        table = np.asarray(self.band_table_hz, dtype=float)
        if table.ndim != 2 or table.shape[1] != len(self.band_vctrl_v) or table.shape[0] < 2:
            raise ValueError(f"band table must be [bands, {len(self.band_vctrl_v)}], not {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("band table holds a frequency that is not a positive number")
        if np.any(np.diff(table, axis=1) <= 0):
            raise ValueError("a band's frequency does not rise with vctrl")
        if self.amplitude_v and np.asarray(self.amplitude_v).shape != table.shape:
            raise ValueError("amplitude table must match the band table")
        if self.gm_full_s and len(self.gm_full_s) != len(self.band_vctrl_v):
            raise ValueError("full-scale gm needs one value at each tuning point")
        if self.level_v and (len(self.level_v) != LEVEL_CODES or np.any(np.diff(self.level_v) <= 0)):
            raise ValueError(f"level_v must hold {LEVEL_CODES} rising levels")
        if self.pump_a and (len(self.pump_a) != PUMP_CODES or min(self.pump_a) <= 0):
            raise ValueError(f"pump_a must hold {PUMP_CODES} positive currents")
        for name in ("leak_ctrl_a", "leak_c1_a"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be a number")
        if self.lock_gain_ratio and (len(self.lock_gain_ratio) != len(DIVIDES)
                                     or not all(0.5 <= value <= 2.5 for value in self.lock_gain_ratio)):
            raise ValueError(f"lock_gain_ratio must hold {len(DIVIDES)} ratios from 0.5 to 2.5")
        for name in ("vdd_v", "vmid_v", "preset_ohm", "near_window_v", "tp_timer_s"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("quadrature_sign", "near_quadrature_sign"):
            if getattr(self, name) not in (-1, 1):
                raise ValueError(f"{name} must be +1 or -1, not {getattr(self, name)!r}")
        if self.jitter_s < 0:
            raise ValueError("jitter_s must not be negative")
        if self.dtc_delay_s:
            delays = np.asarray(self.dtc_delay_s, dtype=float)
            if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)) or delays[-1] <= delays[0]:
                raise ValueError("the DTC table must hold two or more finite delays, the last above the first")

    @property
    def bands(self):
        return len(self.band_table_hz)

    def scaled(self, factors):
        """The same chip with every band faster by its factor (one number, or one a band)."""
        factors = np.broadcast_to(np.asarray(factors, dtype=float), (self.bands,))
        table = np.asarray(self.band_table_hz) * factors[:, None]
        return replace(self, band_table_hz=tuple(tuple(row) for row in table))

    def frequency(self, band, vctrl):
        """Ring frequency and its slope at vctrl, linear between the tuning points.

        Past the outer points the end segment's slope holds, and vctrl itself
        cannot leave vctrl_span_v.
        """
        points = self.band_vctrl_v
        row = self.band_table_hz[band]
        vctrl = min(max(vctrl, self.vctrl_span_v[0]), self.vctrl_span_v[1])
        segment = min(max(bisect_left(points, vctrl) - 1, 0), len(points) - 2)
        slope = (row[segment + 1] - row[segment]) / (points[segment + 1] - points[segment])
        return row[segment] + slope * (vctrl - points[segment]), slope

    def amplitude(self, band, vctrl):
        if not self.amplitude_v:
            return self.loop.kpd_v
        return float(np.interp(vctrl, self.band_vctrl_v, self.amplitude_v[band]))

    def gain_ratio(self, divide):
        """Loop gain at lock measured on the top level over the model's, between the integer divides."""
        if not self.lock_gain_ratio:
            return 1.0
        return float(np.interp(divide, DIVIDES, self.lock_gain_ratio))

    def detector_gain(self, band, vctrl, divide):
        """Held volts a radian at the stable crossing that give the measured loop gain with the band's K_VCO."""
        return self.gain_ratio(divide) * self.amplitude(band, vctrl)

    def detector(self, band, vctrl, divide, phase):
        """gm's charge characteristic in held volts: the ring's fundamental, with the third harmonic that gives
        it the measured loop gain at the stable crossing."""
        harmonic = (self.gain_ratio(divide) - 1) / 3
        return self.amplitude(band, vctrl) * (np.sin(phase) + harmonic * np.sin(3 * phase))

    def gm(self, code, vctrl):
        """gm of trim code c, (1 + c)/8 of full scale."""
        if self.dead_gm:
            return 0.0
        full = (float(np.interp(vctrl, self.band_vctrl_v, self.gm_full_s)) if self.gm_full_s
                else self.loop.gm_s)
        return full * (1 + code) / 8

    def level(self, code):
        if code not in range(LEVEL_CODES):
            raise ValueError(f"preset level code must be 0 to {LEVEL_CODES - 1}, not {code!r}")
        if self.level_v:
            return float(self.level_v[code])
        return self.vmid_v + (code - LEVEL_MID) * LEVEL_STEP_V

    def pump(self, code):
        """FLL pump current at scale code; the boost is loop.boost_ratio times this."""
        if code not in range(PUMP_CODES):
            raise ValueError(f"pump scale code must be 0 to {PUMP_CODES - 1}, not {code!r}")
        if self.pump_a:
            return float(self.pump_a[code])
        return (1 + code) * PUMP_UNIT_A

    def dtc_delay(self, code):
        """DTC delay of a code beyond that of code 0."""
        if not self.dtc_delay_s:
            raise ValueError("the fractional mode needs the DTC's delay table")
        if isinstance(code, bool) or code not in range(len(self.dtc_delay_s)):
            raise ValueError(f"DTC code must be 0 to {len(self.dtc_delay_s) - 1}, not {code!r}")
        return self.dtc_delay_s[code] - self.dtc_delay_s[0]


@dataclass
class Controls:
    """Outputs of the control logic for one reference cycle."""

    band: int = 0
    m: int = 8
    g: int = 0
    pl: int = LEVEL_MID
    ps: int = 0
    preset: bool = False
    vco_en: bool = False
    rstn: bool = False
    fll_en: bool = False
    dz_sel: bool = False
    boost_en: bool = False
    pull: bool = False
    kick: bool = False
    ss_en: bool = False
    tp_run: bool = False
    word: int = 0  # divide register of N + alpha, as model.fraction reads it; 0 keeps the integer divide 2 m
    code: int = 0  # DTC code at this cycle's reference edge
    blank: bool = False  # both pump legs off: the divided edge lags the DTC's edge by one ring period


@dataclass
class Observation:
    """What the logic and the bench see after one reference cycle."""

    ring_hz: float  # 0 with the ring off
    dclk_hz: float  # ring / 2, or ring / 4 where the divider drops edges
    near: bool
    up: bool
    down: bool
    tp_trip: bool
    error_s: float  # true phase error from the sampling zero crossing, nan with the ring off
    v_ctrl: float
    v_c1: float
    turns: float = 0.0  # ring cycles over the reference cycle
    pfd_lag_s: float = 0.0  # divided edge behind the PFD's reference edge, blanked or not


@dataclass
class ChipState:
    v_ctrl: float = 0.0
    v_c1: float = 0.0
    phase: float = 0.0
    lag_s: float = 0.0  # divided edge behind the reference edge
    divider_running: bool = False
    tp_elapsed_s: float = 0.0
    ideal: int = 0  # fractional turns of an ideal N + alpha ring at this edge, in 2^-FRACTION_BITS


class _Filter:
    """The filter and a ring gain, as model.loop.propagator reads them."""

    def __init__(self, loop, kvco):
        self.r1_ohm, self.c1_f, self.c2_f = loop.r1_ohm, loop.c1_f, loop.c2_f
        self.kvco_hz_per_v = kvco


def filter_matrix(params, kvco, preset):
    """d/dt of (v_ctrl, v_c1, phase, i_ctrl, i_c1, level, drift)."""
    loop = params.loop
    r1, c1, c2 = loop.r1_ohm, loop.c1_f, loop.c2_f
    # preset is (vctrl's switch, C1's switch), or one flag for both
    on_ctrl, on_c1 = (preset, preset) if isinstance(preset, bool) else preset
    g_ctrl = 1 / params.preset_ohm if on_ctrl else 0.0
    g_c1 = 1 / params.preset_ohm if on_c1 else 0.0
    matrix = np.zeros((7, 7))
    matrix[0, :] = [-(1 / r1 + g_ctrl) / c2, 1 / (r1 * c2), 0, 1 / c2, 0, g_ctrl / c2, 0]
    matrix[1, :] = [1 / (r1 * c1), -(1 / r1 + g_c1) / c1, 0, 0, 1 / c1, g_c1 / c1, 0]
    matrix[2, 0] = -2 * np.pi * kvco
    matrix[2, 6] = 1.0
    return matrix


class Chip:
    """Ring, filter, sampling detector, gm, FLL, counter, window comparator and pulse-width timer."""

    def __init__(self, params, n=16, seed=1):
        if n not in DIVIDES:
            raise ValueError(f"n must be one of {DIVIDES}, not {n!r}")
        self.params = params
        self.state = ChipState()
        self.n = n
        self.random = np.random.default_rng(seed)
        self._cache = {}
        self._word = None

    @property
    def t_ref(self):
        return self.params.loop.t_ref

    def propagate(self, x, duration, kvco, preset):
        """x = (v_ctrl, v_c1, phase, i_ctrl, i_c1, level, drift) after duration.

        Without the preset the closed form of model.loop serves, about the
        voltage v_ref at which the linearised ring runs at N * f_ref.
        """
        closed = kvco > 0 and not any(preset if isinstance(preset, tuple) else (preset,))
        key = (duration, kvco, preset)
        step = self._cache.get(key)
        if step is None:
            step = (propagator(_Filter(self.params.loop, kvco), duration) if closed
                    else expm(filter_matrix(self.params, kvco, preset) * duration))
            if len(self._cache) > 4096:
                self._cache.clear()
            self._cache[key] = step
        if closed:
            v_ref = x[6] / (2 * np.pi * kvco)
            shifted = step @ np.array([x[0] - v_ref, x[1] - v_ref, x[2], x[3], x[4]])
            return np.array([shifted[0] + v_ref, shifted[1] + v_ref, shifted[2], x[3], x[4], x[5], x[6]])
        return step @ x

    def release_divider(self):
        self.state.divider_running = True
        self.state.lag_s = self.params.release_lag_s

    def pfd_lag(self):
        """Lag as the tri-state PFD sees it."""
        return fold_lag(self.state.lag_s, self.t_ref)

    def step(self, controls):
        params, loop, state = self.params, self.params.loop, self.state
        fractional = bool(controls.word)
        if fractional:
            if self._word is None or self._word[0] != controls.word:
                self._word = (controls.word, divide_value(controls.word), split_word(controls.word)[1])
            self.n = self._word[1]
        # the modulus only matters once the counter runs
        if controls.rstn and controls.vco_en:
            m = int(controls.m)
            if fractional:
                if 2 * m not in range(int(self.n) - 1, int(self.n) + 3):
                    raise ValueError(f"modulus {m} does not serve N + alpha = {self.n}")
            elif 2 * m not in DIVIDES:
                raise ValueError(f"modulus {m} gives no valid divide")
            else:
                self.n = 2 * m
        f_out = self.n * loop.f_ref_hz
        count = 2 * int(controls.m) if fractional else self.n

        # the DTC delays the edge into the sampler, the pulser, the window and the PFD
        delay = params.dtc_delay(controls.code) if fractional else 0.0
        ideal = state.ideal / 2 ** FRACTION_BITS if fractional else 0.0

        # counter reset
        if not controls.rstn or not controls.vco_en:
            state.divider_running = False
        elif not state.divider_running:
            self.release_divider()

        # ring
        running = bool(controls.vco_en)
        v_start = state.v_ctrl
        if running:
            ring_hz, kvco = params.frequency(controls.band, v_start)
        else:
            ring_hz, kvco = 0.0, 0.0

        # frequency loop
        up = down = False
        width = 0.0
        lag = fold_lag(state.lag_s - delay, self.t_ref) if fractional else self.pfd_lag()
        if state.divider_running:
            zone = loop.dead_zone_locked_s if controls.dz_sel else loop.dead_zone_acquire_s
            excess = abs(lag) - zone
            if excess >= loop.min_pulse_s:
                up, down = lag > 0, lag < 0
                width = min(excess, self.t_ref / 2) if controls.fll_en and not controls.blank else 0.0
        direction = 1.0 if up else -1.0
        icp = params.pump(controls.ps)
        i_cp = direction * icp
        i_boost = direction * loop.boost_ratio * icp if controls.boost_en and not controls.dz_sel else 0.0

        # filter and ring over the cycle; pull opens vctrl's preset switch alone
        noise = self.random.normal(0.0, 2 * np.pi * f_out * params.jitter_s) if params.jitter_s else 0.0
        amplitude = params.amplitude(controls.band, v_start) if running else 0.0
        switches = (bool(controls.preset and not controls.pull), bool(controls.preset))
        level = params.level(controls.pl)
        drift = 2 * np.pi * (kvco * v_start - (ring_hz - f_out)) if running else 2 * np.pi * f_out
        x = np.array([state.v_ctrl, state.v_c1, 0.0, 0.0, 0.0, level, drift])
        pump_stop = delay + width
        pulse_start = delay + loop.pulse_delay_s - loop.sampler_offset_s
        pulse_stop = pulse_start + loop.tp_s
        # the kick gates the pump's up legs with the gm pulse, so it is one pulse width of up current into vctrl
        kick_stop = pulse_stop if controls.kick and controls.fll_en and running else pulse_start
        marks = sorted({0.0, delay, pump_stop, pulse_start, pulse_stop, kick_stop, self.t_ref})
        sampled = quadrature = i_gm = None
        for begin, end in zip(marks[:-1], marks[1:]):
            # sampling detector and window comparator at the delayed edge
            # the Q sample's sign tells the stable zero crossing from the unstable one half a ring period
            # away, where the I sample is small as well
            if sampled is None and begin >= delay:
                phase = state.phase + x[2] - 2 * np.pi * (ideal + f_out * delay) + noise
                sampled = amplitude * np.sin(phase)
                quadrature = params.quadrature_sign * amplitude * np.cos(phase)
                charged = params.detector(controls.band, v_start, self.n, phase) if running else 0.0
                i_gm = params.gm(controls.g, v_start) * charged if controls.ss_en and running else 0.0
            if end <= begin:
                continue
            in_pulse = pulse_start <= begin < pulse_stop
            in_pump = delay <= begin < pump_stop
            in_kick = pulse_start <= begin < kick_stop
            x[3] = ((i_gm if in_pulse else 0.0) + (i_cp if in_pump else params.leak_ctrl_a)
                    + (icp if in_kick else 0.0))
            x[4] = i_boost if in_pump else params.leak_c1_a
            x = self.propagate(x, end - begin, kvco, switches)
        window = params.near_window_v * self.n / 16
        near = (running and abs(sampled - params.near_offset_v) < window
                and quadrature * params.near_quadrature_sign > 0)
        state.v_ctrl = float(min(max(x[0], params.vctrl_span_v[0]), params.vctrl_span_v[1]))
        state.v_c1 = float(min(max(x[1], 0.0), params.vdd_v))
        advance = x[2] if running else 0.0
        state.phase += advance
        state.ideal = (state.ideal + self._word[2]) % 2 ** FRACTION_BITS if fractional else 0

        # divided edge: each lost ring cycle delays it by one output period
        turns = self.n - advance / (2 * np.pi) if running else 0.0
        if state.divider_running and running:
            state.lag_s += self.t_ref * (count / turns - 1) if turns > 0 else self.t_ref
            state.lag_s = self.pfd_lag()

        # pulse-width timer
        state.tp_elapsed_s = state.tp_elapsed_s + self.t_ref if controls.tp_run else 0.0

        divider = 4 if ring_hz > params.divider_limit_hz else 2
        error = (np.angle(np.exp(1j * state.phase)) / (2 * np.pi * f_out)) if running else float("nan")
        # the kick shows on the up flag as well, with the pump enabled or not
        return Observation(ring_hz=ring_hz, dclk_hz=ring_hz / divider, near=bool(near), up=up or controls.kick,
                           down=down,
                           tp_trip=state.tp_elapsed_s >= params.tp_timer_s, error_s=float(error),
                           v_ctrl=state.v_ctrl, v_c1=state.v_c1, turns=float(turns), pfd_lag_s=float(lag))

    def lose_reference(self):
        """The reference stops: the loop is open and the ring's phase is lost."""
        self.state.phase = self.random.uniform(-np.pi, np.pi)
        self.state.lag_s = self.random.uniform(-self.t_ref / 2, self.t_ref / 2)


TIMER_RATIO = 1280
CHIP_FIELDS = ("band_table_hz", "amplitude_v", "lock_gain_ratio", "band_vctrl_v", "gm_full_s", "vdd_v", "vmid_v",
               "level_v", "preset_ohm", "pump_a", "leak_ctrl_a", "leak_c1_a", "vctrl_span_v", "near_window_v", "near_offset_v",
               "quadrature_sign", "near_quadrature_sign",
               "tp_timer_s", "release_lag_s", "jitter_s", "divider_limit_hz", "dead_gm", "dtc_delay_s")


def from_figures(figures):
    """ChipParams from a dict of block figures: LoopParams fields (with rfactor and
    cfactor) and ChipParams fields. The timer takes TIMER_RATIO times tp_s unless given."""
    if not isinstance(figures, dict):
        raise ValueError("chip figures must be a mapping")
    chip = {key: figures[key] for key in CHIP_FIELDS if key in figures}
    loop = from_blocks({key: value for key, value in figures.items() if key not in CHIP_FIELDS})
    for key in ("band_table_hz", "quadrature_sign", "near_quadrature_sign"):
        if key not in chip:
            raise ValueError(f"chip figures hold no {key}")
    for key in ("band_table_hz", "amplitude_v"):
        if key in chip:
            chip[key] = tuple(tuple(float(item) for item in row) for row in chip[key])
    for key in ("band_vctrl_v", "gm_full_s", "vctrl_span_v", "level_v", "pump_a", "dtc_delay_s", "lock_gain_ratio"):
        if key in chip:
            chip[key] = tuple(float(item) for item in chip[key])
    chip.setdefault("tp_timer_s", TIMER_RATIO * loop.tp_s)
    return ChipParams(loop=loop, **chip)


# the sequencer's parameters in rtl/ that the fractional runs follow
ACQUIRE_TIMEOUT = 500
PRESET_SETTLE = 36
SEARCH_HOLD = 10
BAND_GAP = 3
BOOST_HOLD = 24
HANDOFF_QUIET = 1
LOCK_CYCLES = 256
SETTLE_TIMEOUT = 512
STEADY_CYCLES = 16
WINDOW_CYCLES = 16
SHORT_WINDOW_CYCLES = 8
WINDOWS = 4
# both counts saturate: quiet at the top of HANDOFF_QUIET's width, steady at 31
QUIET_TOP = (1 << HANDOFF_QUIET.bit_length()) - 1
STEADY_TOP = 31
# the fraction path's first step leaves its pipeline this many cycles after the path starts
PATH_CYCLES = 23
# the pulse catcher shows the flag of a comparison to the counts that set the controls this many
# comparisons on, and the sequencer delays the blank to match
FLAG_LATENCY = 3
SCAN_DIVIDE = 20
# the chooser takes its start and target in two cycles, reads the usable bands one a cycle and
# gives its result a cycle later
CHOOSE_CYCLES = 4


def fraction_controls(path):
    """(modulus, code, blank) of each cycle from a FractionPath.

    The path's step gives the modulus that counts to the next edge and the
    code and lag of that next edge, which the logic registers, so each edge
    takes the code and lag of the step before.
    """
    code, lag = CODE_OFFSET, False
    while True:
        cycle = path.step()
        yield cycle.modulus, code, lag
        code, lag = cycle.code, cycle.lag


def blanking_divide(divide):
    """True for every divide other than an even integer, whose pump the logic blanks in half the cycles."""
    n, alpha = split_word(divide_word(divide))
    return bool(alpha) or n % 2 == 1


def even_divide(divide):
    """The even divide whose codes the logic takes as it enters preset or search: the nearest, the higher at an odd N."""
    n, alpha = split_word(divide_word(divide))
    return 12 + 2 * (((n << FRACTION_BITS | alpha) - (11 << FRACTION_BITS)) >> (FRACTION_BITS + 1))


def code_divide(divide, band, stored_bands):
    """The even divide whose gain and pump codes the logic takes once its search has chosen band at N + alpha.

    A divide other than an even integer takes the nearest even divide whose stored band (stored_bands, keyed by
    the even divides) is band, the higher one on a tie, because its codes were counted on that band. Where no
    even divide holds band it keeps the nearest even divide. An even integer divide keeps its own.
    """
    if sorted(stored_bands) != list(DIVIDES):
        raise ValueError(f"stored bands must be given for {DIVIDES}, not {sorted(stored_bands)}")
    bands = list(stored_bands.values()) + [band]
    if any(isinstance(item, bool) or not isinstance(item, (int, np.integer)) or not 0 <= item < 16
           for item in bands):
        raise ValueError(f"a band must be an integer from 0 to 15, not one of {bands}")
    nearest = even_divide(divide)
    if not blanking_divide(divide):
        return nearest
    n, alpha = split_word(divide_word(divide))
    word = n << FRACTION_BITS | alpha
    holders = [even for even in DIVIDES if stored_bands[even] == band]
    if not holders:
        return nearest
    return min(holders, key=lambda even: (abs((even << FRACTION_BITS) - word), -even))


def usable_top(params):
    """Highest usable band of the calibration: the first whose short count at vmid exceeds N = 20's target."""
    limit = SHORT_WINDOW_CYCLES / 2 * SCAN_DIVIDE
    for band in range(params.bands):
        if params.frequency(band, params.vmid_v)[0] / 2 * SHORT_WINDOW_CYCLES * params.loop.t_ref > limit:
            return band
    return params.bands - 1


def search_cycles(params, band, divide):
    """Cycles from the entry to search to the entry to acquire, when the search ends in band.

    The fresh window waits PRESET_SETTLE cycles, the chooser reads the bands up to the highest usable one,
    and the chosen band's window is followed by its neighbour's unless the count points past the table's end.
    """
    top = usable_top(params)
    count = params.frequency(band, params.vmid_v)[0] / 2 * SHORT_WINDOW_CYCLES * params.loop.t_ref
    alone = (count < SHORT_WINDOW_CYCLES / 2 * divide and band == top) or (count >= SHORT_WINDOW_CYCLES / 2 * divide
                                                                          and band == 0)
    windows = 1 if alone else 2
    return PRESET_SETTLE + SHORT_WINDOW_CYCLES + CHOOSE_CYCLES + top + windows * (BAND_GAP + SHORT_WINDOW_CYCLES)


def flag_counts(steady, quiet, last, up, down, blanked):
    """The steady and quiet counts and the last polarity (up, down) after the flags of one comparison;
    the flags of a blanked comparison are left out and the counts hold."""
    if blanked:
        return steady, quiet, last
    change = (up and down) or (up and last[1]) or (down and last[0])
    steady = 0 if change else min(steady + 1, STEADY_TOP)
    quiet = 0 if up or down else min(quiet + 1, QUIET_TOP)
    return steady, quiet, (up, down) if up or down else last


@dataclass
class FractionalRun:
    """Hand-off and lock of one fractional divide; cycles count from the entry to acquire."""

    divide: float
    handoff: int = None  # None: no hand-off inside ACQUIRE_TIMEOUT
    lock: int = None  # near held for LOCK_CYCLES after the hand-off
    acquire_pulses: int = 0  # pump pulses up to the hand-off
    settle_pulses: int = 0  # pump pulses from the hand-off to the lock flag
    qualified: int = 0  # pump pulses over the locked span
    blanked_flags: int = 0  # flags of blanked comparisons up to the lock flag, which the logic leaves out
    locked_cycles: int = 0
    worst_lag_s: float = 0.0  # largest PFD lag of an unblanked locked cycle
    error_rms_s: float = 0.0  # the ring's time error about its mean over the locked span


def fractional_run(params, divide, gain, band, gain_code, pump_code, locked_cycles=25000, seed=1, blanking=True):
    """Search, acquire and lock at a divide other than an even integer, the logic's sequence written out per cycle.

    Such a divide has no predicted level, so the sequencer searches from vmid: the preset holds vctrl and C1
    at vmid, the counter is released after SEARCH_HOLD cycles, and the fraction path starts with the search.
    The ring runs in band through the whole search. Acquire starts with the pump and the boost on. The
    hand-off follows the sequencer: every window of WINDOW_CYCLES cycles counts dclk's rising edges, and the
    hand-off needs the last window and the sum of the last WINDOWS within one count of (N + alpha) f_ref
    times their span, STEADY_CYCLES cycles without a change of flag polarity and HANDOFF_QUIET cycles
    without a pulse. A flag reaches these counts FLAG_LATENCY comparisons late, and the flag of a blanked
    comparison is left out, so that both counts hold through its cycle. The gm check's kicks in settle are
    left out. The lock flag rises once near has held for LOCK_CYCLES cycles, and the pump pulses are
    counted over locked_cycles cycles from there. Without blanking the pump sees the lag of every cycle.
    """
    if locked_cycles < 1:
        raise ValueError("locked_cycles must be at least 1")
    word = divide_word(divide)
    n, _ = split_word(word)
    divide = divide_value(word)
    if not blanking_divide(divide):
        raise ValueError(f"{divide} is an even integer divide, which the logic presets without blanking")
    chip = Chip(params, n=2 * (n // 2), seed=seed)
    base = Controls(band=band, m=n // 2, g=gain_code, pl=LEVEL_MID, ps=pump_code, vco_en=True, word=word)
    run = FractionalRun(divide=divide)
    path = fraction_controls(FractionPath(word, gain))
    started = 0

    def fraction(controls):
        nonlocal started
        started += 1
        if started > PATH_CYCLES:
            controls.m, controls.code, controls.blank = next(path)
            controls.blank = controls.blank and blanking
        return controls

    # search
    chip.state.v_ctrl = chip.state.v_c1 = params.level(LEVEL_MID)
    flags = []
    released = 0
    for timer in range(search_cycles(params, band, divide)):
        controls = fraction(replace(base, preset=True, rstn=timer >= SEARCH_HOLD))
        observation = chip.step(controls)
        flags.append((observation.up, observation.down, controls.blank))
        released = min(released + 1, BOOST_HOLD) if controls.rstn else 0
    if released < BOOST_HOLD:
        raise ValueError("the search ends before the boost's hold has passed")

    # acquire
    target = WINDOW_CYCLES * divide / 2
    turns = 0.0
    counts = []
    window_start = 0
    count_ok = False
    steady = quiet = 0
    last = (False, False)
    for timer in range(ACQUIRE_TIMEOUT):
        controls = fraction(replace(base, rstn=True, fll_en=True, boost_en=True))
        observation = chip.step(controls)
        flags.append((observation.up, observation.down, controls.blank))
        run.acquire_pulses += int((observation.up or observation.down) and not controls.blank)
        run.blanked_flags += int((observation.up or observation.down) and controls.blank)
        turns += observation.turns

        # flag polarity and silence
        steady, quiet, last = flag_counts(steady, quiet, last, *flags[-1 - FLAG_LATENCY])

        # counts
        if (timer + 1) % WINDOW_CYCLES == 0:
            edges = int(turns // 2)
            counts.append(edges - window_start)
            window_start = edges
            count_ok = (len(counts) >= WINDOWS and abs(counts[-1] - target) <= 1
                        and abs(sum(counts[-WINDOWS:]) - WINDOWS * target) <= 1)
        if count_ok and steady >= STEADY_CYCLES and quiet >= HANDOFF_QUIET:
            run.handoff = timer + 1
            break
    if run.handoff is None:
        return run

    # settle and lock
    near_run = 0
    total = squares = 0.0
    cycle = run.handoff
    while run.locked_cycles < locked_cycles:
        controls = fraction(replace(base, rstn=True, fll_en=True, dz_sel=True, ss_en=True))
        observation = chip.step(controls)
        cycle += 1
        flag = observation.up or observation.down
        pulse = flag and not controls.blank
        if run.lock is None:
            run.settle_pulses += int(pulse)
            run.blanked_flags += int(flag and controls.blank)
            near_run = near_run + 1 if observation.near else 0
            if near_run >= LOCK_CYCLES:
                run.lock = cycle
            elif cycle - run.handoff >= SETTLE_TIMEOUT + LOCK_CYCLES:
                break
            continue
        run.locked_cycles += 1
        run.qualified += int(pulse)
        total += observation.error_s
        squares += observation.error_s ** 2
        if not controls.blank:
            run.worst_lag_s = max(run.worst_lag_s, abs(observation.pfd_lag_s))
    if run.locked_cycles:
        run.error_rms_s = float(np.sqrt(max(squares / run.locked_cycles - (total / run.locked_cycles) ** 2, 0.0)))
    return run
