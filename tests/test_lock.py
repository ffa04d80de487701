import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from mahclk import lock, loop, measure
from mahclk.measure import MeasureError
from mahclk.spice import SimulationError
from synthetic import VDD, crossing, near, result, steps, train, wave

PERIOD = 4e-9
RING_PERIOD = PERIOD / 24


def test_loop_constants():
    assert lock.M == 24
    assert lock.M * lock.REF_HZ == 6.0e9
    assert lock.REF_PERIOD == near(PERIOD)


# band search and trim

def search(table):
    """The lock bench's search on a fixed table of VMID frequencies, logging the bands asked for."""
    calls = []

    def frequency(band):
        calls.append(band)
        return table[band]

    band, found = lock.lazy_search(frequency, lock.M * lock.REF_HZ)
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)
    assert found == {band: table[band] for band in calls}
    return band


def linear(top, step):
    return [top - band * step for band in range(64)]


@pytest.mark.parametrize("table, expected", [
    (linear(7.99e9, 60e6), 33),
    (linear(8.03e9, 60e6), 34),
    (linear(8.0e9, 50e6), 40),
    (linear(6.02e9, 50e6), 0),
    (linear(6.10e9, 90e6), 1),
    (linear(5.9e9, 30e6), 0),
    (linear(9.0e9, 40e6), 63),
    (linear(6.01e9 + 62 * 40e6, 40e6), 62),
    (linear(5.99e9 + 63 * 40e6, 40e6), 63),
    (linear(6.0e9 + 20 * 70e6, 70e6), 20),
])
def test_band_search_lands_nearest_six_gigahertz(table, expected):
    assert search(table) == expected


@pytest.mark.parametrize("seed", range(8))
def test_band_search_on_uneven_tables(seed):
    generator = np.random.default_rng(seed)
    top = generator.uniform(5.5e9, 16e9)
    table = top - np.concatenate(([0.0], np.cumsum(generator.uniform(10e6, 250e6, 63))))
    expected = int(np.argmin(np.abs(table - 6.0e9)))
    assert search(table) == expected


def test_band_guess_follows_the_period():
    assert lock.band_guess(8e9, 4e9, 0) == (near(0.6 * 8e9), near(1.5 * 8e9))
    assert lock.band_guess(8e9, 4e9, 32) == (near(0.6 * 4e9), near(1.5 * 4e9))
    assert lock.band_guess(8e9, 4e9, 16) == (near(0.6 / 0.1875e-9), near(1.5 / 0.1875e-9))
    assert lock.band_guess(8e9, 4e9, 63)[0] < lock.band_guess(8e9, 4e9, 62)[0]


# one gain count is exactly 2048 pulses at 6 GHz (256 windows of 8 pulses over M = 24 reference periods)
PULSES_PER_HZ = 256 * 8 / (24 * 250e6)


def count_hz(pulses):
    return pulses / PULSES_PER_HZ


@pytest.mark.parametrize("low, high, trim", [
    (2048.5, 2088.4, 6),    # whole pulses 2048 and 2088: 14 x 40 = 560 lies nearest 544
    (2048.5, 2089.6, 5),    # 2048 and 2089: 13 x 41 = 533
    (2048.9, 2089.1, 5),    # the floor, not the nearest count: 41, not 40
    (2048.1, 2068.9, 15),   # 20 pulses: 27 x 20 would be needed, held at the top code
    (2048.5, 2148.5, 0),    # 100 pulses: 8 x 100 lies nearest, held at the bottom code
])
def test_controller_trim_from_whole_pulses(low, high, trim):
    assert lock.controller_trim(count_hz(low), count_hz(high), 544) == trim


@pytest.mark.parametrize("low, high", [(2088.4, 2048.5), (2048.5, 2048.5), (2048.5, float("nan"))])
def test_controller_trim_needs_rising_counts(low, high):
    with pytest.raises(MeasureError):
        lock.controller_trim(count_hz(low), count_hz(high), 544)


# locking voltage

POINTS = [0.14, 0.245, 0.35, 0.455, 0.56]


def test_locking_voltage_on_the_curve():
    freqs = [5.2e9, 5.6e9, 5.9e9, 6.2e9, 6.4e9]
    assert lock.locking_voltage(POINTS, freqs) == near(0.385)
    assert lock.locking_voltage(POINTS, [4.0e9, 5.0e9, 5.5e9, 5.8e9, 6.2e9]) == near(0.5075)


def test_locking_voltage_at_the_ends():
    assert lock.locking_voltage(POINTS, [6.0e9, 6.2e9, 6.4e9, 6.6e9, 6.8e9]) == near(0.14)
    assert lock.locking_voltage(POINTS, [5.2e9, 5.4e9, 5.6e9, 5.8e9, 6.0e9]) == near(0.56)


@pytest.mark.parametrize("points, freqs", [
    (POINTS, [6.05e9, 6.2e9, 6.4e9, 6.6e9, 6.8e9]),
    (POINTS, [5.2e9, 5.4e9, 5.6e9, 5.8e9, 5.95e9]),
    (POINTS, [5.2e9, math.nan, 5.9e9, 6.2e9, 6.4e9]),
    (POINTS, [5.2e9, 5.6e9, 5.9e9, math.inf, 6.4e9]),
    ([0.14, 0.245, math.nan, 0.455, 0.56], [5.2e9, 5.6e9, 5.9e9, 6.2e9, 6.4e9]),
    (POINTS, [5.5e9, 6.2e9, 5.8e9, 6.3e9, 6.5e9]),
    (POINTS, [6.4e9, 6.2e9, 5.9e9, 5.6e9, 5.2e9]),
    (POINTS, [5.2e9, 5.6e9, 5.9e9, 6.2e9]),
    ([0.5], [6.0e9]),
    ([], []),
])
def test_locking_voltage_rejects_bad_curve(points, freqs):
    with pytest.raises(MeasureError):
        lock.locking_voltage(points, freqs)


# settling run

FIRST_AFTER_CLOSE = 8.5e-9
EDGES_AFTER_CLOSE = 100


def settling_run(offsets, vctrl_points=((0.0, 0.25), (80e-9, 0.38))):
    """ref from REF_START every reference period up to the bench's stop time, and fb edges
    offset from it by offsets from the first ref edge after closing on (earlier fb edges are
    300 ps late)."""
    ref = lock.REF_START + np.arange(102) * PERIOD
    stop = ref[-1] + 2.5e-9
    shift = np.full(ref.size, 300e-12)
    shift[2:] = offsets
    return result({
        "v(ref)": train(ref, 2e-9, stop),
        "v(fb)": train(ref + shift, 2e-9, stop),
        "v(vctrl)": steps(list(vctrl_points), stop, ramp=10e-9),
    })


def decaying(excursion=None, static=6e-12):
    """Offsets that decay into the 80 ps window at edge 5 and stay there, with one excursion
    (index, value) outside it."""
    offsets = static + 900e-12 * 0.6 ** np.arange(EDGES_AFTER_CLOSE)
    offsets[20:] = static
    if excursion is not None:
        offsets[excursion[0]] = excursion[1]
    return offsets


def test_settling_run_helper():
    run = settling_run(decaying())
    edges = measure.crossings(run["time"], run["v(ref)"], VDD / 2, "rise", start=lock.CLOSE_AT)
    assert edges.size == EDGES_AFTER_CLOSE
    assert edges[0] == near(crossing(FIRST_AFTER_CLOSE))


def test_settle_figures_of_a_decaying_error():
    figures = lock.settle_figures(settling_run(decaying()), VDD)
    assert figures["held_cycles"] == 95
    assert figures["settled"] == 1
    assert figures["settle_ns"] == near((crossing(FIRST_AFTER_CLOSE + 5 * PERIOD) - lock.CLOSE_AT) * 1e9)
    assert figures["final_error_ps"] == near(6.0, 1e-6)
    assert figures["vctrl_locked_v"] == near(0.38)
    assert figures["offsets"][:3] == near([906e-12, 546e-12, 330e-12], 1e-6)
    assert figures["ref_edges"].size == EDGES_AFTER_CLOSE


def test_settle_figures_take_the_last_excursion():
    figures = lock.settle_figures(settling_run(decaying(excursion=(20, -95e-12))), VDD)
    assert figures["held_cycles"] == 79
    assert figures["settle_ns"] == near((crossing(FIRST_AFTER_CLOSE + 21 * PERIOD) - lock.CLOSE_AT) * 1e9)


@pytest.mark.parametrize("index, held, settled", [(35, 64, 1), (36, 63, 0)])
def test_settle_figures_need_sixty_four_held_cycles(index, held, settled):
    figures = lock.settle_figures(settling_run(decaying(excursion=(index, 85e-12))), VDD)
    assert figures["held_cycles"] == held
    assert figures["settled"] == settled


def test_settle_figures_window_edge():
    inside = lock.settle_figures(settling_run(decaying(excursion=(50, 79e-12))), VDD)
    outside = lock.settle_figures(settling_run(decaying(excursion=(50, -81e-12))), VDD)
    assert inside["held_cycles"] == 95
    assert outside["held_cycles"] == 49


def test_settle_figures_sign_of_final_error():
    figures = lock.settle_figures(settling_run(decaying(static=-9e-12)), VDD)
    assert figures["final_error_ps"] == near(-9.0, 1e-6)
    assert figures["settled"] == 1


def test_settle_figures_never_settled():
    offsets = decaying()
    offsets[-1] = 200e-12
    figures = lock.settle_figures(settling_run(offsets), VDD)
    assert figures["held_cycles"] == 0
    assert figures["settled"] == 0
    assert figures["settle_ns"] == near((crossing(FIRST_AFTER_CLOSE + 99 * PERIOD) - lock.CLOSE_AT) * 1e9)


@pytest.mark.parametrize("garble", ["flat fb", "flat ref", "nan vctrl", "nan fb", "short"])
def test_settle_figures_reject_bad_run(garble):
    run = settling_run(decaying())
    if garble == "flat fb":
        run["v(fb)"] = np.zeros_like(run["time"])
    elif garble == "flat ref":
        run["v(ref)"] = np.zeros_like(run["time"])
    elif garble == "nan vctrl":
        run["v(vctrl)"] = np.where(run["time"] > 300e-9, math.nan, run["v(vctrl)"])
    elif garble == "nan fb":
        run["v(fb)"] = np.where(run["time"] > 300e-9, math.nan, run["v(fb)"])
    elif garble == "short":
        keep = run["time"] < lock.CLOSE_AT
        run = {name: values[keep] for name, values in run.items()}
    with pytest.raises(MeasureError):
        lock.settle_figures(run, VDD)


# first reference edge of the transistor run

def start_run(fb_rises, stop=9e-9):
    return result({"v(fb)": train(fb_rises, 1.5e-9, stop)})


def test_first_reference_edge_one_period_before_second_fb_edge():
    first = lock.first_reference_edge(start_run([1.2e-9, 5.0e-9]), VDD)
    assert first == near(crossing(5.0e-9) - 80e-12 - PERIOD)
    assert first < crossing(1.2e-9)


def test_first_reference_edge_skips_start_up():
    run = result({"v(fb)": train([0.05e-9, 1.2e-9, 5.0e-9], 0.1e-9, 9e-9)})
    assert lock.first_reference_edge(run, VDD) == near(crossing(5.0e-9) - 80e-12 - PERIOD)


@pytest.mark.parametrize("rises", [[1.2e-9], [], [0.5e-9, 4.59e-9], [1.0e-9, 5.2e-9]])
def test_first_reference_edge_rejects(rises):
    with pytest.raises(MeasureError):
        lock.first_reference_edge(start_run(rises), VDD)


# ten transistor cycles

def transistor_run(offsets, vsteps, ring_start=0.4e-9, launch=10, drop=(), extra=(), fb_count=None,
                   current=-2e-3, garble=None, ripple=0.0, drift=0.0, fb_start=()):
    """Ring at 6 GHz, fb 30 ps after every 24th ring edge from launch on, ref offsets[j] ahead of
    fb edge j. vctrl steps by vsteps[j] 100 ps after ref edge j, drifts by drift (V/s) and
    carries a ripple of peak amplitude ripple at the ring's frequency. fb_start: (rise, fall) pulses
    of fb before its first count, as the divider flops give them settling out of the start."""
    ring = ring_start + np.arange(400) * RING_PERIOD
    fb = ring[launch::24][:12] + 30e-12
    ref = fb[:len(offsets)] - np.asarray(offsets)
    stop = ref[-1] + 0.6 * PERIOD
    ring = ring[ring + RING_PERIOD < stop]
    fb = fb[fb + 2e-9 < stop]
    if fb_count is not None:
        fb = fb[:fb_count]
    ring_pulses = [(rise, rise + RING_PERIOD / 2) for index, rise in enumerate(ring) if index not in drop]
    ring_pulses += [(rise, rise + 20e-12) for rise in extra]
    vctrl = [(0.0, 0.35)]
    for edge, step in zip(ref, vsteps):
        vctrl.append((edge + 100e-12, vctrl[-1][1] + step))
    grid = np.arange(0.0, stop, 1e-12)
    level = np.interp(grid, *steps(vctrl, stop, ramp=50e-12))
    level += drift * grid + ripple * np.sin(2 * np.pi * (grid - ring_start) / RING_PERIOD)
    run = result({
        "v(ref)": train(ref, 2e-9, stop),
        "v(fb)": wave(list(fb_start) + [(rise, rise + 2e-9) for rise in fb], stop),
        "v(xpll.ring)": wave(sorted(ring_pulses), stop),
        "v(xpll.vctrl)": (grid, level),
    })
    run["i(vdd)"] = np.full(run["time"].size, current)
    if garble:
        run[garble] = np.where(run["time"] > 10e-9, math.nan, run[garble])
    return run


# fb's offset over the twelve reference edges, and a pump that steps vctrl by 0.1 mV for each
# ps of lag beyond a balance point 12 ps early
OFFSETS = [e * 1e-12 for e in (40, 35, 20, 5, -10, -25, -40, -30, -15, 0, 15, 30)]
BALANCE = -12e-12
SLOPE = 0.1e-3 / 1e-12


def pump(offsets, slope=SLOPE, balance=BALANCE):
    return [slope * (offset - balance) for offset in offsets]


def test_transistor_figures_in_lock():
    figures = lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS)), VDD)
    assert figures["ring_cycles"][:10] == [24] * 10
    assert figures["count_errors"] == 0
    assert figures["offsets_ps"] == near([e * 1e12 for e in OFFSETS], 1e-6)
    assert figures["steps_mv"] == near([e * 1e3 for e in pump(OFFSETS[1:])], 1e-6)
    assert figures["judged_cycles"] == 11
    assert figures["step_slope_uv_per_ps"] == near(100.0, 1e-6)
    assert figures["balance_offset_ps"] == near(-12.0, 1e-6)
    assert figures["step_fit_r2"] == near(1.0, 1e-9)
    assert figures["right_sign"] is True
    assert figures["power_mw"] == near(1.4)


def test_transistor_figures_skip_the_start_up_cycle():
    """A wrong count and a wrong step in the first cycle belong to the start-up and are not judged."""
    first_wrong = [-5e-3] + pump(OFFSETS[1:])
    figures = lock.transistor_figures(transistor_run(OFFSETS, first_wrong, drop={10 + 5}), VDD)
    assert figures["ring_cycles"][:10] == [24] * 10
    assert figures["count_errors"] == 0
    assert figures["step_fit_r2"] == near(1.0, 1e-9)
    assert figures["right_sign"] is True


def test_transistor_figures_skip_a_start_pulse_of_fb():
    """fb high at the start, from a set flop settling out of 0 V, is no divider count: the first
    counted fb cycle still starts at the second counted edge, and its wrong count is not judged."""
    first_wrong = [-5e-3] + pump(OFFSETS[1:])
    run = transistor_run(OFFSETS, first_wrong, drop={10 + 5}, fb_start=[(0.01e-9, 0.2e-9)])
    figures = lock.transistor_figures(run, VDD)
    assert figures["ring_cycles"][:10] == [24] * 10
    assert figures["count_errors"] == 0
    assert figures["right_sign"] is True


def test_transistor_figures_step_through_ripple_and_drift():
    """The ring's ripple on vctrl is averaged out over whole periods, and a drift between pulses
    (the filter's own redistribution through R1) is taken off by the trend before each pulse."""
    run = transistor_run(OFFSETS, pump(OFFSETS), ripple=4e-3, drift=-0.2e-3 / 1e-9)
    figures = lock.transistor_figures(run, VDD)
    assert figures["steps_mv"] == near([e * 1e3 for e in pump(OFFSETS[1:])], 0.02)
    assert figures["right_sign"] is True


def test_transistor_figures_wrong_sign():
    figures = lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS, slope=-SLOPE)), VDD)
    assert figures["step_slope_uv_per_ps"] == near(-100.0, 1e-6)
    assert figures["right_sign"] is False


def test_transistor_figures_steps_unrelated_to_the_offset():
    unrelated = [2e-3 if j % 2 else -2e-3 for j in range(12)]
    figures = lock.transistor_figures(transistor_run(OFFSETS, unrelated), VDD)
    assert figures["step_fit_r2"] < 0.7
    assert figures["right_sign"] is False


def test_transistor_figures_undecided_without_spread():
    lag = [40e-12] * 12
    figures = lock.transistor_figures(transistor_run(lag, pump(lag)), VDD)
    assert figures["judged_cycles"] == 11
    assert math.isnan(figures["step_fit_r2"])
    assert figures["right_sign"] is False


@pytest.mark.parametrize("ring_start, launch", [(0.4e-9, 10), (0.1433e-9, 14)])
def test_transistor_figures_pair_each_step_with_its_own_cycle(ring_start, launch):
    """Alternate cycles lag and lead, and the step follows each."""
    offsets = [40e-12 if j % 2 == 0 else -40e-12 for j in range(12)]
    right = pump(offsets, balance=0.0)
    wrong = [-step for step in right]
    assert lock.transistor_figures(transistor_run(offsets, right, ring_start, launch), VDD)["right_sign"] is True
    assert lock.transistor_figures(transistor_run(offsets, wrong, ring_start, launch), VDD)["right_sign"] is False


def test_transistor_figures_count_a_missing_and_an_extra_ring_cycle():
    drop = {10 + 2 * 24 + 5}
    extra = [0.4e-9 + (10 + 5 * 24 + 7) * RING_PERIOD + 110e-12]
    figures = lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS), drop=drop, extra=extra), VDD)
    assert figures["ring_cycles"][:10] == [24, 23, 24, 24, 25, 24, 24, 24, 24, 24]
    assert figures["count_errors"] == 2


def test_transistor_figures_count_missing_fb_cycles():
    figures = lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS), fb_count=8), VDD)
    assert figures["ring_cycles"] == [24] * 6
    assert figures["count_errors"] == 4


def test_transistor_figures_need_twelve_ref_edges():
    with pytest.raises(MeasureError):
        lock.transistor_figures(transistor_run(OFFSETS[:11], pump(OFFSETS[:11])), VDD)


def test_transistor_figures_need_ring_periods_before_the_first_judged_pulse():
    """The ring runs from two periods before the second fb edge: too few for the trend."""
    with pytest.raises(MeasureError):
        lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS), drop=set(range(32))), VDD)


@pytest.mark.parametrize("garble", ["v(xpll.vctrl)", "v(fb)", "v(xpll.ring)", "i(vdd)"])
def test_transistor_figures_reject_non_finite(garble):
    with pytest.raises(MeasureError):
        lock.transistor_figures(transistor_run(OFFSETS, pump(OFFSETS), garble=garble), VDD)


# the line of step against offset

def test_correction_fit_known_line():
    fit = lock.correction_fit([-30.0, 0.0, 30.0], [-2.0, 1.0, 4.0])
    assert fit["slope"] == near(0.1)
    assert fit["balance"] == near(-10.0)
    assert fit["r2"] == near(1.0)
    assert fit["right"] is True


def test_correction_fit_order_does_not_matter():
    forward = lock.correction_fit([-30.0, 0.0, 30.0, 10.0], [-2.0, 1.5, 4.0, 1.0])
    backward = lock.correction_fit([10.0, 30.0, 0.0, -30.0], [1.0, 4.0, 1.5, -2.0])
    assert forward["slope"] == near(backward["slope"])
    assert forward["r2"] == near(backward["r2"])
    assert forward["r2"] < 1.0


@pytest.mark.parametrize("offsets, steps", [
    ([-30.0, 30.0], [-2.0, 4.0]),
    ([0.0, 9.0, 19.0], [0.0, 0.9, 1.9]),
    ([], []),
])
def test_correction_fit_undecided(offsets, steps):
    fit = lock.correction_fit(offsets, steps)
    assert fit["decided"] is False
    assert fit["right"] is False


def test_correction_fit_falling_line_is_wrong():
    fit = lock.correction_fit([-30.0, 0.0, 30.0], [4.0, 1.0, -2.0])
    assert fit["slope"] == near(-0.1)
    assert fit["right"] is False


# divider delay in the transistor run

def delay_run(delays, ring_start=0.4e-9, early_fb=()):
    ring = ring_start + np.arange(300) * RING_PERIOD
    fb = [ring[5 + 24 * j] + delay for j, delay in enumerate(delays)]
    stop = ring[-1] + 1e-9
    return result({
        "v(xpll.ring)": train(ring, RING_PERIOD / 2, stop),
        "v(fb)": train(list(early_fb) + fb, 1e-9, stop),
    })


def test_divider_delay_from_the_last_ring_edge():
    assert lock.divider_delay(delay_run([35e-12] * 5), VDD) == near(35e-12, 1e-6)
    assert lock.divider_delay(delay_run([120e-12] * 5), VDD) == near(120e-12, 1e-6)


def test_divider_delay_longer_than_a_ring_period():
    run = delay_run([RING_PERIOD + 10e-12] * 5)
    assert lock.divider_delay(run, VDD, RING_PERIOD + 4e-12) == near(RING_PERIOD + 10e-12, 1e-6)
    assert lock.divider_delay(run, VDD, 20e-12) == near(10e-12, 1e-6)
    assert lock.divider_delay(delay_run([35e-12] * 5), VDD, 40e-12) == near(35e-12, 1e-6)


def test_divider_delay_is_a_median():
    assert lock.divider_delay(delay_run([60e-12, 35e-12, 35e-12, 35e-12, 90e-12]), VDD) == near(35e-12, 1e-6)


def test_divider_delay_ignores_fb_before_the_ring():
    assert lock.divider_delay(delay_run([35e-12] * 3, early_fb=[0.1e-9]), VDD) == near(35e-12, 1e-6)


def test_divider_delay_rejects_missing_edges():
    run = delay_run([35e-12] * 3)
    with pytest.raises(MeasureError):
        lock.divider_delay({**run, "v(fb)": np.zeros_like(run["time"])}, VDD)
    with pytest.raises(MeasureError):
        lock.divider_delay({**run, "v(xpll.ring)": np.zeros_like(run["time"])}, VDD)


# model comparison

def decay(step, cycles=40, ratio=0.7):
    return step * ratio ** np.arange(cycles)


def test_response_error_of_an_equal_model_is_zero():
    run = decay(1e-9)
    assert lock.response_error_pct(run, run.copy()) == 0.0


@pytest.mark.parametrize("step", [1e-9, -0.5e-9])
def test_response_error_of_a_known_offset(step):
    run = decay(step)
    assert lock.response_error_pct(run, run + 50e-12) == near(100 * 50e-12 / abs(step))
    assert lock.response_error_pct(run, run - 20e-12) == near(100 * 20e-12 / abs(step))


def test_response_error_catches_a_swapped_sign_and_a_factor_of_two():
    run = decay(1e-9)
    assert lock.response_error_pct(run, -run) == near(200.0)
    assert lock.response_error_pct(run, 2 * run) == near(100.0)
    assert lock.response_error_pct(run, 0.5 * run) == near(50.0)


def test_response_error_is_the_largest_difference_in_either_order():
    run = decay(1e-9)
    model_errors = run.copy()
    model_errors[2] += 30e-12
    model_errors[4] -= 90e-12
    assert lock.response_error_pct(run, model_errors) == near(9.0)
    assert lock.response_error_pct(model_errors, run) == near(9.0)


def test_response_error_stops_once_both_are_inside_the_window():
    run = decay(1e-9)
    inside = lock.settled_index(run)
    assert inside == 8      # 1000 * 0.7^7 = 82 ps, 0.7^8 = 58 ps
    model_errors = run.copy()
    model_errors[inside:] += 120e-12
    assert lock.response_error_pct(run, model_errors) == near(12.0)    # the model is still outside
    model_errors = run.copy()
    model_errors[inside + 1:] = -run[inside + 1:]
    assert lock.response_error_pct(run, model_errors) == 0.0


def test_response_error_over_every_cycle_when_one_never_settles():
    run = decay(1e-9)
    model_errors = run.copy()
    model_errors[-1] = 150e-12
    assert lock.response_error_pct(run, model_errors) == near(100 * (150e-12 - run[-1]) / 1e-9)


def test_settled_index():
    assert lock.settled_index(np.array([200e-12, 90e-12, 70e-12, -85e-12, 10e-12])) == 4
    assert lock.settled_index(np.array([50e-12, 0.0])) == 0
    assert lock.settled_index(np.array([200e-12, 0.0, 81e-12])) == 3
    assert lock.settled_index(np.array([80e-12, -80e-12])) == 0


@pytest.mark.parametrize("garble", ["nan", "short", "length", "inside", "empty", "matrix"])
def test_response_error_rejects_bad_input(garble):
    run, model_errors = decay(1e-9), decay(1e-9)
    if garble == "nan":
        model_errors[3] = np.nan
    elif garble == "short":
        run, model_errors = run[:1], model_errors[:1]
    elif garble == "length":
        model_errors = model_errors[:-1]
    elif garble == "inside":
        run, model_errors = decay(60e-12), decay(60e-12)
    elif garble == "empty":
        run, model_errors = [], []
    else:
        run, model_errors = np.vstack([run, run]), np.vstack([run, run])
    with pytest.raises(MeasureError):
        lock.response_error_pct(run, model_errors)


def test_slope_error():
    assert lock.slope_error_pct(50.0, 50.0) == 0.0
    assert lock.slope_error_pct(50.0, 55.0) == near(10.0)
    assert lock.slope_error_pct(50.0, 45.0) == near(10.0)
    assert lock.slope_error_pct(50.0, 100.0) == near(100.0)
    assert lock.slope_error_pct(50.0, -50.0) == near(200.0)
    assert lock.slope_error_pct(100.0, 50.0) == near(50.0)


@pytest.mark.parametrize("run_slope, model_slope", [(0.0, 50.0), (float("nan"), 50.0), (50.0, float("inf")),
                                                     (None, 50.0), ("50", 50.0)])
def test_slope_error_rejects_bad_input(run_slope, model_slope):
    with pytest.raises(MeasureError):
        lock.slope_error_pct(run_slope, model_slope)


def test_worst_error_picks_the_largest_in_either_order():
    assert lock.worst_error_pct({"model_error_step1_pct": 3.0, "model_error_step2_pct": 7.0,
                                 "model_error_slope_pct": 5.0}) == 7.0
    assert lock.worst_error_pct({"model_error_step1_pct": 7.0, "model_error_step2_pct": 3.0,
                                 "model_error_slope_pct": 5.0}) == 7.0
    assert lock.worst_error_pct({"model_error_step1_pct": 3.0, "model_error_step2_pct": 5.0,
                                 "model_error_slope_pct": 7.0}) == 7.0


@pytest.mark.parametrize("parts", [{}, {"a": 1.0, "b": float("nan")}])
def test_worst_error_rejects_bad_input(parts):
    with pytest.raises(MeasureError):
        lock.worst_error_pct(parts)


def redistributed_step(icp, r1, c1, c2, start, stop):
    """The same step by integrating the filter: a unit charge on C2 at zero shares with C1 through R1."""
    from scipy.integrate import solve_ivp

    def slopes(_, v):
        current = (v[0] - v[1]) / r1
        return [-current / c2, current / c1]

    times = np.linspace(start, stop, 4001)
    solution = solve_ivp(slopes, (0, stop), [1 / c2, 0.0], t_eval=times, rtol=1e-10, atol=1e-3)
    return icp * np.trapezoid(solution.y[0], times) / (stop - start)


@pytest.mark.parametrize("window", [(0.3e-9, 1.0e-9), (0.0, 0.2e-9), (2e-9, 40e-9)])
def test_model_step_slope_against_the_filter(window):
    values = (60e-6, 5e3, 17e-12, 0.86e-12)
    expected = redistributed_step(*values, *window)
    assert lock.model_step_slope(*values, *window) == pytest.approx(expected, rel=1e-4)


def test_model_step_slope_ends():
    assert lock.model_step_slope(60e-6, 5e3, 17e-12, 0.86e-12, 0.0, 1e-15) == pytest.approx(60e-6 / 0.86e-12, rel=1e-6)
    assert lock.model_step_slope(60e-6, 5e3, 17e-12, 0.86e-12, 1e-6, 2e-6) == pytest.approx(60e-6 / 17.86e-12, rel=1e-6)
    assert lock.model_step_slope(120e-6, 5e3, 17e-12, 0.86e-12, 0.3e-9, 1e-9) == \
        near(2 * lock.model_step_slope(60e-6, 5e3, 17e-12, 0.86e-12, 0.3e-9, 1e-9))


@pytest.mark.parametrize("values", [(0.0, 5e3, 17e-12, 0.86e-12, 0.3e-9, 1e-9), (60e-6, 5e3, 17e-12, 0.86e-12, 1e-9, 0.3e-9),
                                    (60e-6, 5e3, 17e-12, -0.86e-12, 0.3e-9, 1e-9)])
def test_model_step_slope_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        lock.model_step_slope(*values)


# the model's side of the step, on a linear band locked at VMID

VMID = 0.35
KV = 3e9


def linear_setup(trim=4):
    volts = [round(VMID + offset, 5) for offset in lock.CURVE_OFFSETS]
    taps = {"vlo": 0.245, "vmid": VMID, "vhi": 0.455, "vgain_lo": VMID, "vgain_hi": 0.385,
            "vsel": [0.245, VMID, 0.455, 0.385]}
    return {
        "taps": taps, "band": 20, "trim": trim, "curve_v": volts,
        "curve_hz": [6e9 + KV * (v - VMID) for v in volts],
        "ring_cap": 10e-15, "ring_leak": 0.0,
        "pump_up": [6e-6 * (8 + code) for code in range(16)], "pump_dn": [6e-6 * (8 + code) for code in range(16)],
        "delay": 90e-12, "window": 130e-12,
        "track": {"gm_s": 0.1e-6, "cap_f": 40e-12, "vtrack_pre_v": 0.36, "vtrack_min_v": 0.15,
                  "vtrack_max_v": 0.55, "offset_v": 0.0},
        "slope": 60e9,
    }


def linear_params():
    corner = SimpleNamespace(name="tt", vdd=VDD, temp=25.0, rscale=1.0, cscale=1.0, wire=1.0)
    return loop.Params.from_dict(lock.model_table(corner, linear_setup()))


def test_model_table_keeps_the_curve_and_carries_its_ends():
    params = linear_params()
    curve = params.band_curve(20)
    assert curve.vctrl[0] == 0.0 and curve.vctrl[-1] == near(VDD)
    assert float(params.band_hz(20, 0.1)) == pytest.approx(6e9 + KV * (0.1 - VMID), rel=1e-9)
    assert float(params.band_hz(20, 0.6)) == pytest.approx(6e9 + KV * (0.6 - VMID), rel=1e-9)
    assert float(params.ring_hz(20, VMID, 0.37)) == pytest.approx(6e9 + 60e9 * 0.01, rel=1e-9)
    assert params.c2 == near(0.85e-12 + 2e-15)


@pytest.mark.parametrize("step", [200e-12, -150e-12])
def test_model_response_follows_the_sampled_loop(step):
    params = linear_params()
    state = {"vctrl": VMID, "v1": VMID, "vtrack": 0.36}
    errors = lock.model_response(params, 20, 4, state, step, 30)
    assert errors[0] == pytest.approx(step, abs=0.02e-12)
    gain = loop.loop_gain(params, lock.M, 4, VMID, tracking=True)
    expected = loop.step_errors(gain, step, 30)
    assert np.max(np.abs(errors - expected)) < 0.02 * abs(step)
    assert np.max(np.abs(errors - -expected)) > abs(step)


def test_model_response_places_the_first_error_for_either_sign():
    params = linear_params()
    state = {"vctrl": VMID + 0.005, "v1": VMID, "vtrack": 0.36}
    for step in (1e-9, -0.5e-9):
        errors = lock.model_response(params, 20, 4, state, step, 12)
        assert errors[0] == pytest.approx(step, abs=0.02e-12)
        assert abs(errors[-1]) < 0.5 * abs(step)


def test_model_start():
    assert lock.model_start(1e-9) == 0.0
    assert lock.model_start(-0.5e-9) == near(-PERIOD)


def test_pump_enable_time_midway_after_the_first_fb_edge():
    run = start_run([3.6e-9, 7.45e-9])
    assert lock.pump_enable_time(run, VDD, 3.41e-9) == pytest.approx(0.5 * (3.6e-9 + 7.41e-9), abs=2e-12)


@pytest.mark.parametrize("rises, ref_first", [([], 3.41e-9), ([3.3e-9, 7.45e-9], 3.41e-9), ([7.5e-9], 3.41e-9)])
def test_pump_enable_time_rejects(rises, ref_first):
    with pytest.raises(MeasureError):
        lock.pump_enable_time(start_run(rises), VDD, ref_first)


def test_run_b_starts_with_the_pump_off_until_the_enable_time():
    corner = SimpleNamespace(vdd=VDD)
    body = lock.transistor_body(corner, 11, 3, 0.335, 3.41e-9, {"ibias": 0.2}, None, 5.5e-9)
    assert "vpump_en pump_en 0 pwl(0 0 5.5e-09 0 5.52e-09 {vdd})" in body
    assert "v(pump_en)" not in body
    body = lock.transistor_body(corner, 11, 3, 0.335, 3.41e-9, {"ibias": 0.2})
    assert "vpump_en pump_en 0 {vdd}" in body and "v(pump_en)={vdd}" in body
    body = lock.transistor_body(corner, 11, 3, 0.335, None, {"ibias": 0.2}, None, 5.5e-9)
    assert "vpump_en pump_en 0 0" in body and "v(pump_en)" not in body


# retries at a smaller maximum step

def stepped_runs(monkeypatch, failures, message="doAnalyses: TRAN:  Timestep too small; time = 5.8e-09"):
    """spice.run stands in: the first failures calls raise, later ones return the deck's tran line."""
    decks = []

    def run(text, name, workdir):
        decks.append(next(line for line in text.splitlines() if line.startswith("tran")))
        if len(decks) <= failures:
            raise SimulationError(f"ngspice log shows '{message}'")
        return decks[-1]

    monkeypatch.setattr(lock.spice, "run", run)
    return decks


DECK = "* deck\nR1 a 0 1\n.option chgtol=1e-16\n.control\ntran 1p 9e-09 0 5p uic\n.endc\n"


def test_run_stepped_first_rung_serves(monkeypatch):
    decks = stepped_runs(monkeypatch, 0)
    assert lock.run_stepped(DECK, "a", "w") == ("tran 1p 9e-09 0 5p uic", ("1e-16", "5p"))
    assert len(decks) == 1


def test_run_stepped_tightens_the_tolerance_then_the_step(monkeypatch):
    texts = []
    decks = stepped_runs(monkeypatch, 3)
    recorded = lock.spice.run

    def run(text, name, workdir):
        texts.append(next(line for line in text.splitlines() if line.startswith(".option")))
        return recorded(text, name, workdir)
    monkeypatch.setattr(lock.spice, "run", run)
    assert lock.run_stepped(DECK, "a", "w") == ("tran 1p 9e-09 0 1p uic", ("1e-17", "1p"))
    assert decks == ["tran 1p 9e-09 0 5p uic", "tran 1p 9e-09 0 2p uic", "tran 1p 9e-09 0 2p uic",
                     "tran 1p 9e-09 0 1p uic"]
    assert texts == [".option chgtol=1e-16"] * 2 + [".option chgtol=1e-17"] * 2


def test_settling_runs_shorten_the_step_then_tighten_the_tolerance(monkeypatch):
    decks = stepped_runs(monkeypatch, 2)
    trtols = []
    recorded = lock.spice.run

    def run(text, name, workdir):
        trtols.append([line for line in text.splitlines() if "trtol" in line])
        return recorded(text, name, workdir)
    monkeypatch.setattr(lock.spice, "run", run)
    deck = DECK.replace(".option chgtol=1e-16\n", f".option chgtol=1e-16\n{lock.SETTLING_TRTOL}\n")
    assert lock.run_stepped(deck, "a", "w", lock.SETTLING_RUNGS)[1] == ("1e-17", "5p", "7")
    assert decks == ["tran 1p 9e-09 0 20p uic", "tran 1p 9e-09 0 5p uic", "tran 1p 9e-09 0 5p uic"]
    assert trtols == [[".option trtol=1"], [".option trtol=7"], [".option trtol=7"]]


def test_a_settling_rung_needs_the_truncation_line(monkeypatch):
    stepped_runs(monkeypatch, 1)
    with pytest.raises(lock.measure.MeasureError):
        lock.run_stepped(DECK, "a", "w", lock.SETTLING_RUNGS)


def test_later_rungs_start_where_the_last_run_served():
    assert lock.later_rungs(("1e-16", "2p")) == lock.TRANSISTOR_RUNGS[1:]
    assert lock.later_rungs(lock.TRANSISTOR_RUNGS[0]) == lock.TRANSISTOR_RUNGS
    with pytest.raises(MeasureError):
        lock.later_rungs(("1e-15", "5p"))


def test_run_stepped_keeps_a_deck_without_uic(monkeypatch):
    stepped_runs(monkeypatch, 2)
    assert lock.run_stepped(DECK.replace(" uic", ""), "a", "w") == ("tran 1p 9e-09 0 2p", ("1e-17", "2p"))


def test_run_stepped_starts_where_told(monkeypatch):
    decks = stepped_runs(monkeypatch, 0)
    assert lock.run_stepped(DECK, "a", "w", (("1e-17", "2p"), ("1e-17", "1p")))[1] == ("1e-17", "2p")
    assert decks == ["tran 1p 9e-09 0 2p uic"]


def test_run_stepped_needs_the_tolerance_line_to_tighten(monkeypatch):
    stepped_runs(monkeypatch, 2)
    with pytest.raises(lock.measure.MeasureError):
        lock.run_stepped(DECK.replace(".option chgtol=1e-16\n", ""), "a", "w", lock.SETTLING_RUNGS)


def test_run_stepped_gives_up_after_the_last_rung(monkeypatch):
    stepped_runs(monkeypatch, 4)
    with pytest.raises(SimulationError):
        lock.run_stepped(DECK, "a", "w")


def test_run_stepped_does_not_retry_a_failed_operating_point(monkeypatch):
    decks = stepped_runs(monkeypatch, 1, message="timestep too small ... op failed")
    with pytest.raises(SimulationError):
        lock.run_stepped(DECK, "a", "w")
    assert len(decks) == 1


def test_run_stepped_passes_other_failures_on(monkeypatch):
    decks = stepped_runs(monkeypatch, 1, message="singular matrix")
    with pytest.raises(SimulationError):
        lock.run_stepped(DECK, "a", "w")
    assert len(decks) == 1


# settling run started from given voltages

SETTLING = """* settling
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 4.9e-10 20p 20p 1.98e-09 4e-09)
xrefdrv vdrv 0 refsrc ref lock_driver
vforcesrc forcesrc 0 pwl(0 {vdd} 5e-09 {vdd} 5.02e-09 0)
xforcedrv vdrv 0 forcesrc force lock_driver
vtrim1 trim1 0 0.7
vtrim0 trim0 0 0
.control
tran 1p 5.25e-07 0 5p
.endc
"""


@pytest.mark.parametrize("value, level", [("{vdd}", 0.7), ("0.35", 0.35), ("0", 0.0), ("pwl(0 {vdd} 5e-09 0)", 0.7),
                                          ("pwl(0 0 5e-09 {vdd})", 0.0), ("pulse(0 {vdd} 4.9e-10 20p)", 0.0)])
def test_start_level(value, level):
    assert lock.start_level(value, 0.7) == pytest.approx(level)


def test_start_level_rejects_garble():
    with pytest.raises(MeasureError):
        lock.start_level("sin(0 1 1g)", 0.7)


def test_settling_start_sets_sources_drivers_bias_and_preset():
    text = lock.settling_start(SETTLING, 0.7, {"vpre": 0.35, "xbias.vp": 0.41})
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(l for l in text.splitlines() if l.startswith(".ic"))))
    assert float(values["vdd"]) == pytest.approx(0.7)
    assert float(values["forcesrc"]) == pytest.approx(0.7) and float(values["force"]) == pytest.approx(0.7)
    assert float(values["xforcedrv.mid"]) == pytest.approx(0.0)
    assert float(values["ref"]) == pytest.approx(0.0) and float(values["xrefdrv.mid"]) == pytest.approx(0.7)
    assert float(values["trim1"]) == pytest.approx(0.7) and float(values["trim0"]) == pytest.approx(0.0)
    assert float(values["vctrl"]) == pytest.approx(0.35) and float(values["xlf.mid"]) == pytest.approx(0.35)
    assert float(values["xbias.vp"]) == pytest.approx(0.41)
    assert "tran 1p 5.25e-07 0 5p uic" in text.splitlines()
    assert text.index(".ic") < text.index(".control")


def test_settling_start_leaves_the_regulator_out():
    bias = {"vpre": 0.35, "xbias.vp": 0.41, "vref": 0.47, "vreg": 0.57, "xldo.da": 0.5}
    text = lock.settling_start(SETTLING, 0.7, bias)
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(l for l in text.splitlines() if l.startswith(".ic"))))
    assert "vreg" not in values and "xldo.da" not in values
    assert float(values["vref"]) == pytest.approx(0.47)


def test_transistor_run_starts_the_regulator_at_its_operating_point():
    body = lock.transistor_body(SimpleNamespace(vdd=VDD), 11, 3, 0.335, None, {"vreg": 0.57, "xldo.da": 0.5})
    assert ".ic v(xpll.vreg)=0.57" in body and ".ic v(xpll.xldo.da)=0.5" in body


def test_settling_start_needs_a_tran_line():
    with pytest.raises(MeasureError):
        lock.settling_start(SETTLING.replace("tran 1p 5.25e-07 0 5p", "op"), 0.7, {"vpre": 0.35})


# the top level in lock

def test_locked_top_leaves_the_ripple_chain_out():
    counter = (lock.spice.SPICE / "calcnt.sp").read_text()
    top = lock.locked_top(counter, lock.TOP.read_text())
    idle = lock.subckt_text(top, "calcnt_idle")
    assert not re.search(r"^x.*calcnt_flop\s*$", idle, re.M)
    assert len(re.findall(r"^N", idle, re.M)) == 16
    assert len(re.findall(r"^rtie_q\d+ q\d+ vss 1g$", idle, re.M)) == 12
    pll = lock.subckt_text(top, "pll_locked")
    assert re.search(r"^xcal .* calcnt_idle$", pll, re.M)
    assert re.search(r"^xring .* ring$", pll, re.M)
    assert pll.rstrip().endswith(".ends pll_locked")


@pytest.mark.parametrize("garble", ["flop", "counter", "top"])
def test_locked_top_rejects(garble):
    counter = (lock.spice.SPICE / "calcnt.sp").read_text()
    top = lock.TOP.read_text()
    if garble == "flop":
        counter = re.sub(r"^xbit11 .*\n", "", counter, flags=re.M)
    elif garble == "counter":
        counter = counter.replace(".subckt calcnt ", ".subckt counter ")
    else:
        top = re.sub(r"^xcal .*\n", "", top, flags=re.M)
    with pytest.raises(MeasureError):
        lock.locked_top(counter, top)


def test_locked_top_gives_every_instance_its_own_supply():
    counter = (lock.spice.SPICE / "calcnt.sp").read_text()
    pll = lock.subckt_text(lock.locked_top(counter, lock.TOP.read_text()), "pll_locked")
    for name in lock.INSTANCES:
        assert re.search(rf"^{name} vdd_{name} vss ", pll, re.M)
        assert re.search(rf"^vsup_{name} vdd_{name} vdd 0$", pll, re.M)
        assert f"i(v.xpll.vsup_{name})" in lock.TRANSISTOR_VECTORS
    assert len(re.findall(r"\svdd(?:\s|$)", pll)) == 1 + len(lock.INSTANCES)
    assert sorted(lock.INSTANCES) == sorted(re.findall(r"^(x\S+) ", lock.TOP.read_text(), re.M))
    body = lock.transistor_body(SimpleNamespace(vdd=VDD), 11, 3, 0.335, 3.41e-9, {"ibias": 0.2})
    assert all(f"v(xpll.vdd_{name})={{vdd}}" in body for name in lock.INSTANCES)


@pytest.mark.parametrize("garble", ["extra", "missing", "second port", "decoupling"])
def test_split_supply_rejects(garble):
    pll = lock.subckt_text(lock.TOP.read_text(), "pll")
    if garble == "extra":
        pll = pll.replace("* long nets", "xspare vdd vss ring spare prescaler\n* long nets")
    elif garble == "missing":
        pll = re.sub(r"^xbuf .*\n", "", pll, flags=re.M)
    elif garble == "second port":
        pll = pll.replace("xlf vdd vss ", "xlf vss vdd ")
    else:
        pll = pll.replace("* long nets", "cdec vdd vss 1p\n* long nets")
    with pytest.raises(MeasureError):
        lock.split_supply(pll)


def supply_run(currents, total=None, start=2e-9, stop=8e-9):
    """Constant supply currents by instance inside [start, stop] and ten times larger outside it;
    i(vdd) is their sum unless given."""
    time = np.linspace(0.0, 10e-9, 1001)
    inside = (time >= start) & (time <= stop)
    run = {"time": time}
    for name in lock.INSTANCES:
        level = currents.get(name, -1e-4)
        run[lock.supply_vector(name)] = np.where(inside, level, 10 * level)
    run["i(vdd)"] = sum(run[lock.supply_vector(name)] for name in lock.INSTANCES) if total is None else total
    return run


def test_block_power_over_the_window_of_the_total():
    run = supply_run({"xlf": 0.0, "xring": -5e-4, "xpre": -2e-4, "xcal": -1e-4})
    total = measure.average_power(run["time"], run["i(vdd)"], VDD, 2e-9, 8e-9) * 1e3
    shares = lock.block_power(run, VDD, (2e-9, 8e-9), total)
    assert list(shares) == [block for block, _ in lock.BLOCKS]
    assert shares["loop_filter"] == 0.0
    assert shares["ring"] == near(0.35)
    assert shares["feedback_divider"] == near((2e-4 + 1e-4 + 1e-4 + 1e-4) * VDD * 1e3)
    assert sum(shares.values()) == near(total)


@pytest.mark.parametrize("garble", ["missing", "nan", "sum"])
def test_block_power_rejects(garble):
    run = supply_run({})
    total = measure.average_power(run["time"], run["i(vdd)"], VDD, 2e-9, 8e-9) * 1e3
    if garble == "missing":
        del run[lock.supply_vector("xcal")]
    elif garble == "nan":
        run[lock.supply_vector("xbuf")][500] = math.nan
    else:
        total *= 1.02
    with pytest.raises(MeasureError):
        lock.block_power(run, VDD, (2e-9, 8e-9), total)


def test_run_settling_starts_from_given_voltages_at_the_tighter_tolerance(monkeypatch):
    calls = []

    def run_stepped(text, name, workdir, rungs=None):
        calls.append((" uic" in text, rungs))
        if len(calls) == 1:
            raise SimulationError("ngspice log shows 'timestep too small': ... op failed ...")
        return "run", rungs[0]
    monkeypatch.setattr(lock, "run_stepped", run_stepped)
    assert lock.run_settling(SETTLING, "s", "w", 0.7, {"vpre": 0.35}) == "run"
    assert calls == [(False, lock.SETTLING_RUNGS), (True, lock.UIC_RUNGS)]
    assert lock.UIC_RUNGS[0] == ("1e-17", "5p", "7")


def test_run_settling_gives_none_only_where_not_needed(monkeypatch):
    def run_stepped(text, name, workdir, rungs=None):
        raise SimulationError("ngspice log shows 'aborted'")
    monkeypatch.setattr(lock, "run_stepped", run_stepped)
    assert lock.run_settling(SETTLING, "s", "w", 0.7, {"vpre": 0.35}, needed=False) is None
    with pytest.raises(SimulationError):
        lock.run_settling(SETTLING, "s", "w", 0.7, {"vpre": 0.35})
