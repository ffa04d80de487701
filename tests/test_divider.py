import math

import numpy as np
import pytest

from mahclk import divider, spice
from mahclk.measure import MeasureError
from synthetic import LEVEL, VDD, crossing, near, result, steps, train, wave

RING_FREQ = 6e9
RING_PERIOD = 1 / RING_FREQ

# ring to prescaler flop, flop to pre, pre to fb: together longer than a ring period
TO_FLOP = 60e-12
TO_PRE = 50e-12
TO_FB = 80e-12
DELAY = TO_FLOP + TO_PRE + TO_FB


def ratio_run(order, frames, first=3, ring_start=0.05e-9, high=None, early_fb=()):
    """A RatioRun of the swallow counts in order at 6 GHz, whose fb is high from the reset and
    falls at the ring edges first, first + frames[0], ... (through the flop, pre and fb delays);
    before each later fall it rises high[k] ring edges earlier (two by default). The prescaler
    flop rises after every ring edge and pre after every flop edge. early_fb adds short fb pulses
    before the release. With the defaults the first fall comes 2.6 ring cycles after the release."""
    run = divider.RatioRun(order, divider.VHI_SHARE, RING_FREQ)
    falls = first + np.concatenate(([0], np.cumsum(frames))).astype(int)
    high = high or [2] * len(frames)
    ring = ring_start + np.arange(falls[-1] + 30) * RING_PERIOD
    stop = ring[-1] + RING_PERIOD
    highs = [(pulse, pulse + 20e-12) for pulse in early_fb]
    highs.append((divider.RELEASE_S / 2, ring[falls[0]] + DELAY))
    highs += [(ring[fall - width] + DELAY, ring[fall] + DELAY) for fall, width in zip(falls[1:], high)]
    run.result = result({
        "v(ring)": train(ring, RING_PERIOD / 2, stop),
        "v(xpre.q1)": train(ring[:-1] + TO_FLOP, RING_PERIOD / 2, stop),
        "v(pre)": train(ring[:-1] + TO_FLOP + TO_PRE, RING_PERIOD / 2, stop),
        "v(fb)": wave(highs, stop),
    })
    rises = np.array([ring[fall - width] for fall, width in zip(falls[1:], high)])
    return run, ring[falls], rises


def garbled(run, name):
    run.result[name] = np.where(run.result["time"] > 2e-9, math.nan, run.result[name])
    return run


def test_frames_find_the_launching_edges():
    run, falls, rises = ratio_run((4,), [20, 20, 20, 20])
    ring, fb, pre, launch = run.frames(VDD, "fall")
    assert ring.size > 80
    assert launch == near(crossing(falls), 1e-12)
    assert pre == near(crossing(falls + TO_FLOP + TO_PRE), 1e-12)
    assert fb - launch == near(np.full(5, DELAY), 1e-6)
    _, fb, _, launch = run.frames(VDD, "rise")
    assert launch == near(crossing(rises), 1e-12)
    assert fb - launch == near(np.full(4, DELAY), 1e-6)


def test_frames_ignore_fb_before_the_release():
    run, falls, _ = ratio_run((4,), [20, 20, 20], early_fb=[0.1e-9])
    _, fb, _, launch = run.frames(VDD, "fall")
    assert fb.size == 4
    assert launch == near(crossing(falls), 1e-12)
    assert run.frames(VDD, "rise")[1].size == 3


def test_frames_without_fb():
    run, _, _ = ratio_run((4,), [20, 20, 20])
    run.result["v(fb)"] = np.zeros_like(run.result["time"])
    _, fb, pre, launch = run.frames(VDD, "fall")
    assert fb.size == 0 and pre.size == 0 and launch.size == 0


def test_judged_frames_of_one_count():
    run, falls, rises = ratio_run((4,), [20, 20, 20, 20])
    frames, fall, rise, launch = run.judged(VDD)
    assert frames == [(4, 20, "fall"), (4, 20, "fall"), (4, 20, "rise")]
    assert fall == near(crossing(falls[:3]) + DELAY, 1e-6)
    assert launch == near(crossing(rises[:2]), 1e-12)
    assert rise - launch == near(np.full(2, DELAY), 1e-6)
    assert not run.short(VDD)


def test_judged_frames_follow_the_schedule():
    # 8 for two frames, then 7 and 0; a rise frame across a change is not judged
    run, _, _ = ratio_run((8, 7, 0), [24, 24, 23, 23, 16, 16, 16], high=[3, 3, 2, 2, 2, 2, 2])
    frames, _, _, _ = run.judged(VDD)
    assert [frame for frame in frames if frame[2] == "fall"] == [
        (8, 24, "fall"), (8, 24, "fall"), (7, 23, "fall"), (7, 23, "fall"), (0, 16, "fall"), (0, 16, "fall")]
    assert [frame for frame in frames if frame[2] == "rise"] == [(8, 24, "rise"), (7, 23, "rise"), (0, 16, "rise")]
    assert divider.ratio_errors(run, VDD) == 0


def test_short_run():
    assert ratio_run((4,), [20])[0].short(VDD)
    assert ratio_run((8, 7), [24, 24, 23])[0].short(VDD)
    assert not ratio_run((8, 7), [24, 24, 23, 23])[0].short(VDD)


@pytest.mark.parametrize("swallow", [0, 4, 8])
def test_ratio_errors_of_correct_counts(swallow):
    run, _, _ = ratio_run((swallow,), [16 + swallow] * 4)
    assert divider.ratio_errors(run, VDD) == 0


def test_two_intervals_are_judged():
    assert divider.INTERVALS == 2


def test_every_swallow_count_is_run():
    assert sorted(divider.SWALLOW_ORDER) == list(range(9))
    assert divider.SWALLOW_ORDER[0] == 8


@pytest.mark.parametrize("frames, high, errors", [
    # the first count after the release is judged between falls only
    ([21, 20, 20], None, 1),
    ([19, 20, 20], None, 1),
    # the second shows between falls and between rises
    ([20, 21, 20], None, 2),
    ([21, 19, 20], None, 3),
    ([20, 20, 23], None, 0),
    # fb high one ring cycle longer at the end of the second count: the rises alone see it
    ([20, 20, 20], [2, 3, 2], 1),
])
def test_ratio_errors_count_wrong_frames(frames, high, errors):
    run, _, _ = ratio_run((4,), frames, high=high)
    assert divider.ratio_errors(run, VDD) == errors


def test_ratio_errors_against_the_scheduled_swallow():
    run, _, _ = ratio_run((5,), [20, 20, 20])
    assert divider.ratio_errors(run, VDD) == 3
    # the second count held 8 where 7 was due: two fall frames and one rise frame
    run, _, _ = ratio_run((8, 7), [24, 24, 24, 24], high=[3, 3, 3, 3])
    assert divider.ratio_errors(run, VDD) == 3


@pytest.mark.parametrize("order, frames, errors", [
    ((4,), [20], 2),
    ((4,), [], 3),
    # the last count shows one fall frame and no rise frame
    ((8, 7), [24, 24, 23], 2),
])
def test_ratio_errors_count_missing_frames(order, frames, errors):
    run, _, _ = ratio_run(order, frames, high=[3, 3, 2][:len(frames)] if order == (8, 7) else None)
    assert divider.ratio_errors(run, VDD) == errors


def test_ratio_errors_without_fb():
    run, _, _ = ratio_run((4,), [20, 20, 20])
    run.result["v(fb)"] = np.zeros_like(run.result["time"])
    assert divider.ratio_errors(run, VDD) == 3


@pytest.mark.parametrize("name", ["v(ring)", "v(pre)", "v(fb)", "v(xpre.q1)"])
def test_ratio_errors_reject_non_finite(name):
    run, _, _ = ratio_run((4,), [20, 20, 20])
    with pytest.raises(MeasureError):
        divider.ratio_errors(garbled(run, name), VDD)


def test_ratio_errors_reject_fb_without_a_launching_edge():
    run, _, _ = ratio_run((4,), [20, 20, 20])
    run.result["v(pre)"] = np.zeros_like(run.result["time"])
    with pytest.raises(MeasureError):
        divider.ratio_errors(run, VDD)


def test_reload_near_a_change_is_not_judged():
    run, _, _ = ratio_run((8, 7), [24, 24, 23, 23], high=[3, 3, 2, 2])
    change = divider.schedule((8, 7), RING_FREQ)[0]
    assert run.swallow_at([change - 3 * RING_PERIOD, change + 3 * RING_PERIOD]).tolist() == [8, 7]
    with pytest.raises(MeasureError):
        run.swallow_at([change + RING_PERIOD])
    # a count that ran ten cycles short moves the next reload onto the change
    run, _, _ = ratio_run((8, 7), [24, 14, 23, 23], high=[3, 3, 2, 2])
    with pytest.raises(MeasureError):
        divider.ratio_errors(run, VDD)


# swallow count inputs

def test_schedule_changes_halfway_through_the_last_frame():
    changes = divider.schedule((8, 7, 0), 10e9)
    assert changes == near([0.3e-9 + (3 + 48 - 12) / 10e9, 0.3e-9 + (3 + 48 + 46 - 11.5) / 10e9])
    assert divider.schedule((4,), 10e9) == []


def test_swallow_inputs_toggle_the_bits_that_change():
    text = divider.swallow_inputs((8, 7), [4e-9])
    # bit 3 falls and bits 0 to 2 rise at the change: their drivers' inputs move the other way
    assert "vs3_in s3_in 0 pwl(0 {0*vdd} 4e-09 {0*vdd} 4.01e-09 {1*vdd})" in text
    for bit in range(3):
        assert f"vs{bit}_in s{bit}_in 0 pwl(0 {{1*vdd}} 4e-09 {{1*vdd}} 4.01e-09 {{0*vdd}})" in text
    text = divider.swallow_inputs((5,), [])
    assert "vs0_in s0_in 0 0" in text and "vs1_in s1_in 0 {vdd}" in text and "vs2_in s2_in 0 0" in text


# ring start

def test_ring_starts_one_edge_from_running():
    text = divider.ring_section((0.45, 0.36, 0.335), 0.57)
    assert ".ic v(xring.s1)=0.33500 v(xring.s2)=0.57000 v(xring.s3)=0.33500 v(xring.vgnd)=0.33500" in text
    assert "vreg vreg 0 0.57" in text and "xring vddring 0 vreg vctrl vtrack " in text
    assert ".ic v(xring.lvlin)={vdd/2} v(xring.lvl)={vdd/2}" in text
    text = divider.ring_section((0.45, 0.36, 0.335, 0.438, 0.342), 0.57)
    assert ".ic v(xring.tap3)=0.43800 v(xring.lvlin)=0.34200 v(xring.lvl)={vdd/2}" in text


def test_shifter_levels_are_time_averages():
    # tap3 a triangle from 0.3 to 0.5 V over 100 ps, lvlin a square of 0.2 V for 75 ps in 100 ps
    # on an uneven grid: only the time average gives 0.4 V and 0.2 * 0.75 + 0.4 * 0.25 = 0.25 V
    period = 100e-12
    corners = np.arange(0, 41) * period / 2
    tap3 = np.where(np.arange(41) % 2, 0.5, 0.3)
    square = [(0.0, 0.2)] + [(k * period + offset, level) for k in range(20)
                             for offset, level in ((75e-12, 0.4), (period, 0.2))]
    data = result({"v(xring.tap3)": (corners, tap3),
                   "v(xring.lvlin)": steps(square, 20 * period, ramp=1e-15)})
    assert divider.shifter_levels(data, 2 * period) == near((0.4, 0.25), 1e-4)


# run length and tolerance

def test_ratio_length():
    # release, four lead cycles, two counts of each S at 1 % margin, and the delay bound
    assert divider.ratio_length((8,), 10e9) == near(0.3e-9 + (4 + 48.48) / 10e9 + 0.2e-9)
    assert divider.ratio_length(divider.SWALLOW_ORDER, 25e9) == near(0.3e-9 + (4 + 363.6) / 25e9 + 0.2e-9)


def test_ratio_length_covers_the_judged_falls():
    # the last judged fall comes up to a pre cycle of three ring cycles after the release, two
    # counts of each S later, and a divider delay after its ring edge
    for order in [(0,), (8,), divider.SWALLOW_ORDER]:
        for freq in (6e9, 10e9, 32e9):
            last = divider.RELEASE_S + (3 + 2 * sum(16 + swallow for swallow in order)) / freq + 0.15e-9
            assert divider.ratio_length(order, freq) > last


def test_tolerant_deck_keeps_the_title_line():
    text = "* divider ratio\n.include x\n.end\n"
    assert divider.tolerant(text) == "* divider ratio\n.option chgtol=1e-17\n.include x\n.end\n"


def test_run_job_repeats_a_time_step_too_small(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, name, folder):
        calls.append((text, name))
        if len(calls) == 1:
            (folder / name).mkdir(parents=True)
            (folder / name / "ngspice.log").write_text("Total analysis time (seconds) = 12.5\n")
            raise spice.SimulationError("ngspice log shows 'timestep too small'")
        return spice.Result(name, {}, "", 30.0, 100)

    monkeypatch.setattr(spice, "run", fake_run)
    out = divider.run_job(("* title\nbody\n", "s8_rail", tmp_path))
    assert [name for _, name in calls] == ["s8_rail", "s8_rail_tolerant"]
    assert calls[1][0] == "* title\n.option chgtol=1e-17\nbody\n"
    assert out.cpu_s == near(42.5)


def test_run_job_passes_other_failures(monkeypatch, tmp_path):
    def fake_run(text, name, folder):
        raise spice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        divider.run_job(("* title\nbody\n", "s0_vhi", tmp_path))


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
