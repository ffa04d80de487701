import math

import numpy as np
import pytest

from mahclk import measure
from mahclk.measure import MeasureError

HIGH = 0.7
LEVEL = 0.35


def wave(highs, stop, edge=2e-12):
    """Trapezoid wave from 0 to HIGH, high over each (rise, fall) pair of edge starts. Every edge
    crosses LEVEL half an edge time after it starts."""
    t, v = [0.0], [0.0]
    for rise, fall in highs:
        t += [rise, rise + edge, fall, fall + edge]
        v += [0.0, HIGH, HIGH, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def clock(period, duty, cycles, delay=100e-12, stop=None):
    highs = [(delay + k * period, delay + (k + duty) * period) for k in range(cycles)]
    return wave(highs, delay + cycles * period if stop is None else stop)


def near(expected, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would swallow pC and ps figures."""
    return pytest.approx(expected, rel=rel, abs=0)


# crossings

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0]) * 1e-9
    v = np.array([0.0, 0.2, 1.0, 0.6, -0.2])
    assert measure.crossings(t, v, 0.5, "rise") == near([1.75e-9], 1e-12)
    assert measure.crossings(t, v, 0.5, "fall") == near([4.375e-9], 1e-12)
    assert measure.crossings(t, v, 0.5, "both") == near([1.75e-9, 4.375e-9], 1e-12)


def test_crossings_tell_rise_from_fall():
    t, v = clock(1e-9, 0.3, 3)
    rises = measure.crossings(t, v, LEVEL, "rise")
    falls = measure.crossings(t, v, LEVEL, "fall")
    assert rises == near(0.101e-9 + np.arange(3) * 1e-9)
    assert falls == near(0.401e-9 + np.arange(3) * 1e-9)


def test_crossings_window():
    t, v = clock(1e-9, 0.5, 5)
    rises = measure.crossings(t, v, LEVEL, "rise", start=1.5e-9, stop=3.5e-9)
    assert rises == near([2.101e-9, 3.101e-9])


def test_crossings_unknown_edge():
    t, v = clock(1e-9, 0.5, 2)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, LEVEL, "up")


# frequency and duty

def test_frequency_of_clock():
    t, v = clock(200e-12, 0.3, 20)
    assert measure.frequency(t, v, LEVEL) == near(5e9)


def test_frequency_keeps_to_window():
    slow = [(100e-12 + k * 400e-12, 300e-12 + k * 400e-12) for k in range(5)]
    fast = [(2.1e-9 + k * 200e-12, 2.2e-9 + k * 200e-12) for k in range(20)]
    t, v = wave(slow + fast, 6.2e-9)
    assert measure.frequency(t, v, LEVEL, start=2e-9) == near(5e9)
    assert measure.frequency(t, v, LEVEL, stop=1.95e-9) == near(2.5e9)


def test_frequency_needs_enough_edges():
    t, v = clock(200e-12, 0.5, 3)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, LEVEL)
    assert measure.frequency(t, v, LEVEL, min_cycles=2) == near(5e9)


def test_duty_of_clock():
    t, v = clock(400e-12, 0.3, 10)
    assert measure.duty(t, v, LEVEL) == near(0.3)


def test_duty_of_inverted_clock():
    t, v = clock(400e-12, 0.3, 10)
    assert measure.duty(t, HIGH - v, LEVEL) == near(0.7)


def test_duty_needs_enough_edges():
    t, v = clock(400e-12, 0.5, 2)
    with pytest.raises(MeasureError):
        measure.duty(t, v, LEVEL)


# edges and phase

def test_edge_offsets_take_nearest_edge_with_sign():
    offsets = measure.edge_offsets([10.0, 20.0, 30.0], [7.0, 21.5, 29.0, 40.0])
    assert offsets == pytest.approx([-3.0, 1.5, -1.0])


@pytest.mark.parametrize("reference, other", [
    ([], [1.0, 2.0]),
    ([1.0, 2.0], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, math.inf]),
    ([1.0, 2.0], [3.0, 2.5, 4.0]),
    ([2.0, 1.0], [1.0, 2.0]),
])
def test_edge_offsets_reject_bad_edges(reference, other):
    with pytest.raises(MeasureError):
        measure.edge_offsets(reference, other)


def test_phase_error_positive_when_fb_late():
    ref = clock(4e-9, 0.5, 6, delay=0.5e-9, stop=25e-9)
    fb = clock(4e-9, 0.25, 6, delay=0.5e-9 + 30e-12, stop=25e-9)
    t = np.union1d(ref[0], fb[0])
    error = measure.phase_error(t, np.interp(t, *ref), np.interp(t, *fb), LEVEL)
    assert error == near(30e-12, 1e-6)


def test_phase_error_negative_when_fb_early():
    ref = clock(4e-9, 0.5, 6, delay=0.5e-9, stop=25e-9)
    fb = clock(4e-9, 0.25, 6, delay=0.5e-9 - 45e-12, stop=25e-9)
    t = np.union1d(ref[0], fb[0])
    error = measure.phase_error(t, np.interp(t, *ref), np.interp(t, *fb), LEVEL)
    assert error == near(-45e-12, 1e-6)


def test_phase_error_needs_enough_edges():
    ref = clock(4e-9, 0.5, 2, delay=0.5e-9, stop=10e-9)
    with pytest.raises(MeasureError):
        measure.phase_error(ref[0], ref[1], ref[1], LEVEL)


# non-overlap

def two_phases(period, first_high, gap_after_first, gap_after_second, cycles=8):
    """first is high for first_high; second rises gap_after_first after first falls, and first
    rises again gap_after_second after second falls."""
    second_high = period - first_high - gap_after_first - gap_after_second
    first = clock(period, first_high / period, cycles, delay=50e-12, stop=(cycles + 1) * period)
    second = clock(period, second_high / period, cycles, delay=50e-12 + first_high + gap_after_first,
                   stop=(cycles + 1) * period)
    t = np.union1d(first[0], second[0])
    return t, np.interp(t, *first), np.interp(t, *second)


def test_nonoverlap_gaps_known_gaps():
    t, first, second = two_phases(333.3e-12, 140e-12, 20e-12, 35e-12)
    gaps = measure.nonoverlap_gaps(t, first, second, LEVEL)
    assert gaps.size >= 14
    assert np.all((np.abs(gaps - 20e-12) < 1e-15) | (np.abs(gaps - 35e-12) < 1e-15))
    assert np.sum(np.abs(gaps - 20e-12) < 1e-15) >= 7
    assert np.sum(np.abs(gaps - 35e-12) < 1e-15) >= 7
    assert np.sort(measure.nonoverlap_gaps(t, second, first, LEVEL)) == pytest.approx(np.sort(gaps), abs=1e-15)


def test_nonoverlap_gaps_overlap_is_negative():
    t, first, second = two_phases(333.3e-12, 140e-12, -15e-12, 25e-12)
    gaps = measure.nonoverlap_gaps(t, first, second, LEVEL)
    assert gaps.min() == pytest.approx(-15e-12, abs=1e-15)
    assert gaps.max() == pytest.approx(25e-12, abs=1e-15)


def test_nonoverlap_gaps_without_transitions():
    t = np.linspace(0, 1e-9, 101)
    low = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.nonoverlap_gaps(t, low, low, LEVEL)


def test_nonoverlap_gaps_too_few_edges():
    t, first, second = two_phases(333.3e-12, 140e-12, 20e-12, 35e-12, cycles=1)
    with pytest.raises(MeasureError):
        measure.nonoverlap_gaps(t, first, second, LEVEL)


# harmonic and spur

def test_harmonic_of_sine():
    period = 4e-9
    t = np.linspace(0, 10e-9, 10001)
    v = 0.35 + 2e-3 * np.sin(2 * np.pi * (t - 1e-9) / period + 0.4) + 0.5e-3 * np.cos(4 * np.pi * t / period)
    v[t < 1e-9] += 0.1
    assert measure.harmonic(t, v, period, start=1e-9) == near(2e-3, 1e-3)
    assert measure.harmonic(t, v, period, order=2, start=1e-9) == near(0.5e-3, 1e-3)
    assert measure.harmonic(t, v, period, order=3, start=1e-9) < 1e-6


def test_harmonic_of_narrow_pulses():
    """Pulses narrower than a 256th of the period, as a pump leaves on the control voltage."""
    period, width, edge, height = 4e-9, 5e-12, 1e-12, 1e-3
    t, v = [0.0], [0.0]
    for k in range(8):
        begin = k * period + 1.003e-9
        t += [begin, begin + edge, begin + edge + width, begin + 2 * edge + width]
        v += [0.0, height, height, 0.0]
    t.append(8 * period)
    v.append(0.0)
    fundamental = 2 * height * (width + edge) / period
    assert measure.harmonic(np.array(t), np.array(v), period) == near(fundamental, 1e-2)


@pytest.mark.parametrize("period, start", [(0.0, None), (-4e-9, None), (math.nan, None), (4e-9, -1e-9), (4e-9, 9e-9)])
def test_harmonic_rejects_bad_period_or_start(period, start):
    t = np.linspace(0, 9e-9, 901)
    with pytest.raises(MeasureError):
        measure.harmonic(t, np.sin(t / 1e-9), period, start=start)


def test_harmonic_needs_one_period():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(MeasureError):
        measure.harmonic(t, np.sin(t / 1e-9), 4e-9)


def test_spur_matches_narrow_band_fm():
    expected = 20 * math.log10(2e9 * 1e-3 / 250e6 / 2)
    assert expected == pytest.approx(-47.96, abs=0.01)
    assert measure.spur_dbc(1e-3, 2e9, 250e6) == pytest.approx(expected, abs=1e-9)
    assert measure.spur_dbc(2e-3, 2e9, 250e6) == pytest.approx(expected + 6.0206, abs=1e-3)
    assert measure.spur_dbc(1e-3, 2e9, 250e6, order=2) == pytest.approx(expected - 6.0206, abs=1e-3)


def test_spur_without_ripple():
    assert measure.spur_dbc(0.0, 2e9, 250e6) <= -300


@pytest.mark.parametrize("ripple, kv, f_ref", [
    (1e-3, 0.0, 250e6), (1e-3, -2e9, 250e6), (1e-3, 2e9, 0.0), (1e-3, 2e9, -250e6),
    (math.nan, 2e9, 250e6), (-1e-3, 2e9, 250e6), (1e-3, math.nan, 250e6), (1e-3, 2e9, math.inf),
])
def test_spur_rejects_bad_input(ripple, kv, f_ref):
    with pytest.raises(MeasureError):
        measure.spur_dbc(ripple, kv, f_ref)


# supply power and charge

def ramp_current():
    """Source current falling 1 mA every ns, sampled once a ns: the source delivers a growing current."""
    t = np.arange(5) * 1e-9
    return t, -1e-3 * np.arange(5)


def test_average_power_sign_and_window():
    t, current = ramp_current()
    assert measure.average_power(t, current, 0.7) == near(0.7 * 2e-3)
    assert measure.average_power(t, current, 0.7, 0.5e-9, 1.5e-9) == near(0.7e-3)
    assert measure.average_power(t, current, 0.7, 1.25e-9, 3.75e-9) == near(0.7 * 2.5e-3)


def test_average_power_of_absorbing_source_is_negative():
    t, current = ramp_current()
    assert measure.average_power(t, -current, 0.7, 0.5e-9, 1.5e-9) == near(-0.7e-3)


def test_average_power_of_steps():
    t = np.array([0.0, 2e-9, 2.001e-9, 4e-9])
    current = np.array([-2e-3, -2e-3, -1e-3, -1e-3])
    assert measure.average_power(t, current, 0.7, 2.5e-9, 3.5e-9) == near(0.7e-3)
    assert measure.average_power(t, current, 0.7, 0.5e-9, 1.5e-9) == near(1.4e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_average_power_rejects_bad_window(start, stop):
    t, current = ramp_current()
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, start, stop)


def test_charge_of_triangle():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, 2e-3, 0.0, 0.0])
    assert measure.charge(t, current, 0.0, 3e-9) == near(2e-12)
    assert measure.charge(t, current, 0.5e-9, 1e-9) == near(0.75e-12)
    assert measure.charge(t, -current, 0.0, 2e-9) == near(-2e-12)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 4e-9), (2e-9, 2e-9), (2e-9, 1e-9)])
def test_charge_rejects_bad_window(start, stop):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError):
        measure.charge(t, np.ones(4), start, stop)


# worst

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], np.array([1.0, 3.0, 2.0])])
def test_worst_picks_either_end(values):
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


def test_worst_keeps_sign():
    assert measure.worst([-20e-12, 15e-12], "min") == -20e-12
    assert measure.worst([15e-12, -20e-12], "max") == 15e-12


@pytest.mark.parametrize("values, kind", [
    ([], "min"), ([1.0, math.nan], "min"), ([math.inf, 1.0], "max"), ([1.0, 2.0], "mean"),
])
def test_worst_rejects_bad_input(values, kind):
    with pytest.raises(MeasureError):
        measure.worst(values, kind)


# tuning curve

RISING = ([0.2, 0.35, 0.5], [4.0e9, 4.3e9, 4.9e9])


def test_tuning_shift_both_ways():
    assert measure.tuning_shift(*RISING, 0.3, 0.2e9) == near(0.075)
    assert measure.tuning_shift(*RISING, 0.3, -0.1e9) == near(-0.05)
    assert abs(measure.tuning_shift(*RISING, 0.35, 0.0)) < 1e-12


def test_tuning_shift_on_falling_curve():
    volts, freqs = RISING
    assert measure.tuning_shift(volts, freqs[::-1], 0.35, 0.3e9) == near(-0.075)
    assert measure.tuning_shift(volts, freqs[::-1], 0.5, 0.15e9) == near(-0.075)


def test_tuning_shift_points_in_any_order():
    assert measure.tuning_shift([0.5, 0.2, 0.35], [4.9e9, 4.0e9, 4.3e9], 0.3, 0.2e9) == near(0.075)


def test_tuning_shift_extends_end_segments():
    assert measure.tuning_shift(*RISING, 0.5, 0.3e9) == near(0.075)
    assert measure.tuning_shift(*RISING, 0.2, -0.15e9) == near(-0.075)


@pytest.mark.parametrize("volts, freqs, start", [
    ([0.2], [4.0e9], 0.2),
    ([0.2, 0.35, 0.5], [4.0e9, 4.3e9], 0.3),
    ([0.2, 0.35, 0.35], [4.0e9, 4.3e9, 4.9e9], 0.3),
    ([0.2, 0.35, 0.5], [4.0e9, 4.3e9, 4.2e9], 0.3),
    ([0.2, 0.35, 0.5], [4.0e9, math.nan, 4.9e9], 0.3),
    ([0.2, 0.35, 0.5], [4.0e9, 4.3e9, 4.9e9], 0.6),
    ([0.2, 0.35, 0.5], [4.0e9, 4.3e9, 4.9e9], math.nan),
])
def test_tuning_shift_rejects_bad_curve(volts, freqs, start):
    with pytest.raises(MeasureError):
        measure.tuning_shift(volts, freqs, start, 0.1e9)


# pulses

def test_pulses_of_clock():
    t, v = clock(400e-12, 0.3, 4)
    rows = measure.pulses(t, v, LEVEL)
    assert rows.shape == (4, 2)
    assert rows[:, 0] == near(101e-12 + np.arange(4) * 400e-12)
    assert rows[:, 1] - rows[:, 0] == near(np.full(4, 120e-12))


def test_pulses_of_inverted_clock_are_low_times():
    t, v = clock(400e-12, 0.3, 4)
    rows = measure.pulses(t, HIGH - v, LEVEL)
    assert rows[:, 1] - rows[:, 0] == near(np.full(rows.shape[0], 280e-12))


def test_pulses_keep_whole_pulses_in_window():
    t, v = clock(400e-12, 0.3, 4)
    rows = measure.pulses(t, v, LEVEL, start=200e-12, stop=1.3e-9)
    assert rows[:, 0] == near([501e-12, 901e-12])


def test_pulses_of_flat_signal():
    t = np.linspace(0, 1e-9, 11)
    assert measure.pulses(t, np.zeros_like(t), LEVEL).shape == (0, 2)


# level check

def test_any_above_sees_between_samples():
    t = np.array([0.0, 2e-9, 4e-9])
    v = np.array([0.0, 0.5, 0.0])
    assert not measure.any_above(t, v, 0.4, 0.0, 1.5e-9)
    assert measure.any_above(t, v, 0.4, 0.0, 1.9e-9)
    assert measure.any_above(t, v, 0.4, 1e-9, 3e-9)
    assert not measure.any_above(t, v, 0.6, 0.0, 4e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9)])
def test_any_above_rejects_bad_window(start, stop):
    t = np.array([0.0, 2e-9, 4e-9])
    with pytest.raises(MeasureError):
        measure.any_above(t, np.zeros(3), 0.4, start, stop)


# garbled waveforms

def waveform_calls():
    return {
        "crossings": lambda t, v: measure.crossings(t, v, LEVEL),
        "frequency": lambda t, v: measure.frequency(t, v, LEVEL, min_cycles=1),
        "duty": lambda t, v: measure.duty(t, v, LEVEL, min_cycles=1),
        "phase_error": lambda t, v: measure.phase_error(t, v, v, LEVEL, min_cycles=1),
        "nonoverlap_gaps": lambda t, v: measure.nonoverlap_gaps(t, v, HIGH - v, LEVEL),
        "harmonic": lambda t, v: measure.harmonic(t, v, 1e-9),
        "average_power": lambda t, v: measure.average_power(t, v, 0.7),
        "charge": lambda t, v: measure.charge(t, v, 0.0, 3e-9),
        "pulses": lambda t, v: measure.pulses(t, v, LEVEL),
        "any_above": lambda t, v: measure.any_above(t, v, LEVEL, 0.0, 3e-9),
    }


def garbled_waveforms():
    t, v = clock(1e-9, 0.5, 3, stop=3.5e-9)
    reversed_pair = t.copy()
    reversed_pair[[3, 4]] = reversed_pair[[4, 3]]
    repeated = t.copy()
    repeated[4] = repeated[3]
    with_nan = v.copy()
    with_nan[5] = math.nan
    return {
        "empty": (np.array([]), np.array([])),
        "one point": (t[:1], v[:1]),
        "nan in signal": (t, with_nan),
        "inf in time": (np.where(np.arange(t.size) == 2, math.inf, t), v),
        "time reversed": (reversed_pair, v),
        "time repeated": (repeated, v),
        "lengths differ": (t, v[:-1]),
        "two dimensional": (np.vstack([t, t]), np.vstack([v, v])),
    }


def test_clean_waveform_is_accepted():
    t, v = clock(1e-9, 0.5, 3, stop=3.5e-9)
    for call in waveform_calls().values():
        call(t, v)


@pytest.mark.parametrize("call", waveform_calls().keys())
@pytest.mark.parametrize("garble", garbled_waveforms().keys())
def test_garbled_waveform_raises(call, garble):
    t, v = garbled_waveforms()[garble]
    with pytest.raises(MeasureError):
        waveform_calls()[call](t, v)


# transition times and edge delays

def shaped(highs, stop, rise, fall):
    """Trapezoid from 0 to HIGH with its own rise and fall times, high over each (rise, fall) pair
    of edge starts. A 20 to 80 % transition takes 0.6 of the edge, and the half level is crossed
    half an edge after it starts."""
    t, v = [0.0], [0.0]
    for up, down in highs:
        t += [up, up + rise, down, down + fall]
        v += [0.0, HIGH, HIGH, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def shaped_clock(period, width, cycles, rise, fall, delay=100e-12):
    highs = [(delay + k * period, delay + k * period + width) for k in range(cycles)]
    return shaped(highs, delay + (cycles + 1) * period, rise, fall)


def test_transition_times_tell_rise_from_fall():
    t, v = shaped_clock(400e-12, 150e-12, 6, 20e-12, 35e-12)
    rises = measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise")
    falls = measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "fall")
    assert rises == near(np.full(6, 12e-12), 1e-6)
    assert falls == near(np.full(6, 21e-12), 1e-6)


def test_transition_times_follow_the_levels():
    t, v = shaped_clock(400e-12, 150e-12, 4, 20e-12, 20e-12)
    assert measure.transition_times(t, v, 0.1 * HIGH, 0.9 * HIGH, "rise") == near(np.full(4, 16e-12), 1e-6)


def test_transition_times_keep_whole_edges_in_window():
    t, v = shaped_clock(400e-12, 150e-12, 6, 20e-12, 40e-12)
    # the first rise starts at 100 ps and the fourth fall ends at 1.49 ns
    rises = measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise", start=106e-12, stop=1.5e-9)
    falls = measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "fall", start=0.0, stop=1.48e-9)
    assert rises.size == 3
    assert falls.size == 3


def test_transition_times_of_uneven_edges():
    """A rise that dips below the lower level again starts at its last crossing of it, and a rise
    that dips below the upper level after reaching it ends at its first crossing."""
    rise = [0.0, 100e-12, 110e-12, 115e-12, 130e-12, 150e-12]
    level = [0.0, 0.0, 0.5 * HIGH, 0.1 * HIGH, 0.1 * HIGH, HIGH]
    dip = [200e-12, 203e-12, 206e-12, 209e-12, 212e-12, 260e-12, 280e-12, 400e-12]
    level_dip = [0.0, 0.9 * HIGH, 0.7 * HIGH, 0.9 * HIGH, HIGH, HIGH, 0.0, 0.0]
    t = np.array(rise + [180e-12, 190e-12] + dip)
    v = np.array(level + [HIGH, 0.0] + level_dip)
    times = measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise", min_edges=2)
    # 0.1 to 1.0 of HIGH over 20 ps, then 0 to 0.9 of HIGH over 3 ps
    assert times == near([20e-12 * 0.6 / 0.9, 3e-12 * 0.6 / 0.9], 1e-6)


def test_transition_times_skip_a_runt():
    t, v = shaped_clock(400e-12, 150e-12, 4, 20e-12, 20e-12)
    runt_t = np.array([1.8e-9, 1.81e-9, 1.82e-9])
    runt_v = np.array([0.0, 0.5 * HIGH, 0.0])
    keep = t < 1.75e-9
    t = np.concatenate((t[keep], runt_t, [2.0e-9]))
    v = np.concatenate((v[keep], runt_v, [0.0]))
    assert measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise") == near(np.full(4, 12e-12), 1e-6)


@pytest.mark.parametrize("low, high, edge", [
    (0.8 * HIGH, 0.2 * HIGH, "rise"), (0.5 * HIGH, 0.5 * HIGH, "fall"), (math.nan, 0.8 * HIGH, "rise"),
    (0.2 * HIGH, math.inf, "rise"), (0.2 * HIGH, 0.8 * HIGH, "up"),
])
def test_transition_times_reject_bad_levels(low, high, edge):
    t, v = shaped_clock(400e-12, 150e-12, 4, 20e-12, 20e-12)
    with pytest.raises(MeasureError):
        measure.transition_times(t, v, low, high, edge)


def test_transition_times_need_enough_edges():
    t, v = shaped_clock(400e-12, 150e-12, 2, 20e-12, 20e-12)
    with pytest.raises(MeasureError):
        measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise")
    with pytest.raises(MeasureError):
        measure.transition_times(t, np.zeros_like(v), 0.2 * HIGH, 0.8 * HIGH, "fall", min_edges=1)
    assert measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise", min_edges=2).size == 2


def delayed_pair(rise_delay, fall_delay, cycles=6, period=400e-12, skip=()):
    """reference and its copy, whose edges start rise_delay and fall_delay later, on one grid. The
    copy leaves out the pulses numbered in skip."""
    highs = [(100e-12 + k * period, 250e-12 + k * period) for k in range(cycles)]
    stop = 100e-12 + (cycles + 1) * period
    reference = shaped(highs, stop, 10e-12, 10e-12)
    copies = [(up + rise_delay, down + fall_delay) for k, (up, down) in enumerate(highs) if k not in skip]
    other = shaped(copies, stop, 10e-12, 10e-12)
    t = np.union1d(reference[0], other[0])
    return t, np.interp(t, *reference), np.interp(t, *other)


def test_edge_delays_tell_rise_from_fall():
    t, reference, other = delayed_pair(9e-12, 23e-12)
    rises = measure.edge_delays(t, reference, other, LEVEL, "rise")
    falls = measure.edge_delays(t, reference, other, LEVEL, "fall")
    assert rises == near(np.full(6, 9e-12), 1e-6)
    assert falls == near(np.full(6, 23e-12), 1e-6)


def test_edge_delays_keep_sign():
    t, reference, other = delayed_pair(-7e-12, 15e-12)
    assert measure.edge_delays(t, reference, other, LEVEL, "rise") == near(np.full(6, -7e-12), 1e-6)
    assert measure.edge_delays(t, other, reference, LEVEL, "fall") == near(np.full(6, -15e-12), 1e-6)


def test_edge_delays_find_partners_beyond_the_window():
    t, reference, other = delayed_pair(30e-12, 30e-12)
    # the fourth reference rise crosses at 1.305 ns and its partner at 1.335 ns
    delays = measure.edge_delays(t, reference, other, LEVEL, "rise", start=0.0, stop=1.32e-9)
    assert delays == near(np.full(4, 30e-12), 1e-6)


def test_edge_delays_leave_out_a_partner_after_the_end():
    t, reference, other = delayed_pair(12e-12, 12e-12)
    # the run ends as the last reference fall (2.255 ns) is done, before its partner's starts
    end = np.searchsorted(t, 250e-12 + 5 * 400e-12 + 12e-12)
    delays = measure.edge_delays(t[:end], reference[:end], other[:end], LEVEL, "fall")
    assert delays == near(np.full(5, 12e-12), 1e-6)


def test_edge_delays_of_an_edge_missed_before_the_end():
    t, reference, other = delayed_pair(12e-12, 12e-12, skip={5})
    # the last copy pulse is missing although the run goes on a period past its place
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, other, LEVEL, "fall")


def test_edge_delays_of_a_missed_edge():
    t, reference, other = delayed_pair(12e-12, 12e-12, skip={3})
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, other, LEVEL, "rise")
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, other, LEVEL, "fall")


def test_edge_delays_need_enough_edges():
    t, reference, other = delayed_pair(12e-12, 12e-12, cycles=2)
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, other, LEVEL, "fall")
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, np.zeros_like(other), LEVEL, "fall", min_edges=1)
    with pytest.raises(MeasureError):
        measure.edge_delays(t, reference, other, LEVEL, "both ways")


def edge_timing_calls(t, v):
    """The edge timing measures on one waveform, which also serves as its own delayed copy."""
    partner = np.nan_to_num(v)
    return {
        "transition_times": lambda: measure.transition_times(t, v, 0.2 * HIGH, 0.8 * HIGH, "rise", min_edges=1),
        "edge_delays reference": lambda: measure.edge_delays(t, v, partner, LEVEL, min_edges=1),
        "edge_delays other": lambda: measure.edge_delays(t, partner, v, LEVEL, min_edges=1),
    }


def test_clean_waveform_is_accepted_for_edge_timing():
    t, v = clock(1e-9, 0.5, 3, stop=3.5e-9)
    for call in edge_timing_calls(t, v).values():
        assert np.all(call() >= 0)


@pytest.mark.parametrize("call", ["transition_times", "edge_delays reference", "edge_delays other"])
@pytest.mark.parametrize("garble", garbled_waveforms().keys())
def test_garbled_waveform_raises_for_edge_timing(call, garble):
    t, v = garbled_waveforms()[garble]
    with pytest.raises(MeasureError):
        edge_timing_calls(t, v)[call]()
