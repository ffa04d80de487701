"""Measurements on simulated waveforms. Every function raises MeasureError rather than guess."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise", start=None, stop=None):
    """Times where v crosses level, linearly interpolated. edge is rise, fall or both."""
    t, v = _checked(t, v)
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1, v0, v1 = t[change], t[change + 1], v[change], v[change + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level, start=None, stop=None, min_cycles=3):
    """Mean frequency from the first to the last rising crossing in the window."""
    edges = crossings(t, v, level, "rise", start, stop)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"{edges.size} rising edges, need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=None, stop=None, min_cycles=2):
    """High time over period, averaged over whole cycles from rise to rise."""
    rises = crossings(t, v, level, "rise", start, stop)
    falls = crossings(t, v, level, "fall", start, stop)
    if rises.size < min_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, need {min_cycles + 1}")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError("cycle without exactly one falling edge")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def edge_offsets(reference, other):
    """For each reference edge, the signed time to the nearest edge of other (positive: other later)."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or other.size == 0:
        raise MeasureError("no edges to compare")
    for edges in (reference, other):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
            raise MeasureError("edge times must be finite and in order")
    index = np.searchsorted(other, reference)
    before = other[np.clip(index - 1, 0, other.size - 1)]
    after = other[np.clip(index, 0, other.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def phase_error(t, ref, fb, level, start=None, stop=None, min_cycles=3):
    """Mean signed delay of fb's rising edges behind ref's (positive: fb late)."""
    ref_edges = crossings(t, ref, level, "rise", start, stop)
    fb_edges = crossings(t, fb, level, "rise", start, stop)
    if ref_edges.size < min_cycles or fb_edges.size < min_cycles:
        raise MeasureError("too few edges for a phase error")
    return float(np.mean(edge_offsets(ref_edges, fb_edges)))


def edge_delays(t, reference, other, level, edge="rise", start=None, stop=None, min_edges=3):
    """Signed delay from each edge of reference inside the window to the nearest edge of other in the
    same direction (positive: other later). Edges of other are taken from the whole waveform, so an
    edge late in the window still finds its partner. The delay must be under half a period."""
    ref_edges = crossings(t, reference, level, edge, start, stop)
    other_edges = crossings(t, other, level, edge)
    if ref_edges.size < min_edges:
        raise MeasureError(f"{ref_edges.size} reference edges, need {min_edges}")
    offsets = edge_offsets(ref_edges, other_edges)

    # a last reference edge within half a period of the run's end whose partner falls after the end
    # answers to the partner of the edge before; it is left out
    if ref_edges.size > 1:
        half_period = np.median(np.diff(ref_edges)) / 2
        while (ref_edges.size > min_edges and ref_edges[-1] > t[-1] - half_period
               and ref_edges[-1] + offsets[-1] == ref_edges[-2] + offsets[-2]):
            ref_edges, offsets = ref_edges[:-1], offsets[:-1]

    # two reference edges on one edge of other mean that other missed an edge
    if np.unique(ref_edges + offsets).size != offsets.size:
        raise MeasureError("an edge of other answers two reference edges")
    return offsets


def transition_times(t, v, low, high, edge="rise", start=None, stop=None, min_edges=3):
    """Time that each complete edge inside the window spends between low and high: a rise from its
    last crossing of low to its first crossing of high, a fall from its last crossing of high to its
    first crossing of low. A pulse that turns back between the levels is not an edge."""
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError("levels must be finite with low under high")
    if edge == "rise":
        begin_level, end_level = low, high
    elif edge == "fall":
        begin_level, end_level = high, low
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    begins = crossings(t, v, begin_level, edge)
    ends = crossings(t, v, end_level, edge)

    # each end takes the latest begin before it, and only the first end after a begin counts
    index = np.searchsorted(begins, ends) - 1
    first = index >= 0
    first[1:] &= index[1:] != index[:-1]
    begins, ends = begins[index[first]], ends[first]
    inside = np.ones(ends.size, dtype=bool)
    if start is not None:
        inside &= begins >= start
    if stop is not None:
        inside &= ends <= stop
    if np.count_nonzero(inside) < min_edges:
        raise MeasureError(f"{np.count_nonzero(inside)} complete {edge} edges, need {min_edges}")
    return ends[inside] - begins[inside]


def nonoverlap_gaps(t, first, second, level, start=None, stop=None):
    """Every interval in which both phases lie below level, between one falling and the
    other rising. Overlap comes out negative."""
    gaps = []
    for a, b in ((first, second), (second, first)):
        falls = crossings(t, a, level, "fall", start, stop)
        rises = crossings(t, b, level, "rise", start, stop)
        for fall in falls:
            later = rises[rises > fall - 0.5 * _half_period(rises)]
            if later.size:
                gaps.append(later[0] - fall)
    if not gaps:
        raise MeasureError("no phase transitions found")
    return np.array(gaps)


def _half_period(rises):
    if rises.size < 2:
        raise MeasureError("too few rising edges for a period")
    return float(np.median(np.diff(rises))) / 2


def harmonic(t, v, period, order=1, start=None):
    """Amplitude of one harmonic of v over whole periods from start, by direct projection."""
    t, v = _checked(t, v)
    if start is None:
        start = t[0]
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError("start outside the waveform")
    cycles = int(np.floor((t[-1] - start) / period + 1e-9))
    if cycles < 1:
        raise MeasureError("less than one whole period")
    stop = start + cycles * period

    # the simulator's own time points join the even grid, so a pulse narrower than its spacing still counts
    grid = np.linspace(start, stop, 256 * cycles + 1)
    grid = np.union1d(grid, t[(t > start) & (t < stop)])
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * order * (grid - start) / period
    return 2 * abs(np.trapezoid(samples * np.exp(-1j * phase), grid)) / (stop - start)


def spur_dbc(ripple_amplitude, kv_hz_per_v, f_ref, order=1):
    """Sideband of narrow-band FM: beta = Kv·A/f_m, sideband beta/2 relative to the carrier."""
    if not (np.isfinite(kv_hz_per_v) and kv_hz_per_v > 0 and np.isfinite(f_ref) and f_ref > 0):
        raise MeasureError("ring gain and reference must be positive")
    if not (np.isfinite(ripple_amplitude) and ripple_amplitude >= 0):
        raise MeasureError("ripple amplitude must be finite and not negative")
    if order < 1:
        raise MeasureError("harmonic order must be 1 or more")
    beta = kv_hz_per_v * ripple_amplitude / (order * f_ref)
    if beta <= 0:
        return -300.0
    return 20 * np.log10(beta / 2)


def average_power(t, current, vdd, start=None, stop=None):
    """Mean power drawn from a supply whose source current is current (ngspice sign: negative
    when the source delivers)."""
    t, current = _checked(t, current)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    inside = (t >= start) & (t <= stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.interp(tt, t, current)
    return -vdd * np.trapezoid(ii, tt) / (stop - start)


def charge(t, current, start, stop):
    """Charge carried by a current over a window."""
    t, current = _checked(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    inside = (t >= start) & (t <= stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(tt, t, current), tt))


def worst(values, kind):
    """The worst of several figures: kind 'min' when a low value is bad, 'max' when high is."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise MeasureError(f"unknown kind {kind!r}")


def tuning_shift(volts, freqs, start, delta_f):
    """Control-voltage change from start that moves the frequency by delta_f, along the
    piecewise-linear curve through the points. The end segments are extended beyond the points."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise MeasureError("need two or more points of a tuning curve")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and np.isfinite(start) and np.isfinite(delta_f)):
        raise MeasureError("tuning curve holds non-finite values")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("repeated control voltage")
    slopes = np.diff(freqs)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise MeasureError("tuning curve is not monotonic")
    if not volts[0] <= start <= volts[-1]:
        raise MeasureError("start lies outside the tuning curve")
    target = np.interp(start, volts, freqs) + delta_f

    # walk the curve in order of rising frequency
    if slopes[0] < 0:
        volts, freqs = volts[::-1], freqs[::-1]
    if target < freqs[0]:
        segment = 0
    elif target > freqs[-1]:
        segment = volts.size - 2
    else:
        segment = min(int(np.searchsorted(freqs, target, side="right")) - 1, volts.size - 2)
    v0, v1, f0, f1 = volts[segment], volts[segment + 1], freqs[segment], freqs[segment + 1]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0) - start)


def pulses(t, v, level, start=None, stop=None):
    """Complete high pulses inside the window, as rows of (rise, fall) crossing times."""
    rises = crossings(t, v, level, "rise", start, stop)
    falls = crossings(t, v, level, "fall", start, stop)
    rows = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            rows.append((rise, after[0]))
    return np.array(rows, dtype=float).reshape(-1, 2)


def any_above(t, v, level, start, stop):
    """Whether v exceeds level anywhere from start to stop."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    inside = (t >= start) & (t <= stop)
    ends = np.interp([start, stop], t, v)
    return bool(np.any(v[inside] > level) or np.any(ends > level))


def latest_before(edges, times):
    """For each time, the latest edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
        raise MeasureError("edge times must be finite, in order, and at least one")
    if not np.all(np.isfinite(times)):
        raise MeasureError("times must be finite")
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a time lies before the first edge")
    return edges[index]


def cycles_between(clock_edges, marks):
    """Clock edges after each mark up to and including the next one, for every consecutive pair."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    for edges in (clock_edges, marks):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
            raise MeasureError("edge times must be finite and in order")
    if marks.size < 2:
        raise MeasureError("need two marks for a count")
    if clock_edges.size == 0 or marks[0] < clock_edges[0] or marks[-1] > clock_edges[-1]:
        raise MeasureError("the clock edges do not cover the marks")
    index = np.searchsorted(clock_edges, marks, side="right")
    return np.diff(index)


def sample_word(t, bits, level, at):
    """Unsigned integer read from bit waveforms (most significant first) at one time."""
    if not bits:
        raise MeasureError("no bits to read")
    word = 0
    for v in bits:
        tt, v = _checked(t, v)
        if not tt[0] <= at <= tt[-1]:
            raise MeasureError("read time outside the waveform")
        word = 2 * word + int(np.interp(at, tt, v) >= level)
    return word


def zero_crossing(points):
    """Abscissa where a sampled function crosses zero, on the straight line through the two
    neighbouring samples that bracket it. points: (x, y) pairs in any order. A sample exactly at
    zero counts as below. More than one crossing is an error."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise MeasureError("need two or more (x, y) samples")
    if not np.all(np.isfinite(points)):
        raise MeasureError("samples hold non-finite values")
    points = points[np.argsort(points[:, 0])]
    if np.any(np.diff(points[:, 0]) <= 0):
        raise MeasureError("repeated abscissa")
    above = points[:, 1] > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise MeasureError("the samples do not change sign")
    if change.size > 1:
        raise MeasureError("the samples change sign more than once")
    (x0, y0), (x1, y1) = points[change[0]], points[change[0] + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))
