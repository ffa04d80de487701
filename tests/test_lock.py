import math
from types import SimpleNamespace

import numpy as np
import pytest

from mahclk import lock, measure
from mahclk.measure import MeasureError
from synthetic import VDD, crossing, near, result, steps, train, wave

PERIOD = 4e-9
RING_PERIOD = PERIOD / 24


def test_loop_constants():
    assert lock.M == 24
    assert lock.M * lock.REF_HZ == 6.0e9
    assert lock.REF_PERIOD == near(PERIOD)


# band search

def fake_bands(table, vdd, calls):
    """measure_bands on a fixed table of VMID frequencies, logging the bands asked for."""
    def measure_bands(corner, bands, voltages):
        assert corner.vdd == vdd
        assert list(voltages) == [0.5 * vdd]
        calls.extend(bands)
        return {(band, volts): table[band] for band in bands for volts in voltages}
    return measure_bands


def search(monkeypatch, table, vdd=VDD):
    calls = []
    monkeypatch.setattr(lock, "measure_bands", fake_bands(list(table), vdd, calls))
    band = lock.band_search(SimpleNamespace(vdd=vdd))
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)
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
def test_band_search_lands_nearest_six_gigahertz(monkeypatch, table, expected):
    assert search(monkeypatch, table) == expected


@pytest.mark.parametrize("seed", range(8))
def test_band_search_on_uneven_tables(monkeypatch, seed):
    generator = np.random.default_rng(seed)
    top = generator.uniform(5.5e9, 16e9)
    table = top - np.concatenate(([0.0], np.cumsum(generator.uniform(10e6, 250e6, 63))))
    expected = int(np.argmin(np.abs(table - 6.0e9)))
    assert search(monkeypatch, table) == expected


def test_band_search_reads_at_half_supply(monkeypatch):
    assert search(monkeypatch, linear(7.99e9, 60e6), vdd=0.665) == 33


def fake_curves(vmid_table, gain_low, gain_mid, gain_high, vdd):
    """measure_bands with every band's curve through its VMID frequency: gain_mid from 0.35 to
    0.65 of vdd, and gain_low and gain_high beyond."""
    vmid = 0.5 * vdd

    def frequency(band, volts):
        shift = min(max(volts - vmid, -0.15 * vdd), 0.15 * vdd)
        below = min(volts - 0.35 * vdd, 0.0)
        above = max(volts - 0.65 * vdd, 0.0)
        return vmid_table[band] + gain_mid * shift + gain_low * below + gain_high * above

    def measure_bands(corner, bands, voltages):
        return {(band, volts): frequency(band, volts) for band in bands for volts in voltages}
    return measure_bands


@pytest.mark.parametrize("vdd, gain, trim", [
    (0.7, 2.5e9, 5),
    (0.665, 2.5e9, 6),
    (0.7, 1.6e9, 13),
    (0.7, 5e9, 0),
    (0.7, 1e9, 15),
])
def test_preset_band_gain_and_trim(monkeypatch, vdd, gain, trim):
    monkeypatch.setattr(lock, "measure_bands", fake_curves(linear(7.99e9, 60e6), 4e9, gain, 0.5e9, vdd))
    band, found_trim, points, freqs, found_gain = lock.preset(SimpleNamespace(vdd=vdd))
    assert band == 33
    assert points == near([0.2 * vdd, 0.35 * vdd, 0.5 * vdd, 0.65 * vdd, 0.8 * vdd])
    assert freqs[2] == near(6.01e9)
    assert found_gain == near(gain)
    assert found_trim == trim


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
    assert first == near(crossing(5.0e-9) - 40e-12 - PERIOD)
    assert first < crossing(1.2e-9)


def test_first_reference_edge_skips_start_up():
    run = result({"v(fb)": train([0.05e-9, 1.2e-9, 5.0e-9], 0.1e-9, 9e-9)})
    assert lock.first_reference_edge(run, VDD) == near(crossing(5.0e-9) - 40e-12 - PERIOD)


@pytest.mark.parametrize("rises", [[1.2e-9], [], [0.5e-9, 4.55e-9], [1.0e-9, 5.2e-9]])
def test_first_reference_edge_rejects(rises):
    with pytest.raises(MeasureError):
        lock.first_reference_edge(start_run(rises), VDD)


# ten transistor cycles

def transistor_run(offsets, vsteps, ring_start=0.4e-9, launch=10, drop=(), extra=(), fb_count=None,
                   current=-2e-3, garble=None, ripple=0.0, drift=0.0):
    """Ring at 6 GHz, fb 30 ps after every 24th ring edge from launch on, ref offsets[j] ahead of
    fb edge j. vctrl steps by vsteps[j] 100 ps after ref edge j, drifts by drift (V/s) and
    carries a ripple of peak amplitude ripple at the ring's frequency."""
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
        "v(fb)": train(fb, 2e-9, stop),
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
