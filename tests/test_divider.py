import math

import numpy as np
import pytest

from mahclk import divider
from mahclk.measure import MeasureError
from synthetic import LEVEL, VDD, crossing, near, result, steps, train

RING_PERIOD = 1 / 6e9

# ring to prescaler flop, flop to pre, pre to fb: together longer than a ring period
TO_FLOP = 60e-12
TO_PRE = 50e-12
TO_FB = 80e-12


def ratio_run(swallow, frames, first=5, ring_start=0.05e-9, early_fb=(), garble=None):
    """A RatioRun whose waveforms launch fb from ring edges first, first + frames[0], ... The
    prescaler flop rises after every ring edge and pre after every flop edge."""
    run = divider.RatioRun(swallow, divider.VHI_SHARE, 6e9)
    launches = first + np.concatenate(([0], np.cumsum(frames))).astype(int)
    ring = ring_start + np.arange(launches[-1] + 30) * RING_PERIOD
    stop = ring[-1] + RING_PERIOD
    run.result = result({
        "v(ring)": train(ring, RING_PERIOD / 2, stop),
        "v(xpre.q1)": train(ring[:-1] + TO_FLOP, RING_PERIOD / 2, stop),
        "v(pre)": train(ring[:-1] + TO_FLOP + TO_PRE, RING_PERIOD / 2, stop),
        "v(fb)": train(list(early_fb) + list(ring[launches] + TO_FLOP + TO_PRE + TO_FB), 0.5e-9, stop),
    })
    if garble:
        run.result[garble] = np.where(run.result["time"] > 2e-9, math.nan, run.result[garble])
    return run, ring[launches]


def test_frames_find_the_launching_ring_edge():
    run, launches = ratio_run(4, [20, 20, 20, 20])
    ring, fb, launch = run.frames(VDD)
    assert ring.size > 80
    assert launch == near(crossing(launches), 1e-12)
    assert fb - launch == near(np.full(5, TO_FLOP + TO_PRE + TO_FB), 1e-6)


def test_frames_ignore_fb_before_the_release():
    run, launches = ratio_run(4, [20, 20, 20], early_fb=[0.1e-9])
    _, fb, launch = run.frames(VDD)
    assert fb.size == 4
    assert launch == near(crossing(launches), 1e-12)


def test_frames_without_fb():
    run, _ = ratio_run(4, [20, 20, 20])
    run.result["v(fb)"] = np.zeros_like(run.result["time"])
    _, fb, launch = run.frames(VDD)
    assert fb.size == 0 and launch.size == 0


@pytest.mark.parametrize("swallow", [0, 4, 8])
def test_ratio_errors_of_correct_counts(swallow):
    run, _ = ratio_run(swallow, [16 + swallow] * 4)
    assert divider.ratio_errors(run, VDD) == 0


def test_two_intervals_are_judged():
    assert divider.INTERVALS == 2


@pytest.mark.parametrize("frames, errors", [
    ([20, 21, 20], 1),
    ([19, 20, 20], 1),
    ([21, 19, 20], 2),
    ([20, 20, 23], 0),
])
def test_ratio_errors_count_wrong_frames(frames, errors):
    run, _ = ratio_run(4, frames)
    assert divider.ratio_errors(run, VDD) == errors


def test_ratio_errors_against_the_selected_swallow():
    run, _ = ratio_run(5, [20, 20, 20])
    assert divider.ratio_errors(run, VDD) == 2
    run, _ = ratio_run(3, [20, 20, 20])
    assert divider.ratio_errors(run, VDD) == 2


@pytest.mark.parametrize("frames, errors", [([20], 1), ([], 2)])
def test_ratio_errors_count_missing_frames(frames, errors):
    run, _ = ratio_run(4, frames)
    assert divider.ratio_errors(run, VDD) == errors


def test_ratio_errors_without_fb():
    run, _ = ratio_run(4, [20, 20, 20])
    run.result["v(fb)"] = np.zeros_like(run.result["time"])
    assert divider.ratio_errors(run, VDD) == 2


@pytest.mark.parametrize("garble", ["v(ring)", "v(pre)", "v(fb)", "v(xpre.q1)"])
def test_ratio_errors_reject_non_finite(garble):
    run, _ = ratio_run(4, [20, 20, 20], garble=garble)
    with pytest.raises(MeasureError):
        divider.ratio_errors(run, VDD)


def test_ratio_errors_reject_fb_without_a_launching_edge():
    run, _ = ratio_run(4, [20, 20, 20])
    run.result["v(pre)"] = np.zeros_like(run.result["time"])
    with pytest.raises(MeasureError):
        divider.ratio_errors(run, VDD)


# counter read-out

def counter_result(before, after, change=2e-9, stop=4e-9):
    data = {}
    for bit in range(divider.BITS):
        first, second = (before >> bit) & 1, (after >> bit) & 1
        data[f"v(q{bit})"] = steps([(0.0, VDD * first), (change, VDD * second)], stop, ramp=10e-12)
    return result(data)


def test_read_counter_twelve_bits():
    run = counter_result(0xA5A, 0xA5B)
    assert divider.read_counter(run, LEVEL, 1e-9) == 0xA5A
    assert divider.read_counter(run, LEVEL, 3e-9) == 0xA5B


@pytest.mark.parametrize("word", [0, 1, 0x800, 4095, 4088, 0x5A5])
def test_read_counter_every_bit_in_place(word):
    run = counter_result(word, word ^ 0xFFF)
    assert divider.read_counter(run, LEVEL, 1e-9) == word
    assert divider.read_counter(run, LEVEL, 3e-9) == word ^ 0xFFF


@pytest.mark.parametrize("garble", ["nan", "outside", "missing bit"])
def test_read_counter_rejects_bad_input(garble):
    run = counter_result(0xA5A, 0xA5B)
    at = 1e-9
    if garble == "nan":
        run["v(q7)"] = np.where(run["time"] > 3e-9, math.nan, run["v(q7)"])
    elif garble == "outside":
        at = 5e-9
    elif garble == "missing bit":
        del run["v(q11)"]
    with pytest.raises((MeasureError, KeyError)):
        divider.read_counter(run, LEVEL, at)
