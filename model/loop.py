"""Sub-sampling loop stepped once per reference cycle.

Phase is the ring's lag behind n * f_ref in ring radians, unwrapped, so a
positive phase or error means the ring is late. obeliq.measure.phase_error
uses the same sign. A cycle starts at the sampler's opening.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

from obeliq import measure

QUIET_CYCLES = 16


@dataclass(frozen=True)
class LoopState:
    v_ctrl: float
    v_c1: float
    phase: float
    divider_offset_s: float = 0.0
    time: float = 0.0


@dataclass(frozen=True)
class CycleRecord:
    sampled_v: float
    up_s: float
    down_s: float


def system_matrix(params):
    """d/dt of (v_ctrl - v_lock, v_c1 - v_lock, phase, i_ctrl, i_c1)."""
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    k_ring = 2 * np.pi * params.kvco_hz_per_v
    return np.array([
        [-1 / (r1 * c2), 1 / (r1 * c2), 0, 1 / c2, 0],
        [1 / (r1 * c1), -1 / (r1 * c1), 0, 0, 1 / c1],
        [-k_ring, 0, 0, 0, 0],
        [0, 0, 0, 0, 0],
        [0, 0, 0, 0, 0],
    ])


def propagator(params, duration):
    """expm(system_matrix * duration), written out from the filter's two modes.

    The modes are the common one (eigenvalue 0) and the R1 relaxation of C2
    against C1 (eigenvalue -rate).
    """
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    k_ring = 2 * np.pi * params.kvco_hz_per_v
    a, b = 1 / (r1 * c2), 1 / (r1 * c1)
    rate = a + b
    modes = np.array([[1.0, a], [1.0, -b]])
    inverse = np.array([[b, a], [1.0, -1.0]]) / rate
    inputs = np.diag([1 / c2, 1 / c1])

    decay = np.exp(-rate * duration)
    settle = -np.expm1(-rate * duration) / rate
    ramp = (rate * duration + np.expm1(-rate * duration)) / rate**2

    state = modes @ np.diag([1.0, decay]) @ inverse
    forced = modes @ np.diag([duration, settle]) @ inverse
    forced_integral = modes @ np.diag([duration**2 / 2, ramp]) @ inverse

    result = np.eye(5)
    result[0:2, 0:2] = state
    result[0:2, 3:5] = forced @ inputs
    result[2, 0:2] = -k_ring * forced[0]
    result[2, 3:5] = -k_ring * (forced_integral @ inputs)[0]
    return result


def detector(params):
    """Held difference against the ring's phase: the measured table as a periodic spline, or the sine."""
    if not params.detector:
        return lambda phase: params.kpd_v * np.sin(phase)
    table = np.asarray(params.detector, dtype=float)
    phases = np.append(table[:, 0], table[0, 0] + 2 * np.pi)
    spline = CubicSpline(phases, np.append(table[:, 1], table[0, 1]), bc_type="periodic")
    return lambda phase: float(spline((phase - phases[0]) % (2 * np.pi) + phases[0]))


def fold_lag(lag, t_ref):
    """A tri-state PFD slips a cycle past one period and keeps its sign, so the lag folds into the same half."""
    return np.sign(lag) * (abs(lag) % t_ref)


class Loop:
    def __init__(self, params, band=None):
        self.params = params
        self.band = band
        self.v_lock = params.v_lock(band)
        self.matrix = system_matrix(params)
        self.pulse_start = params.pulse_delay_s - params.sampler_offset_s
        self.pulse_stop = self.pulse_start + params.tp_s
        self.detect = detector(params)
        self._propagators = {}

    def propagator(self, duration, keep=True):
        if duration in self._propagators:
            return self._propagators[duration]
        result = propagator(self.params, duration)
        if keep:
            self._propagators[duration] = result
        return result

    def error_s(self, state):
        return measure.wrap(state.phase, 2 * np.pi) / (2 * np.pi * self.params.f_out)

    def pfd_lag_s(self, state):
        """Divided clock's lag behind the reference as the tri-state PFD sees it.

        Past one reference period the PFD slips a cycle and keeps the sign, so
        the lag folds into the same half.
        """
        return fold_lag(state.phase / (2 * np.pi * self.params.f_out) + state.divider_offset_s, self.params.t_ref)

    def charge_pump(self, state, dead_zone):
        lag = self.pfd_lag_s(state)
        width = abs(lag) - dead_zone
        if width < self.params.min_pulse_s:
            return 0.0, 0.0
        return (width, 0.0) if lag > 0 else (0.0, width)

    def step(self, state, gm_on=True, cp_on=False, locked_zone=True):
        """One reference cycle: sample, gm charge, charge pump, filter and ring."""
        params = self.params
        sampled = self.detect(state.phase)
        i_gm = params.gm_s * sampled if gm_on else 0.0

        dead_zone = params.dead_zone_locked_s if locked_zone else params.dead_zone_acquire_s
        up, down = self.charge_pump(state, dead_zone)
        width = min(up + down, params.t_ref / 2) if cp_on else 0.0
        direction = 1.0 if up > 0 else -1.0
        i_cp = direction * params.icp_a
        i_boost = direction * params.boost_ratio * params.icp_a if not locked_zone else 0.0

        x = np.array([state.v_ctrl - self.v_lock, state.v_c1 - self.v_lock, state.phase, 0.0, 0.0])
        marks = sorted({0.0, width, self.pulse_start, self.pulse_stop, params.t_ref})
        for begin, end in zip(marks[:-1], marks[1:]):
            if end <= begin:
                continue
            in_pulse = self.pulse_start <= begin < self.pulse_stop
            in_pump = begin < width
            x[3] = (i_gm if in_pulse else 0.0) + (i_cp if in_pump else 0.0)
            x[4] = i_boost if in_pump else 0.0
            x = self.propagator(end - begin, keep=width == 0) @ x

        new_state = replace(state, v_ctrl=x[0] + self.v_lock, v_c1=x[1] + self.v_lock, phase=x[2],
                            time=state.time + params.t_ref)
        return new_state, CycleRecord(sampled, up, down)


def run_locked(loop, state, cycles):
    """Edge times and errors (s) at every sampling edge, gm on and the pump off."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    times = np.empty(cycles)
    errors = np.empty(cycles)
    for cycle in range(cycles):
        times[cycle] = state.time
        errors[cycle] = loop.error_s(state)
        state, _ = loop.step(state)
    return times, errors, state


def lock_state(params, phase0_deg=90, dv_ctrl=0.010, dv_c1=0.0, band=None):
    """State at the hand-off: phase0_deg is how late the reference is, in output degrees.

    A late reference means an early ring, so the first error is negative.
    """
    v_lock = params.v_lock(band)
    return LoopState(v_ctrl=v_lock + dv_ctrl, v_c1=v_lock + dv_c1, phase=-np.radians(phase0_deg))


def lock_run(params, phase0_deg=90, dv_ctrl=0.010, cycles=60, band=None, dv_c1=0.0):
    """Lock from C1 dv_c1 from its locked voltage, vctrl dv_ctrl above the locked
    voltage and the reference phase0_deg late. Returns (edge_times, errors) in
    seconds, edge k at k * t_ref.

    Errors are from the true locked phase. The transistor measurement takes the
    mean of its last cycles as the locked phase, so pass these errors through
    the same settling before comparing the two.
    """
    loop = Loop(params, band)
    times, errors, _ = run_locked(loop, lock_state(params, phase0_deg, dv_ctrl, dv_c1, band), cycles)
    return times, errors


def lock_ns(params, phase0_deg=90, dv_ctrl=0.010, cycles=60, limit=5e-12):
    times, errors = lock_run(params, phase0_deg, dv_ctrl, cycles)
    return measure.lock_time(times, errors, limit) * 1e9


def pull_in(params, phase0_deg=90, dv=0.010, cycles=5000, limit=5e-12):
    """Lock time in ns with the whole filter dv high and the reference phase0_deg late."""
    loop = Loop(params)
    times, errors, _ = run_locked(loop, lock_state(params, phase0_deg, dv, dv), cycles)
    return measure.lock_time(times, errors, limit) * 1e9


def acquire(params, band=None, v_start=None, phase0_deg=0.0, divider_offset_s=0.0,
            max_cycles=4000, lock_cycles=200, limit=10e-12):
    """Frequency acquisition, hand-off and phase lock from a preset filter.

    The pump runs with the acquire zone and boost until its qualified pulses
    stay quiet for QUIET_CYCLES cycles. Then gm takes over and the pump is
    disabled. Returns a dict of the hand-off and lock times in ns and the
    final state.
    """
    loop = Loop(params, band)
    v_start = params.vmid_v if v_start is None else v_start
    state = LoopState(v_ctrl=v_start, v_c1=v_start, phase=-np.radians(phase0_deg),
                      divider_offset_s=divider_offset_s)

    quiet = 0
    handoff = None
    for _ in range(max_cycles):
        state, record = loop.step(state, gm_on=False, cp_on=True, locked_zone=False)
        quiet = quiet + 1 if record.up_s == 0 and record.down_s == 0 else 0
        if quiet >= QUIET_CYCLES:
            handoff = state.time
            break
    if handoff is None:
        raise ValueError(f"no hand-off within {max_cycles} cycles")

    times, errors, state = run_locked(loop, state, lock_cycles)
    locked = measure.lock_time(times, errors, limit, start=handoff)
    return {"handoff_ns": handoff * 1e9, "lock_ns": (handoff + locked) * 1e9, "state": state}
