import numpy as np


class MeasureError(Exception):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasureError("waveform is complex, a real transient signal is needed")
    v = v.astype(np.float64)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("waveform has fewer than 2 samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


# CROSSINGS

def crossings(t, v, level=0.0, edge="rise"):
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")

    # A sample exactly on the level counts as above, so rises and falls alternate
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if edge == "rise":
        where = rise
    elif edge == "fall":
        where = fall
    else:
        where = rise | fall

    index = np.flatnonzero(where)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, t_start=None, t_stop=None, min_periods=16):
    times = crossings(t, v, level, "rise")
    if t_start is not None:
        times = times[times >= t_start]
    if t_stop is not None:
        times = times[times <= t_stop]

    periods = times.size - 1
    if periods < min_periods:
        raise MeasureError(f"only {max(periods, 0)} whole periods in the window, {min_periods} needed")
    return periods / (times[-1] - times[0])


# The fit and held-code runs record 22 ns from a 50 mV kick, and the swing is full by 4 ns.
POINT_START = 12e-9
POINT_STOP = 22e-9


def point_frequency(t, v):
    t, v = _waveform(t, v)
    if t[-1] < POINT_STOP * 0.999:
        raise MeasureError(f"the record stops at {t[-1] * 1e9:.2f} ns, before {POINT_STOP * 1e9:.0f} ns")
    return frequency(t, v, 0.0, POINT_START, POINT_STOP)


def edges_before(t, v, t_limit, level):
    return int(np.count_nonzero(crossings(t, v, level, "rise") < t_limit))


# ENVELOPE

def envelope(t, v):
    t, v = _waveform(t, v)
    above = v >= 0.0
    change = np.flatnonzero(above[:-1] != above[1:]) + 1
    magnitude = np.abs(v)

    peak_times = []
    amplitudes = []
    for first, last in zip(change[:-1], change[1:]):
        peak = first + int(np.argmax(magnitude[first:last]))
        peak_time, amplitude = t[peak], magnitude[peak]
        if first < peak < last - 1:
            peak_time, amplitude = _vertex(t[peak - 1:peak + 2], magnitude[peak - 1:peak + 2], peak_time, amplitude)
        peak_times.append(peak_time)
        amplitudes.append(amplitude)
    return np.array(peak_times), np.array(amplitudes)


def _vertex(times, values, peak_time, amplitude):
    # Fit the parabola about the centre sample to keep the step size out of the amplitude
    left, centre, right = times
    x0, x2 = left - centre, right - centre
    y0, y1, y2 = values
    slope0 = (y0 - y1) / x0
    slope2 = (y2 - y1) / x2
    curvature = (slope2 - slope0) / (x2 - x0)
    if curvature >= 0:
        return peak_time, amplitude
    linear = slope0 - curvature * x0
    offset = -linear / (2 * curvature)
    if not x0 <= offset <= x2:
        return peak_time, amplitude
    return centre + offset, y1 + linear * offset + curvature * offset**2


def peak_swing(t, v, t_start, t_stop):
    peak_times, amplitudes = envelope(t, v)
    inside = (peak_times >= t_start) & (peak_times <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 half cycles between {t_start:.4g} s and {t_stop:.4g} s")
    return float(np.mean(amplitudes[inside]))


def _final_envelope(t, v, t0, final_window, min_final):
    """Envelope peaks from t0 on, the start of the final window and the mean envelope inside it."""
    t, v = _waveform(t, v)
    if final_window is None:
        final_window = 0.2 * (t[-1] - t[0])
    final_start = t[-1] - final_window
    if final_start <= t0:
        raise MeasureError("final window starts before t0, the record is too short to judge settling")

    peak_times, amplitudes = envelope(t, v)
    keep = peak_times >= t0
    peak_times, amplitudes = peak_times[keep], amplitudes[keep]
    in_final = peak_times >= final_start
    if np.count_nonzero(in_final) < 4:
        raise MeasureError(f"only {np.count_nonzero(in_final)} half cycles in the final window, too short to judge")

    final = float(np.mean(amplitudes[in_final]))
    if final <= 0:
        raise MeasureError("final envelope is zero, the signal does not oscillate")
    if final < min_final:
        raise MeasureError(f"final envelope is {final:.3g}, under {min_final:.3g}, so the oscillation has not started")
    return peak_times, amplitudes, final_start, final


def settle_time(t, v, t0, fraction=0.1, final_window=None, min_final=0.0):
    peak_times, amplitudes, final_start, final = _final_envelope(t, v, t0, final_window, min_final)
    outside = np.flatnonzero(np.abs(amplitudes - final) > fraction * final)
    if outside.size == 0:
        return float(peak_times[0] - t0)

    last = outside[-1]
    if peak_times[last] >= final_start:
        raise MeasureError(
            f"envelope never settles within {fraction:.0%} of {final:.4g}, "
            f"it is still outside at {peak_times[last]:.4g} s"
        )

    # Interpolate between the last peak outside the band and the next one inside it
    bound = final * (1 - fraction) if amplitudes[last] < final else final * (1 + fraction)
    step = (bound - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    entry = peak_times[last] + step * (peak_times[last + 1] - peak_times[last])
    return float(entry - t0)


def growth_time(t, v, t0, low=0.01, high=0.1, final_window=None, min_final=0.0):
    """Time constant of the envelope's exponential growth: a straight line fitted to the log of the
    envelope peaks from the last one under low times the final envelope to the first one over high
    times it, where the oscillator is still nearly linear."""
    peak_times, amplitudes, _, final = _final_envelope(t, v, t0, final_window, min_final)
    over = np.flatnonzero(amplitudes >= high * final)
    if over.size == 0:
        raise MeasureError(f"the envelope never reaches {high:.0%} of its final {final:.4g}")
    last = over[0]
    under = np.flatnonzero(amplitudes[:last] <= low * final)
    if under.size == 0:
        raise MeasureError(f"the envelope is never under {low:.0%} of its final {final:.4g} before it grows")
    first = under[-1]
    if last - first < 6:
        raise MeasureError(f"only {last - first + 1} half cycles while the envelope grows, too few to fit")
    slope = np.polyfit(peak_times[first:last + 1], np.log(amplitudes[first:last + 1]), 1)[0]
    if slope <= 0:
        raise MeasureError("the envelope does not grow between the two levels")
    return float(1 / slope)


# SETTLING AFTER A STEP

def frequency_settle_time(t, v, t_step, t_stop, tolerance, final_window, level=0.0):
    """Time from t_step until every later whole cycle up to t_stop runs within tolerance of the final
    frequency, and that frequency, the mean of the cycles that start in the last final_window. Each
    cycle runs from one rising crossing to the next, and it settles at the end of the last cycle
    outside the band."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_step) & (edges <= t_stop)]
    if edges.size < 2:
        raise MeasureError(f"fewer than 2 rising crossings between {t_step:.4g} s and {t_stop:.4g} s")
    starts, ends = edges[:-1], edges[1:]
    cycle = 1 / (ends - starts)

    final_start = t_stop - final_window
    if final_start <= t_step:
        raise MeasureError("final window starts before the step, the record is too short to judge settling")
    in_final = starts >= final_start
    if np.count_nonzero(in_final) < 4:
        raise MeasureError(f"only {np.count_nonzero(in_final)} cycles in the final window, too short to judge")
    final = float(np.mean(cycle[in_final]))

    outside = np.flatnonzero(np.abs(cycle - final) > tolerance)
    if outside.size == 0:
        return float(starts[0] - t_step), final
    last = outside[-1]
    if ends[last] > final_start:
        raise MeasureError(
            f"frequency never settles within {tolerance:.4g} Hz of {final:.6g} Hz, "
            f"a cycle ending at {ends[last]:.4g} s is still outside"
        )
    return float(ends[last] - t_step), final


def time_below(t, v, level, t_start, t_stop):
    """Time from t_start to the end of the last spell of v under level, and the sum of the spells,
    both inside t_start to t_stop. A spell that lasts to t_stop has no end, so it raises."""
    times, values = _window(t, v, t_start, t_stop)
    if values[-1] < level:
        raise MeasureError(f"still under {level:.4g} at {t_stop:.4g} s, the end of the window")

    enter = crossings(times, values, level, "fall")
    leave = crossings(times, values, level, "rise")
    if values[0] < level:
        enter = np.concatenate(([t_start], enter))
    if leave.size == 0:
        return 0.0, 0.0
    return float(leave[-1] - t_start), float(np.sum(leave - enter))


# REDUCTION

def _window(t, y, t_start, t_stop):
    """The record cut to t_start to t_stop, with samples interpolated at both ends."""
    t, y = _waveform(t, y)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start:.4g} s to {t_stop:.4g} s is empty or outside the record "
            f"({t[0]:.4g} s to {t[-1]:.4g} s)"
        )
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return times, values


def average(t, y, t_start, t_stop):
    times, values = _window(t, y, t_start, t_stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def worst(values, sense):
    values = np.asarray(values, dtype=np.float64).ravel()
    if values.size == 0:
        raise MeasureError("no values to choose from")
    if np.any(np.isnan(values)):
        raise MeasureError(f"run {int(np.flatnonzero(np.isnan(values))[0])} has no value (NaN)")
    if sense == "max":
        index = int(np.argmax(values))
    elif sense == "min":
        index = int(np.argmin(values))
    else:
        raise MeasureError(f"sense must be max or min, not {sense!r}")
    return index, float(values[index])


# LOOP GAIN

def phase_margin(freq, loop_gain):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(np.float64)
    loop_gain = np.asarray(loop_gain, dtype=np.complex128)
    if freq.ndim != 1 or loop_gain.shape != freq.shape:
        raise MeasureError(f"frequency and loop gain differ in shape ({freq.shape} and {loop_gain.shape})")
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")

    magnitude = np.abs(loop_gain)
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError("loop gain never falls through unity")
    index = falling[0]

    log_gain = np.log(magnitude[index:index + 2])
    step = -log_gain[0] / (log_gain[1] - log_gain[0])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))[index:index + 2]
    return float(180.0 + phase[0] + step * (phase[1] - phase[0]))


# PIN CHARGE

def _on_grid(t, y, times):
    """The record with times added as samples, y linear between the old ones."""
    grid = np.union1d(t, times)
    return grid, np.interp(grid, t, y)


def _edges(t, edges):
    edges = np.asarray(edges, dtype=np.float64)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than 2 edges, so no whole cycle")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"edges from {edges[0]:.4g} s to {edges[-1]:.4g} s reach outside the record")
    return edges


def cycle_means(t, y, edges):
    """Mean of y over each whole cycle between consecutive edges, exact for y linear between samples."""
    t, y = _waveform(t, y)
    edges = _edges(t, edges)
    grid, y = _on_grid(t, y, edges)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(grid))))
    at_edges = area[np.searchsorted(grid, edges)]
    return np.diff(at_edges) / np.diff(edges)


def cycle_charge(t, current, edges):
    """Mean over each whole cycle of the charge that current has carried since the record's start,
    exact for a current linear between samples."""
    t, current = _waveform(t, current)
    edges = _edges(t, edges)
    grid, current = _on_grid(t, current, edges)
    step = np.diff(grid)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * step)))
    # The charge is quadratic over each step, so its integral there is taken whole.
    area = charge[:-1] * step + current[:-1] * step**2 / 2 + (current[1:] - current[:-1]) * step**2 / 6
    cumulative = np.concatenate(([0.0], np.cumsum(area)))
    at_edges = cumulative[np.searchsorted(grid, edges)]
    return np.diff(at_edges) / np.diff(edges)


def step_capacitance(stepped, reference, start, stop, min_cycles=4, min_step=1e-3):
    """Large-signal capacitance of a pin from two runs that differ only by a step of its voltage.

    Each run is (t, current into the pin, pin voltage, cycle edges). The charge and the voltage are
    averaged over the whole cycles of each run between start and stop, and whatever the step did
    not cause, such as a slow settling after start-up, cancels between the two runs."""
    means = []
    for t, current, voltage, edges in (stepped, reference):
        t, current = _waveform(t, current)
        _, voltage = _waveform(t, voltage)
        edges = _edges(t, edges)
        inside = (edges[:-1] >= start) & (edges[1:] <= stop)
        if np.count_nonzero(inside) < min_cycles:
            raise MeasureError(f"only {np.count_nonzero(inside)} whole cycles between {start:.4g} s and "
                               f"{stop:.4g} s, {min_cycles} needed")
        charge = cycle_charge(t, current, edges)[inside]
        level = cycle_means(t, voltage, edges)[inside]
        means.append((charge.mean(), level.mean()))
    (charge_step, level_step), (charge_ref, level_ref) = means
    if abs(level_step - level_ref) < min_step:
        raise MeasureError(f"the pin's mean voltage differs by only {(level_step - level_ref) * 1e3:.3g} mV "
                           "between the runs")
    return float((charge_step - charge_ref) / (level_step - level_ref))
