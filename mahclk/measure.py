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
    cycles = int(np.floor((t[-1] - start) / period + 1e-9))
    if cycles < 1:
        raise MeasureError("less than one whole period")
    stop = start + cycles * period
    grid = np.linspace(start, stop, 256 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * order * (grid - start) / period
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def spur_dbc(ripple_amplitude, kv_hz_per_v, f_ref, order=1):
    """Sideband of narrow-band FM: beta = Kv·A/f_m, sideband beta/2 relative to the carrier."""
    if kv_hz_per_v <= 0 or f_ref <= 0:
        raise MeasureError("ring gain and reference must be positive")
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
