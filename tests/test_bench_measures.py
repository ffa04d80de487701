import math

import numpy as np
import pytest

from mahclk import measure
from mahclk.measure import MeasureError
from synthetic import LEVEL, VDD, near, steps, wave


# latest edge before a time

def test_latest_before_takes_edge_at_or_before():
    edges = [1.0, 2.0, 3.0]
    found = measure.latest_before(edges, [1.0, 1.5, 2.0, 2.99, 3.0, 10.0])
    assert found.tolist() == [1.0, 1.0, 2.0, 2.0, 3.0, 3.0]


def test_latest_before_of_one_time():
    found = measure.latest_before([1e-9, 2e-9], 1.7e-9)
    assert found.shape == (1,)
    assert found[0] == 1e-9


@pytest.mark.parametrize("edges, times", [
    ([], [1.0]),
    ([1.0, 2.0], [0.5]),
    ([1.0, 2.0], [1.5, 0.999]),
    ([1.0, math.nan], [1.5]),
    ([2.0, 1.0], [2.5]),
    ([1.0, 2.0], [math.nan]),
    ([[1.0, 2.0]], [1.5]),
])
def test_latest_before_rejects_bad_input(edges, times):
    with pytest.raises(MeasureError):
        measure.latest_before(edges, times)


# clock edges between marks

def test_cycles_between_counts_whole_frames():
    clock = np.arange(21) * 1.0
    assert measure.cycles_between(clock, [2.5, 5.5, 9.5]).tolist() == [3, 4]


def test_cycles_between_counts_an_edge_on_a_mark_in_the_frame_it_closes():
    clock = np.arange(21) * 1.0
    assert measure.cycles_between(clock, [2.0, 5.5]).tolist() == [3]
    assert measure.cycles_between(clock, [1.5, 5.0]).tolist() == [4]
    assert measure.cycles_between(clock, [2.0, 6.0, 13.0]).tolist() == [4, 7]


def test_cycles_between_of_a_divider():
    ring = 0.1e-9 + np.arange(200) / 6e9
    launches = ring[[5, 29, 53, 78]]
    counts = measure.cycles_between(ring, launches)
    assert counts.tolist() == [24, 24, 25]
    assert counts.dtype.kind == "i"


@pytest.mark.parametrize("clock, marks", [
    (np.arange(10.0), [3.0]),
    (np.arange(10.0), []),
    (np.array([]), [1.0, 2.0]),
    (np.arange(10.0), [-0.5, 3.0]),
    (np.arange(10.0), [3.0, 9.5]),
    (np.arange(10.0), [5.0, 3.0]),
    (np.arange(10.0), [3.0, math.nan]),
    (np.arange(10.0)[::-1], [3.0, 5.0]),
    (np.where(np.arange(10) == 4, math.nan, np.arange(10.0)), [3.0, 5.0]),
])
def test_cycles_between_rejects_bad_input(clock, marks):
    with pytest.raises(MeasureError):
        measure.cycles_between(clock, marks)


# word from bit waveforms

def word_waves():
    """Four bits, most significant first, holding 1011 until 2 ns and 0110 after it."""
    stop = 4e-9
    before, after = 0b1011, 0b0110
    bits = []
    for bit in reversed(range(4)):
        first, second = (before >> bit) & 1, (after >> bit) & 1
        bits.append(steps([(0.0, VDD * first), (2e-9, VDD * second)], stop, ramp=10e-12))
    time = bits[0][0]
    return time, [v for _, v in bits]


def test_sample_word_reads_most_significant_first():
    t, bits = word_waves()
    assert measure.sample_word(t, bits, LEVEL, 1e-9) == 0b1011
    assert measure.sample_word(t, bits, LEVEL, 3e-9) == 0b0110
    assert measure.sample_word(t, bits[::-1], LEVEL, 1e-9) == 0b1101


def test_sample_word_at_the_ends_and_mid_edge():
    t, bits = word_waves()
    assert measure.sample_word(t, bits, LEVEL, t[0]) == 0b1011
    assert measure.sample_word(t, bits, LEVEL, t[-1]) == 0b0110
    assert measure.sample_word(t, bits, LEVEL, 2e-9 + 4e-12) == 0b1011
    assert measure.sample_word(t, bits, LEVEL, 2e-9 + 6e-12) == 0b0110


def test_sample_word_of_one_bit():
    t, bits = word_waves()
    assert measure.sample_word(t, bits[:1], LEVEL, 1e-9) == 1
    assert measure.sample_word(t, bits[1:2], LEVEL, 1e-9) == 0


@pytest.mark.parametrize("garble", ["no bits", "before", "after", "nan time", "nan bit", "short bit"])
def test_sample_word_rejects_bad_input(garble):
    t, bits = word_waves()
    at = 1e-9
    if garble == "no bits":
        bits = []
    elif garble == "before":
        at = -1e-12
    elif garble == "after":
        at = t[-1] + 1e-12
    elif garble == "nan time":
        at = math.nan
    elif garble == "nan bit":
        bits[2] = np.where(np.arange(t.size) == 1, math.nan, bits[2])
    elif garble == "short bit":
        bits[3] = bits[3][:-1]
    with pytest.raises(MeasureError):
        measure.sample_word(t, bits, LEVEL, at)


# zero crossing of sampled points

def test_zero_crossing_rising_and_falling():
    assert measure.zero_crossing([(0.0, -2.0), (1.0, 2.0)]) == near(0.5)
    assert measure.zero_crossing([(0.0, 3.0), (3.0, -1.0)]) == near(2.25)


def test_zero_crossing_uses_the_bracketing_pair():
    points = [(-50e-12, -3e-15), (50e-12, 1e-15), (150e-12, 9e-15), (-150e-12, -20e-15)]
    assert measure.zero_crossing(points) == near(25e-12)


def test_zero_crossing_points_in_any_order():
    points = [(2.0, 5.0), (0.0, -1.0), (1.0, 1.0)]
    assert measure.zero_crossing(points) == near(0.5)
    assert measure.zero_crossing(points[::-1]) == near(0.5)


def test_zero_crossing_sample_at_zero_counts_as_below():
    assert measure.zero_crossing([(0.0, -1.0), (1.0, 0.0), (2.0, 1.0)]) == near(1.0)
    assert measure.zero_crossing([(0.0, 0.0), (1.0, 4.0)]) == 0.0
    assert measure.zero_crossing([(0.0, 2.0), (1.0, 0.0)]) == near(1.0)
    with pytest.raises(MeasureError):
        measure.zero_crossing([(0.0, 0.0), (1.0, -1.0)])


@pytest.mark.parametrize("points", [
    [],
    [(0.0, -1.0)],
    [(0.0, 1.0), (1.0, 2.0)],
    [(0.0, -1.0), (1.0, -2.0)],
    [(0.0, -1.0), (1.0, 1.0), (2.0, -1.0)],
    [(0.0, -1.0), (0.0, 1.0)],
    [(0.0, -1.0), (1.0, math.nan)],
    [(math.inf, -1.0), (1.0, 1.0)],
    [0.0, 1.0, 2.0],
    [(0.0, -1.0, 2.0), (1.0, 1.0, 2.0)],
])
def test_zero_crossing_rejects_bad_input(points):
    with pytest.raises(MeasureError):
        measure.zero_crossing(points)


def test_wave_helper_crosses_half_level_mid_edge():
    t, v = wave([(1e-9, 2e-9)], 3e-9)
    assert measure.crossings(t, v, LEVEL, "rise") == near([1.001e-9])
    assert measure.crossings(t, v, LEVEL, "fall") == near([2.001e-9])
