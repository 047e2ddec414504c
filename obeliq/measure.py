"""Measurements on bench waveforms and tables."""

import numpy as np


def _numeric(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None


def _array(name, values, least=1):
    array = _numeric(name, values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} holds {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _matrix(name, values, columns):
    """A two-dimensional array of the given number of columns."""
    array = _numeric(name, values)
    if array.ndim != 2 or array.shape[1] != columns:
        raise ValueError(f"{name} must be [rows, {columns}], not of shape {array.shape}")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _series(time, signal, name="signal"):
    time = _increasing("time", _array("time", time, least=2))
    signal = _array(name, signal, least=2)
    if signal.size != time.size:
        raise ValueError(f"{name} holds {signal.size} values against {time.size} times")
    return time, signal


def _number(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _window(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop} is not after start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} s is outside the waveform {time[0]}..{time[-1]} s")
    return start, stop


def worst(values, key="max"):
    """(index, value) of the largest or the smallest entry."""
    values = _array("values", values)
    if key == "max":
        index = int(np.argmax(values))
    elif key == "min":
        index = int(np.argmin(values))
    else:
        raise ValueError(f"key must be 'max' or 'min', not {key!r}")
    return index, float(values[index])


def wrap(values, period):
    """Values folded into [-period/2, period/2)."""
    return (np.asarray(values, dtype=float) + period / 2) % period - period / 2


def edges(time, signal, level=0.0, edge="rise"):
    """Linearly interpolated times at which the signal crosses level, none if it never does."""
    time, signal = _series(time, signal)
    level = _number("level", level)
    above = signal - level
    if edge == "rise":
        hits = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = above[hits] / (above[hits] - above[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def crossings(time, signal, level=0.0, edge="rise"):
    """Linearly interpolated times at which the signal crosses level."""
    found = edges(time, signal, level, edge)
    if found.size == 0:
        raise ValueError(f"the signal never crosses {level} on a {edge} edge")
    return found


def first_crossing(time, signal, level, edge, after):
    """The first crossing after a given time."""
    found = edges(time, signal, level, edge)
    found = found[found > _number("after", after)]
    if found.size == 0:
        raise ValueError(f"no {edge} edge through {level} after {after} s")
    return float(found[0])


def frequency(time, signal, settle=0.0, level=None):
    """Mean frequency in Hz from the rising crossings after settle."""
    time, signal = _series(time, signal)
    edges = _cycles_after(time, signal, settle, level)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _cycles_after(time, signal, settle, level):
    """Rising crossings of signal after settle, at least five; level None is the middle of its swing there."""
    settle = _number("settle", settle)
    kept = time >= settle
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"no waveform after settle = {settle} s")
    time, signal = time[kept], signal[kept]
    if level is None:
        level = (signal.max() + signal.min()) / 2
    edges = crossings(time, signal, level, "rise")
    if edges.size < 5:
        raise ValueError(f"{edges.size - 1} cycles after settle, needs at least 4")
    return edges


def tuning_point(time, ring, control, settle=0.0):
    """Mean frequency of ring and the time average of control over the same whole cycles after settle.

    The ring follows its control at once, so over a span where the control
    moves a little the mean frequency belongs to the control's mean, not
    to its value at any one instant. Returns (volts, Hz).
    """
    time, ring = _series(time, ring, "ring")
    _, control = _series(time, control, "control")
    rising = _cycles_after(time, ring, settle, 0.0)
    start, stop = rising[0], rising[-1]
    return charge(time, control, start, stop) / (stop - start), (rising.size - 1) / (stop - start)


def band_table(freq):
    """Range and overlap of a band table, freq[band][low, mid, high vctrl] in Hz.

    Bands are in increasing speed order. The overlap of a pair is the lower
    band's highest frequency less the upper band's lowest, as a share of the
    step between their mid points. Where a band is not faster than the one
    below, that share has no meaning: the range is still given, the overlap
    is None and disorder names the pairs.
    """
    table = _matrix("band table", freq, 3)
    if table.shape[0] < 2:
        raise ValueError(f"band table holds {table.shape[0]} bands, needs at least 2")
    if not np.all(np.isfinite(table)):
        raise ValueError("band table holds NaN or infinite values")

    low, mid, high = table[:, 0], table[:, 1], table[:, 2]
    steps = np.diff(mid)
    result = {"fmin_ghz": float(table.min()) / 1e9, "fmax_ghz": float(table.max()) / 1e9, "steps_ghz": steps / 1e9,
              "overlap_pct": None, "overlap_band": None, "overlaps_pct": None, "disorder": None}
    bad = np.nonzero(steps <= 0)[0]
    if bad.size:
        pairs = ", ".join(f"{band}->{band + 1}" for band in bad)
        result["disorder"] = f"bands are not monotonic: step not positive at {pairs}"
        return result
    overlaps = (high[:-1] - low[1:]) / steps * 100
    band, least = worst(overlaps, "min")
    result.update(overlap_pct=least, overlap_band=band, overlaps_pct=overlaps)
    return result


def kvco(freq_points, vctrl_points):
    """Gain in GHz/V between adjacent tuning points."""
    freq = _array("freq_points", freq_points, least=2)
    vctrl = _increasing("vctrl_points", _array("vctrl_points", vctrl_points, least=2))
    if freq.size != vctrl.size:
        raise ValueError(f"{freq.size} frequencies against {vctrl.size} control voltages")
    return np.diff(freq) / np.diff(vctrl) / 1e9


def phase_error(ref_edges, crossings, period, settle_cycles=12):
    """Phase error at every reference edge, in seconds, from the settled phase.

    The error is positive when the ring is late, its crossing coming after
    the edge, and model/ uses the same sign.

    The offset of an edge is the time from the edge to the nearest ring
    crossing. The settled offset is the circular mean of the offsets over the
    last settle_cycles edges, because the ring locks to the sampler's opening
    and not to the edge itself. Edges more than half a period outside the
    span of the crossings are dropped. Returns (edge_times, errors).
    """
    edges = _increasing("ref_edges", _array("ref_edges", ref_edges))
    ring = _increasing("crossings", _array("crossings", crossings, least=2))
    period = _number("period", period, positive=True)
    settle_cycles = int(settle_cycles)
    if settle_cycles < 1:
        raise ValueError("settle_cycles must be at least 1")

    edges = edges[(edges >= ring[0] - period / 2) & (edges <= ring[-1] + period / 2)]
    if edges.size < settle_cycles:
        raise ValueError(f"{edges.size} reference edges inside the crossings, needs {settle_cycles}")

    after = np.clip(np.searchsorted(ring, edges), 1, ring.size - 1)
    before = after - 1
    nearer = np.where(ring[after] - edges < edges - ring[before], after, before)
    offsets = ring[nearer] - edges

    angles = 2 * np.pi * offsets[-settle_cycles:] / period
    settled = np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi)
    return edges, wrap(offsets - settled, period)


def lock_time(edge_times, errors, limit=5e-12, start=0.0, settle=12):
    """Time from start to the first edge after which |error| stays under limit.

    Only edges at or after start count. The error must be under limit for at
    least settle edges at the end, otherwise the loop is taken as never locked.
    """
    times = _increasing("edge_times", _array("edge_times", edge_times))
    errors = _array("errors", errors)
    if errors.size != times.size:
        raise ValueError(f"{errors.size} errors against {times.size} edge times")
    limit = _number("limit", limit, positive=True)
    start = _number("start", start)

    kept = times >= start
    times, errors = times[kept], errors[kept]
    if times.size < settle:
        raise ValueError(f"{times.size} edges after start, needs at least {settle}")
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first == times.size:
        raise ValueError(f"never locked: the last error {errors[-1]:.3g} s is not under {limit:.3g} s")
    if times.size - first < settle:
        raise ValueError(f"locked for only {times.size - first} edges at the end, needs {settle}")
    return float(times[first] - start)


def spur_dbc(time, signal, carrier_hz, offset_hz, start, stop):
    """Larger sideband at carrier +- offset against the carrier, in dBc.

    The waveform is resampled uniformly over start..stop, Hann windowed and
    transformed exactly at the three frequencies. Over a span that is not a
    whole number of offset cycles the carrier's leakage limits a span of n
    cycles to about -31 - 18 log2(n / 2.5) dBc, so a short span should hold
    whole reference cycles.
    """
    time, signal = _series(time, signal)
    carrier = _number("carrier_hz", carrier_hz, positive=True)
    offset = _number("offset_hz", offset_hz, positive=True)
    if offset >= carrier:
        raise ValueError("offset must be below the carrier")
    start, stop = _window(time, start, stop)
    span = stop - start
    if span * offset < 4:
        raise ValueError(f"window of {span:.3g} s holds fewer than 4 offset cycles")
    inside = (time >= start) & (time <= stop)
    if np.max(np.diff(time[inside])) > 1 / (4 * (carrier + offset)):
        raise ValueError("time step too coarse for the upper sideband")

    count = max(np.count_nonzero(inside), int(np.ceil(span * (carrier + offset) * 32)))
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, signal)
    values = (values - values.mean()) * np.hanning(count)

    def amplitude(hz):
        return np.abs(np.sum(values * np.exp(-2j * np.pi * hz * grid)))

    sidebands = [amplitude(carrier - offset), amplitude(carrier + offset)]
    carrier_level = amplitude(carrier)
    if carrier_level == 0:
        raise ValueError("no carrier in the window")
    _, larger = worst(sidebands, "max")
    return 20 * np.log10(max(larger, 1e-300) / carrier_level)


def average_power(time, current, vdd, start, stop, sign=-1):
    """Mean supply power in W over start..stop.

    current is the supply source's branch current. ngspice gives it negative
    while the source delivers power, hence sign = -1; pass sign = 1 for a
    current already counted positive into the circuit. A negative result
    raises, as it means the sign is wrong.
    """
    time, current = _series(time, current, "current")
    vdd = _number("vdd", vdd, positive=True)
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, not {sign!r}")
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = sign * np.interp(grid, time, current)
    power = vdd * np.trapezoid(drawn, grid) / (stop - start)
    if power < 0:
        raise ValueError(f"supply power is negative ({power:.3g} W): check the current's sign")
    return float(power)


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of two phase-error records as a share of the step."""
    model = _array("model_errors", model_errors)
    transistor = _array("transistor_errors", transistor_errors)
    if model.size != transistor.size:
        raise ValueError(f"{model.size} model errors against {transistor.size} transistor errors")
    step = _number("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    _, largest = worst(np.abs(model - transistor), "max")
    return largest / abs(step) * 100


class NotStarted(ValueError):
    """The waveform holds no steady oscillation at its end."""


def start_time(time, signal, enable, tolerance=0.1, final=0.2, least=0.02):
    """Time from enable until the oscillation's amplitude stays within tolerance of its final value.

    The final amplitude and period come from the last `final` share of the
    record after enable. The amplitude at a time is half the peak-to-peak
    value over the one period centred there. A record whose end holds
    fewer than four cycles or less than `least` volts of amplitude raises
    NotStarted.
    """
    time, signal = _series(time, signal)
    enable = _number("enable", enable)
    tolerance = _number("tolerance", tolerance, positive=True)
    final = _number("final", final, positive=True)
    least = _number("least", least, positive=True)
    if not time[0] <= enable < time[-1]:
        raise ValueError(f"enable at {enable} s is outside the waveform {time[0]}..{time[-1]} s")

    after = time >= enable
    time, signal = time[after], signal[after]
    last = time >= time[-1] - final * (time[-1] - enable)
    amplitude = (signal[last].max() - signal[last].min()) / 2
    if amplitude < least:
        raise NotStarted(f"amplitude at the end is {amplitude * 1e3:.1f} mV, under {least * 1e3:.0f} mV")
    centre = (signal[last].max() + signal[last].min()) / 2
    rising = edges(time[last], signal[last], centre, "rise")
    if rising.size < 5:
        raise NotStarted(f"{max(rising.size - 1, 0)} cycles at the end, needs at least 4")
    period = (rising[-1] - rising[0]) / (rising.size - 1)

    # envelope over a sliding window of one period on a uniform grid
    points = 32
    grid = np.arange(time[0], time[-1], period / points)
    values = np.interp(grid, time, signal)
    if grid.size <= points:
        raise NotStarted("the record after enable is shorter than one period")
    windows = np.lib.stride_tricks.sliding_window_view(values, points + 1)
    envelope = (windows.max(axis=1) - windows.min(axis=1)) / 2
    centres = grid[points:] - period / 2
    outside = np.nonzero(np.abs(envelope - amplitude) > tolerance * amplitude)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == envelope.size - 1:
        raise NotStarted("the amplitude is still off its final value at the end of the record")
    return float(centres[outside[-1] + 1] - enable)

def iq_spacing(time, i_signal, q_signal, start=0.0, edge="rise"):
    """Spacing of Q from I in degrees at each crossing of I through zero after start.

    Each crossing of I is paired with the nearest crossing of Q on the same
    edge, so Q may lead or lag. The spacing is the magnitude of the phase
    between them against the mean period of I, 90 for exact quadrature.
    """
    time, i_signal = _series(time, i_signal, "i_signal")
    _, q_signal = _series(time, q_signal, "q_signal")
    start = _number("start", start)
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"no waveform after start = {start} s")
    time, i_signal, q_signal = time[kept], i_signal[kept], q_signal[kept]

    i_edges = crossings(time, i_signal, 0.0, edge)
    q_edges = crossings(time, q_signal, 0.0, edge)
    if i_edges.size < 4 or q_edges.size < 4:
        raise ValueError(f"{i_edges.size} I and {q_edges.size} Q {edge} edges after start, needs 4 of each")
    period = np.mean(np.diff(i_edges))
    for name, found in (("I", i_edges), ("Q", q_edges)):
        gaps = np.diff(found)
        if np.any(gaps > 1.5 * period) or np.any(gaps < 0.5 * period):
            raise ValueError(f"{name} does not cross once a period")
        if found[0] > time[0] + 1.5 * period or found[-1] < time[-1] - 1.5 * period:
            raise ValueError(f"{name} does not cross once a period until the end of the waveform")

    i_edges = i_edges[(i_edges > q_edges[0]) & (i_edges < q_edges[-1])]
    if i_edges.size < 2:
        raise ValueError("fewer than 2 I edges inside the span of the Q edges")
    after = np.searchsorted(q_edges, i_edges)
    before = after - 1
    nearer = np.where(q_edges[after] - i_edges < i_edges - q_edges[before], after, before)
    return np.abs(q_edges[nearer] - i_edges) / period * 360


def iq_error(time, i_signal, q_signal, start=0.0):
    """I/Q spacing error in degrees, the worse of the rising and falling edges.

    The error of each edge kind is |spacing - 90| averaged over its crossings.
    """
    errors = [np.mean(np.abs(iq_spacing(time, i_signal, q_signal, start, edge) - 90))
              for edge in ("rise", "fall")]
    return float(max(errors))


def worst_seed(seeds, errors):
    """(seed, error) of the largest error over mismatch seeds."""
    seeds = _array("seeds", seeds)
    errors = _array("errors", errors)
    if seeds.size != errors.size:
        raise ValueError(f"{seeds.size} seeds against {errors.size} errors")
    index, value = worst(errors, "max")
    return int(seeds[index]), value


def transition_times(time, signal, start=0.0, low=0.2, high=0.8):
    """Mean rise and fall times in seconds between the low and high fractions of the swing.

    The swing runs from the minimum to the maximum of the signal after start.
    Each rising crossing of the low level is paired with the next crossing of
    the high level, and each falling crossing of high with the next of low.
    """
    time, signal = _series(time, signal)
    start = _number("start", start)
    low = _number("low", low)
    high = _number("high", high)
    if not 0 < low < high < 1:
        raise ValueError(f"fractions must satisfy 0 < low < high < 1, not {low} and {high}")
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"no waveform after start = {start} s")
    time, signal = time[kept], signal[kept]
    bottom, top = signal.min(), signal.max()
    if top <= bottom:
        raise ValueError("the signal has no swing")
    low_level = bottom + low * (top - bottom)
    high_level = bottom + high * (top - bottom)

    def spans(first, second):
        ends = np.searchsorted(second, first)
        inside = ends < second.size
        if np.count_nonzero(inside) == 0:
            raise ValueError("no complete edge after start")
        return float(np.mean(second[ends[inside]] - first[inside]))

    rise = spans(crossings(time, signal, low_level, "rise"), crossings(time, signal, high_level, "rise"))
    fall = spans(crossings(time, signal, high_level, "fall"), crossings(time, signal, low_level, "fall"))
    return rise, fall


def pulse_count(time, signal, level, start, stop):
    """Pulses of signal above level seen in start..stop, one already high at start included."""
    time, signal = _series(time, signal)
    start, stop = _window(time, start, stop)
    rising = edges(time, signal, level=level, edge="rise")
    inside = np.count_nonzero((rising > start) & (rising <= stop))
    return int(inside + (np.interp(start, time, signal) > level))


def charge(time, current, start, stop):
    """Integral of current over start..stop, with the ends interpolated."""
    time, current = _series(time, current)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def cycle_counts(ring_edges, divided_edges):
    """Ring cycles in each divided period: rising ring crossings from one divided edge to the next.

    A ring crossing that falls exactly on a divided edge counts in the period
    that the edge opens.
    """
    ring = _increasing("ring_edges", _array("ring_edges", ring_edges, least=2))
    divided = _increasing("divided_edges", _array("divided_edges", divided_edges, least=2))
    if divided[0] < ring[0] or divided[-1] > ring[-1]:
        raise ValueError("the divided edges run outside the ring's crossings")
    counts = np.diff(np.searchsorted(ring, divided, side="left"))
    return counts.astype(int)


def cycle_charges(time, current, edges, lead):
    """Charge that current carries over each reference cycle.

    Each cycle runs from lead before one edge to lead before the next, so a
    detector pulse that follows the edge falls inside it. Returns one value
    for each pair of consecutive edges.
    """
    time, current = _series(time, current, "current")
    lead = _number("lead", lead)
    points = _increasing("edges", _array("edges", edges, least=2)) - lead
    if points[0] < time[0] or points[-1] > time[-1]:
        raise ValueError("the cycles run outside the waveform")
    return np.array([charge(time, current, start, stop) for start, stop in zip(points[:-1], points[1:])])


def correction_gain(errors, charges, least_span):
    """Least-squares slope of the charge taken in each cycle against that cycle's phase error, in C/s.

    A ring that is late has a positive error and needs a positive charge,
    which raises vctrl and speeds it up, so the slope of a loop that
    corrects is positive. The slope holds whatever offset the errors are
    read against. The errors must span least_span, or the slope is not
    decided.
    """
    errors = _array("errors", errors, least=3)
    charges = _array("charges", charges, least=3)
    if errors.size != charges.size:
        raise ValueError(f"{errors.size} errors against {charges.size} charges")
    least_span = _number("least_span", least_span, positive=True)
    if errors.max() - errors.min() < least_span:
        raise ValueError(f"the errors span {(errors.max() - errors.min()):.3g} s, under {least_span:.3g} s")
    return float(np.polyfit(errors, charges, 1)[0])


def stable_edge(gm_sign, kvco_sign):
    """Crossing of the ring's I difference at which the sampling loop is stable, 'rise' or 'fall'.

    A ring late by a little is sampled ahead of its crossing, where the I
    difference has the sign opposite to the crossing's slope. gm turns that
    into current of its own sign, and the ring speeds up when the current
    times K_VCO is positive, so the loop holds the crossing whose slope has
    the sign of -gm * K_VCO.
    """
    signs = [np.sign(_number(name, value)) for name, value in (("gm_sign", gm_sign), ("kvco_sign", kvco_sign))]
    if 0 in signs:
        raise ValueError("gm and K_VCO must each have a sign")
    return "fall" if signs[0] * signs[1] > 0 else "rise"


def quadrature_at_crossings(time, i_signal, q_signal, edge, settle=0.0, least=2):
    """Mean Q difference at the crossings of the I difference on the given edge after settle.

    The Q difference must have one sign at every such crossing.
    """
    time, i_signal = _series(time, i_signal, "I difference")
    _, q_signal = _series(time, q_signal, "Q difference")
    found = edges(time, i_signal, 0.0, edge)
    found = found[found >= _number("settle", settle)]
    if found.size < least:
        raise ValueError(f"the I difference crosses zero on {found.size} {edge} edges after {settle} s, "
                         f"needs {least}")
    values = np.interp(found, time, q_signal)
    if not (np.all(values > 0) or np.all(values < 0)):
        raise ValueError(f"the Q difference changes sign over the {edge} crossings of I")
    return float(np.mean(values))


def near_at_crossings(held_i, held_q, near, stable_q, width, least=2):
    """Decisions of near at the stable and the unstable crossing, from one decision a sampling edge.

    An edge lies at the stable crossing when its held I difference is within
    width of zero and its held Q difference has the sign of stable_q, and at
    the unstable crossing when Q has the other sign. Returns the counts of
    stable edges, of those with near low, of unstable edges and of those with
    near high.
    """
    held_i = _array("held I", held_i)
    held_q = _array("held Q", held_q)
    near = np.asarray(near)
    if near.dtype != bool or near.shape != held_i.shape or held_q.shape != held_i.shape:
        raise ValueError("one boolean decision is needed for each held I and Q difference")
    sign = np.sign(_number("stable_q", stable_q))
    if sign == 0:
        raise ValueError("the Q difference at the stable crossing has no sign")
    small = np.abs(held_i) < _number("width", width, positive=True)
    stable = small & (np.sign(held_q) == sign)
    unstable = small & (np.sign(held_q) == -sign)
    if np.count_nonzero(stable) < least or np.count_nonzero(unstable) < least:
        raise ValueError(f"{np.count_nonzero(stable)} edges at the stable crossing and {np.count_nonzero(unstable)} "
                         f"at the unstable one, needs {least} of each")
    return (int(np.count_nonzero(stable)), int(np.count_nonzero(stable & ~near)),
            int(np.count_nonzero(unstable)), int(np.count_nonzero(unstable & near)))


def edge_delays(time, ref, out, level):
    """Rising and falling delays of out behind ref, one pair a reference cycle.

    Each rising crossing of ref is paired with the first rising crossing of
    out after it and before the next rising crossing of ref, and each falling
    crossing of ref with the first falling crossing of out after it and
    before the next falling crossing of ref. A cycle without its edge on out
    is an error. The last reference cycle is left out, as its edges may run
    past the waveform's end.
    """
    time, ref = _series(time, ref, "ref")
    _, out = _series(time, out, "out")

    def paired(edge):
        starts = edges(time, ref, level, edge)
        if starts.size < 2:
            raise ValueError(f"ref has {starts.size} {edge} edges, needs at least 2")
        found = edges(time, out, level, edge)
        delays = []
        for start, stop in zip(starts[:-1], starts[1:]):
            inside = found[(found > start) & (found < stop)]
            if inside.size == 0:
                raise ValueError(f"out has no {edge} edge in the cycle from {start:.4e} s")
            delays.append(inside[0] - start)
        return np.array(delays)

    return paired("rise"), paired("fall")


def code_delays(codes, delays):
    """Delays ordered by code, from the code that each delay was taken with.

    Every code must appear once and be a whole number, and the codes must
    run without a gap from the smallest to the largest.
    """
    codes = _array("codes", codes, least=3)
    delays = _array("delays", delays, least=3)
    if codes.size != delays.size:
        raise ValueError(f"{codes.size} codes against {delays.size} delays")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    order = np.argsort(codes)
    codes, delays = codes[order].astype(int), delays[order]
    if np.any(np.diff(codes) != 1):
        raise ValueError("codes must appear once each, without a gap")
    return codes, delays


def dtc_linearity(codes, delays):
    """Range, mean step, the worst steps and the peak INL after a least-squares line, in seconds.

    The range is the delay of the largest code less that of the smallest, and
    the mean step is the range over the codes between. The INL is the largest
    distance, either sign, of a delay from the least-squares line through all
    of them; inl_code is the code at which it lies.
    """
    codes, delays = code_delays(codes, delays)
    span = codes[-1] - codes[0]
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    index = int(np.argmax(np.abs(residual)))
    steps = np.diff(delays)
    return dict(range=float(delays[-1] - delays[0]), step=float((delays[-1] - delays[0]) / span),
                step_min=float(steps.min()), step_max=float(steps.max()),
                inl=float(abs(residual[index])), inl_code=int(codes[index]), fit_step=float(slope))


def slope_at(time, signal, level, edge, after=0.0):
    """Slope of signal at its first crossing of level on the given edge after a time, in units per second."""
    time, signal = _series(time, signal)
    crossing = first_crossing(time, signal, level, edge, after)
    index = int(np.clip(np.searchsorted(time, crossing), 1, time.size - 1))
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    if slope == 0 or np.sign(slope) != (1 if edge == "rise" else -1):
        raise ValueError(f"the signal has no {edge} slope at {crossing:.4e} s")
    return float(abs(slope))


def timing_noise(parts):
    """rms time error of independent parts, each (rms noise, slope), summed in power."""
    total = 0.0
    for noise, slope in parts:
        noise = _number("noise", noise)
        if noise < 0:
            raise ValueError(f"noise must not be negative, not {noise}")
        total += (noise / _number("slope", slope, positive=True)) ** 2
    if not parts:
        raise ValueError("no noise parts")
    return float(np.sqrt(total))


def slope_at_zero(table, span=0.4):
    """Slope at lag zero of a detector table of (lag rad, value): the tangent of a least-squares cubic
    through its points within span of zero, two or more on each side, so that the curvature of an uneven
    characteristic does not tilt it."""
    values = _matrix("detector table", table, 2)
    if not np.all(np.isfinite(values)):
        raise ValueError("detector table holds NaN or infinite values")
    _increasing("lags", values[:, 0])
    span = _number("span", span, positive=True)
    near = values[np.abs(values[:, 0]) <= span]
    if np.count_nonzero(near[:, 0] < 0) < 2 or np.count_nonzero(near[:, 0] > 0) < 2:
        raise ValueError(f"the table holds {near.shape[0]} points within {span} rad of zero, needs two on each side")
    return float(np.polyfit(near[:, 0], near[:, 1], 3)[2])
