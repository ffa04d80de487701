import math
import re

import numpy as np
import pytest

from mahclk import jitter, measure, noise, spice
from mahclk.jitter import JitterError, Spectrum
from mahclk.measure import MeasureError
from mahclk.spice import SimulationError
from synthetic import near

F_LOW = 10e3
F_HIGH = 125e6
CROSSOVER = 8e6


def wide(density):
    """A flat density over a span that covers the integration band."""
    return Spectrum([1e3, 1e10], [density, density])


def first_order(freq):
    """L(f) = fc/(jf): a loop with unity gain at fc and 90 degrees of margin."""
    return CROSSOVER / (1j * np.asarray(freq, dtype=float))


def shaping(**extra):
    values = dict(open_loop=first_order, m=24, icp=100e-6, kv=3e9, r1=5e3, c1=17e-12, c2=0.9e-12)
    values.update(extra)
    return jitter.Loop(**values)


def band_atan(fc):
    return math.atan(F_HIGH / fc) - math.atan(F_LOW / fc)


def flat_rejection(magnitude):
    return jitter.rejection([1e3, 1e10], [magnitude, magnitude])


def measured(**extra):
    """The loop of the measured sources, with the tracker and the regulated rail."""
    values = dict(kt=5e10, track_cap=40e-12, kreg=3e9, rejection=flat_rejection(0.01))
    values.update(extra)
    return shaping(**values)


# integration

def test_flat_spectrum_integrates_to_density_times_band():
    freq = np.geomspace(1e3, 1e9, 7)
    assert jitter.integrate(freq, np.full(freq.size, 3e-11)) == near(3e-11 * (F_HIGH - F_LOW), 1e-12)


def test_inverse_square_spectrum_integrates_exactly():
    freq = np.geomspace(1e3, 1e9, 13)
    a2 = 5e3
    assert jitter.integrate(freq, a2 / freq ** 2) == near(a2 * (1 / F_LOW - 1 / F_HIGH), 1e-9)


def test_inverse_frequency_spectrum_integrates_to_a_logarithm():
    freq = np.geomspace(1e3, 1e9, 5)
    assert jitter.integrate(freq, 2e-3 / freq) == near(2e-3 * math.log(F_HIGH / F_LOW), 1e-9)


def test_rms_jitter_of_a_flat_spectrum():
    # 1e-10 rad²/Hz over 10 kHz to 125 MHz is 0.1118 rad, 2.966 ps at 6 GHz
    expected = math.sqrt(1e-10 * (F_HIGH - F_LOW)) / (2 * math.pi * 6e9)
    assert jitter.rms_jitter([1e-10, 1e-10], [1e3, 1e10], 6e9) == near(expected, 1e-12)
    assert expected == pytest.approx(2.966e-12, rel=1e-3)


def test_single_sideband_is_half_the_phase_density():
    assert jitter.dbc_per_hz(2e-10) == pytest.approx(-100.0, abs=1e-9)


def test_spectrum_must_cover_the_band():
    with pytest.raises(JitterError):
        jitter.integrate([20e3, 1e9], [1e-10, 1e-10])
    with pytest.raises(JitterError):
        jitter.integrate([1e3, 100e6], [1e-10, 1e-10])


@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e9], [1e-10]),
    ([1e3, np.nan], [1e-10, 1e-10]),
    ([1e9, 1e3], [1e-10, 1e-10]),
    ([1e3, 1e9], [1e-10, -1e-12]),
    ([0.0, 1e9], [1e-10, 1e-10]),
    ([1e3], [1e-10]),
])
def test_garbled_spectrum_raises(freq, density):
    with pytest.raises(JitterError):
        Spectrum(freq, density)


def test_carrier_must_be_positive():
    with pytest.raises(JitterError):
        jitter.rms_jitter([1e-10, 1e-10], [1e3, 1e10], 0.0)


# shaping by a known loop

def test_ring_noise_is_high_passed_by_the_loop():
    a2 = 4e3
    result = jitter.estimate(shaping(), 6e9, ring=(a2, 0.0))
    expected = math.sqrt(a2 / CROSSOVER * band_atan(CROSSOVER)) / (2 * math.pi * 6e9)
    assert result.jitter_s["ring"] == near(expected, 1e-4)
    assert result.total_s == near(expected, 1e-4)


def test_pump_noise_is_low_passed_and_multiplied_by_m():
    loop = shaping()
    current = 1e-23
    result = jitter.estimate(loop, 6e9, ring=(0.0, 0.0), pump=wide(current))
    gain = (2 * math.pi * loop.m / loop.icp) ** 2
    expected = math.sqrt(gain * current * CROSSOVER * band_atan(CROSSOVER)) / (2 * math.pi * 6e9)
    assert result.jitter_s["pump and bias"] == near(expected, 1e-4)


def test_ring_and_pump_are_shaped_apart():
    # at 100 kHz, far inside the loop, the ring is suppressed by (f/fc)² and the pump passes whole
    loop = shaping()
    out = jitter.shaped(loop, np.array([1e5]), ring=(4e3, 0.0), pump=wide(1e-23))
    suppression = 1e5 ** 2 / (1e5 ** 2 + CROSSOVER ** 2)
    assert out["ring"] == near([4e3 / 1e10 * suppression], 1e-12)
    assert out["pump and bias"] == near([1e-23 * (2 * math.pi * 24 / 100e-6) ** 2 * (1 - suppression)], 1e-12)


def test_r1_noise_reaches_vctrl_through_the_filter():
    loop = shaping()
    freq = np.array([1e5, 3e6, 40e6])
    voltage = 8.28e-17
    out = jitter.shaped(loop, freq, r1=wide(voltage))["filter R1"]
    s = 2j * math.pi * freq
    divider = (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    expected = voltage * np.abs(divider) ** 2 * (loop.kv / freq) ** 2 / np.abs(1 + first_order(freq)) ** 2
    assert out == near(expected, 1e-12)


def test_tracker_current_integrates_on_its_capacitor():
    loop = shaping(kt=2e9, track_cap=40e-12)
    freq = np.array([2e4, 5e5, 1e7])
    out = jitter.shaped(loop, freq, tracker=wide(1e-25))["tracker"]
    expected = 1e-25 / (2 * math.pi * freq * 40e-12) ** 2 * (2e9 / freq) ** 2 / np.abs(1 + first_order(freq)) ** 2
    assert out == near(expected, 1e-12)


def test_ring_supply_noise_enters_as_vtrack():
    loop = shaping(kt=-2e9)
    freq = np.array([2e4, 1e7])
    out = jitter.shaped(loop, freq, supply=wide(4e-17))["ring supply"]
    assert out == near(4e-17 * (2e9 / freq) ** 2 / np.abs(1 + first_order(freq)) ** 2, 1e-12)


# regulated rail and supply

# a grid point, so that the brick wall falls on one
BRICK = float(jitter.grid()[200])


def brick_wall(freq):
    """A loop that follows the ring wholly below BRICK and not at all from it on."""
    return np.where(np.asarray(freq, dtype=float) < BRICK, 1e15, 0.0).astype(complex)


@pytest.mark.parametrize("ratio", [1, 4])
def test_supply_line_through_a_flat_rejection_and_a_brick_wall(ratio):
    # the ring's frequency moves by K = kreg·r per volt of vdd, so its phase density is K²·S/f² from
    # BRICK up, and its variance K²·S·(1/BRICK - 1/F_HIGH); at the output carrier the timing is the same
    kreg, magnitude = -2.5e9, 0.006
    loop = shaping(open_loop=brick_wall, kreg=kreg, rejection=flat_rejection(magnitude))
    result = jitter.estimate(loop, 6e9, ring=(0.0, 0.0), supply_rms=1e-3, ratio=ratio, output={})
    level = 1e-6 / (F_HIGH - F_LOW)
    expected = abs(kreg) * magnitude * math.sqrt(level * (1 / BRICK - 1 / F_HIGH)) / (2 * math.pi * 6e9)
    assert list(result.apart_s) == ["supply, 1 mV rms"]
    assert result.apart_s["supply, 1 mV rms"] == near(expected, 1e-3)
    above = result.freq >= BRICK
    density = (kreg * magnitude) ** 2 * level / result.freq[above] ** 2 / ratio ** 2
    assert result.apart["supply, 1 mV rms"][above] == near(density, 1e-9)
    assert "supply" not in result.jitter_s and result.total_s < 1e-6 * expected


def test_supply_line_follows_the_rejection_against_frequency():
    # a rejection that rises tenfold a decade, with the ring noise's slope, leaves a flat phase density
    loop = shaping(open_loop=lambda f: np.zeros(np.shape(f), dtype=complex), kreg=1e9,
                   rejection=jitter.rejection([1e3, 1e9], [1e-4, 1e2]))
    freq = np.array([2e4, 3e6, 1e8])
    out = jitter.shaped(loop, freq, vdd=wide(1e-14))["supply"]
    assert out == near(np.full(3, 1e-14 * (1e9 * 1e-4 / 1e3) ** 2), 1e-9)


def test_regulator_noise_counts_in_the_total():
    kreg, volts = 3e9, 40e-9
    loop = shaping(open_loop=brick_wall, kreg=kreg)
    result = jitter.estimate(loop, 6e9, ring=(0.0, 0.0), regulator=Spectrum.from_root([1e3, 1e10], [volts, volts]))
    expected = kreg * volts * math.sqrt(1 / BRICK - 1 / F_HIGH) / (2 * math.pi * 6e9)
    assert result.jitter_s["ring regulator"] == near(expected, 1e-3)
    assert result.total_s == near(expected, 1e-3)
    assert result.apart_s == {}


def test_supply_stays_out_of_the_total_and_prints_after_it():
    loop = shaping(kreg=3e9, rejection=flat_rejection(0.1))
    alone = jitter.estimate(loop, 6e9, ring=(4e3, 0.0), regulator=wide(1e-15))
    both = jitter.estimate(loop, 6e9, ring=(4e3, 0.0), regulator=wide(1e-15), supply_rms=1e-3)
    assert both.total_s == alone.total_s
    assert both.jitter_s == alone.jitter_s
    lines = both.lines("m16_")
    assert lines[-2].startswith("m16_jitter_estimate_total_ps = ")
    assert lines[-1] == f"m16_jitter_estimate_supply_1_mV_rms_ps = {both.apart_s['supply, 1 mV rms'] * 1e12:.3f}"


def test_supply_and_regulator_need_the_rail_constants():
    with pytest.raises(JitterError):
        jitter.shaped(shaping(), np.array([1e6]), regulator=wide(1e-15))
    with pytest.raises(JitterError):
        jitter.shaped(shaping(kreg=np.nan, rejection=flat_rejection(0.01)), np.array([1e6]), vdd=wide(1e-15))
    with pytest.raises(JitterError):
        jitter.shaped(shaping(kreg=3e9), np.array([1e6]), vdd=wide(1e-15))
    with pytest.raises(JitterError):
        jitter.estimate(shaping(kreg=3e9, rejection=flat_rejection(0.01)), 6e9, ring=(4e3, 0.0), vdd=wide(1e-15))


@pytest.mark.parametrize("freq, magnitude", [
    ([1e3, 1e10], [0.01]),
    ([1e3, 1e10], [0.01, -0.01]),
    ([1e3, 1e10], [0.01, np.nan]),
    ([1e10, 1e3], [0.01, 0.01]),
    ([1e3], [0.01]),
])
def test_garbled_rejection_raises(freq, magnitude):
    with pytest.raises(JitterError):
        jitter.rejection(freq, magnitude)


def test_rejection_must_cover_the_band():
    loop = shaping(kreg=3e9, rejection=jitter.rejection([1e5, 1e9], [0.01, 0.01]))
    with pytest.raises(JitterError):
        jitter.estimate(loop, 6e9, ring=(4e3, 0.0), supply_rms=1e-3)


@pytest.mark.parametrize("rms", [0.0, -1e-3, np.inf])
def test_supply_rms_must_be_positive(rms):
    with pytest.raises(JitterError):
        jitter.white_supply(rms)


def test_density_per_root_hertz_must_not_be_negative():
    with pytest.raises(JitterError):
        Spectrum.from_root([1e3, 1e10], [1e-8, -1e-8])


def test_tracker_needs_its_gain_and_capacitance():
    with pytest.raises(JitterError):
        jitter.shaped(shaping(), np.array([1e6]), tracker=wide(1e-25))
    with pytest.raises(JitterError):
        jitter.shaped(shaping(kt=2e9), np.array([1e6]), tracker=wide(1e-25))


def test_open_loop_must_give_finite_values():
    loop = shaping(open_loop=lambda f: np.full(np.shape(f), np.nan))
    with pytest.raises(JitterError):
        jitter.estimate(loop, 6e9, ring=(1e3, 0.0))
    with pytest.raises(JitterError):
        shaping(open_loop=3.0)


def test_estimate_needs_the_ring():
    with pytest.raises(JitterError):
        jitter.estimate(shaping(), 6e9, pump=wide(1e-23))


def test_filter_transfer_limits():
    # well below the zero the capacitors divide, and with R1 gone C1 and C2 split equally
    assert jitter.filter_transfer(1.0, 5e3, 17e-12, 0.85e-12) == pytest.approx(17 / 17.85, rel=1e-6)
    assert jitter.filter_transfer(1e6, 0.0, 1e-12, 1e-12) == pytest.approx(0.5, rel=1e-12)


def test_filter_impedance_matches_its_sum():
    f = 8.5e6
    s = 2j * math.pi * f
    series = 5e3 + 1 / (s * 17e-12)
    expected = 1 / (1 / series + s * 0.9e-12)
    assert jitter.filter_impedance(f, 5e3, 17e-12, 0.9e-12) == pytest.approx(expected, rel=1e-12)


def test_gated_pump_weights_on_and_off_noise():
    on, off = wide(4e-21), wide(2e-26)
    gated = jitter.gated_pump(on, off, 50e-12, 4e-9)
    assert gated.density == near([0.0125 * 4e-21 + 0.9875 * 2e-26] * 2, 1e-12)


@pytest.mark.parametrize("on_time", [0.0, 4e-9, 5e-9, np.nan])
def test_gated_pump_needs_an_on_time_inside_the_period(on_time):
    with pytest.raises(JitterError):
        jitter.gated_pump(wide(1e-21), wide(1e-26), on_time, 4e-9)


def test_gated_pump_needs_matching_sweeps():
    with pytest.raises(JitterError):
        jitter.gated_pump(wide(1e-21), Spectrum([1e2, 1e10], [1e-26, 1e-26]), 50e-12, 4e-9)


def test_estimate_from_sources_with_a_missing_part_raises():
    sources = {"ref_hz": 250e6, "f_ring_hz": 6e9, "ring": {"a2_rad2_hz": 1e3, "a3_rad2_hz2": 0.0}}
    with pytest.raises(JitterError):
        jitter.from_sources(shaping(), sources)


# free-running ring

def test_white_ring_noise_from_a_flat_sensitivity():
    h = np.full(8, 2e13)
    a2, a3 = jitter.ring_coefficients(h, np.full((1, 8), 6e-23), np.zeros((1, 8)), 3)
    assert a2 == near(3 * (2e13) ** 2 * 6e-23 / (4 * math.pi ** 2), 1e-12)
    assert a3 == 0.0


def test_flicker_of_separate_devices_adds_in_power():
    # the sensitivity is +h over the first half and -h over the second; device A is noisy in the first
    # half only and device B in the second, so their means are +h·√K/2 and -h·√K/2
    h = np.array([1.0, 1.0, -1.0, -1.0]) * 3e13
    k = 2e-16
    flicker = np.array([[k, k, 0.0, 0.0], [0.0, 0.0, k, k]])
    _, a3 = jitter.ring_coefficients(h, np.zeros((2, 4)), flicker, 3)
    assert a3 == near(3 * 2 * (3e13 * math.sqrt(k) / 2) ** 2 / (4 * math.pi ** 2), 1e-12)
    _, single = jitter.ring_coefficients(h, np.zeros((1, 4)), flicker[:1], 3)
    assert single == near(a3 / 2, 1e-12)


def test_far_end_sensitivity_counts_against_the_node():
    # a device between two nodes of equal sensitivity moves no phase; held at its far end, it does
    h = np.full(4, 5e13)
    white, flicker = np.full((2, 4), 1e-22), np.full((2, 4), 1e-16)
    a2, a3 = jitter.ring_coefficients(h, white, flicker, 3, [5e13, 0.0])
    alone = jitter.ring_coefficients(h, white[1:], flicker[1:], 3)
    assert (a2, a3) == (near(alone[0], 1e-12), near(alone[1], 1e-12))
    half = jitter.ring_coefficients(h, white[:1], flicker[:1], 3, [2.5e13])
    assert half == (near(alone[0] / 4, 1e-12), near(alone[1] / 4, 1e-12))


def test_ring_spectrum_sums_both_slopes():
    assert jitter.ring_spectrum(1e6, 5e3, 4e9) == near(5e3 / 1e12 + 4e9 / 1e18, 1e-12)


@pytest.mark.parametrize("sensitivity, white, flicker, stages, offsets", [
    (np.ones(4), np.ones((1, 3)), np.ones((1, 4)), 3, None),
    (np.ones(4), np.ones((1, 4)), np.ones((1, 3)), 3, None),
    (np.ones(4), np.ones((1, 4)), np.ones((2, 4)), 3, None),
    (np.ones(4), -np.ones((1, 4)), np.ones((1, 4)), 3, None),
    (np.array([1.0, np.nan, 1.0, 1.0]), np.ones((1, 4)), np.ones((1, 4)), 3, None),
    (np.ones(4), np.ones((1, 4)), np.ones((1, 4)), 0, None),
    (np.ones(4), np.ones((1, 4)), -np.ones((1, 4)), 3, None),
    (np.ones(4), np.ones((1, 4)), np.ones((1, 4)), 3, [0.0, 0.0]),
    (np.ones(4), np.ones((1, 4)), np.ones((1, 4)), 3, [np.inf]),
])
def test_garbled_ring_inputs_raise(sensitivity, white, flicker, stages, offsets):
    with pytest.raises(JitterError):
        jitter.ring_coefficients(sensitivity, white, flicker, stages, offsets)


# impulse sensitivity extraction

PERIOD = 166.7e-12
TAIL = 3 * PERIOD


def kicked_edges(jumps, times, tails=None, first=0.1e-9, count=None):
    """A ring's rising edges every PERIOD. Each kick moves the later edges by its jump at once and
    by its tail more, the tail reached exponentially with the time constant TAIL from the kick."""
    tails = np.zeros(len(jumps)) if tails is None else tails
    count = int((times[-1] - first) / PERIOD) + 2 * noise.KICK_SPACING if count is None else count
    nominal = first + np.arange(count) * PERIOD
    edges = nominal.copy()
    for _ in range(20):
        moved = np.zeros(count)
        for jump, tail, time in zip(jumps, tails, times):
            after = edges > time
            moved[after] += jump + tail * (1 - np.exp(-(edges[after] - time) / TAIL))
        edges = nominal + moved
    return edges


def test_kick_shifts_recover_known_shifts():
    times = noise.kick_times(PERIOD)
    jumps = 4e-12 * np.sin(2 * np.pi * np.arange(times.size) / times.size)
    tails = np.full(times.size, 2.3e-12)
    found, period, tail, residual = noise.kick_shifts(kicked_edges(jumps, times, tails), times, 1.02 * PERIOD)
    assert found == pytest.approx(jumps + tails, abs=5e-16)
    assert period == near(PERIOD, 1e-6)
    assert tail == pytest.approx(TAIL, rel=0.05)
    assert residual < 1e-15


def test_kick_shifts_follow_unequal_shifts_in_both_orders():
    times = noise.kick_times(PERIOD, 6)
    shifts = np.array([2e-12, -0.5e-12, 0.1e-12, 1e-12, -1.5e-12, 0.3e-12])
    for order in (shifts, shifts[::-1]):
        found, _, _, _ = noise.kick_shifts(kicked_edges(order, times), times, PERIOD)
        assert found == pytest.approx(order, abs=5e-16)


def test_a_slow_tail_is_not_taken_for_the_first_jump():
    # read from the edges right after the kick, the shift would be 1 ps; it ends at 3 ps
    times = noise.kick_times(PERIOD, 4)
    found, _, _, _ = noise.kick_shifts(kicked_edges(np.full(4, 1e-12), times, np.full(4, 2e-12)), times, PERIOD)
    assert found == pytest.approx(np.full(4, 3e-12), abs=5e-16)


def test_delay_is_a_negative_phase_step():
    # 1.34 ps of delay at 166.7 ps from 1 fC is -0.0505 rad per fC
    step = noise.phase_per_charge([1.34e-12, -1.34e-12], PERIOD, [1e-15, -1e-15])
    assert step == near([-2 * math.pi * 1.34e-12 / PERIOD / 1e-15] * 2, 1e-12)
    assert step[0] * 1e-15 == pytest.approx(-0.0505, rel=1e-3)


def test_lost_edge_raises():
    times = noise.kick_times(PERIOD)
    edges = kicked_edges(np.zeros(times.size), times)
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.delete(edges, 100), times, PERIOD)


@pytest.mark.parametrize("change", ["nan", "order", "empty", "period"])
def test_garbled_edges_raise(change):
    times = noise.kick_times(PERIOD)
    edges = kicked_edges(np.zeros(times.size), times)
    period = PERIOD
    if change == "nan":
        edges[50] = np.nan
    elif change == "order":
        edges[[50, 51]] = edges[[51, 50]]
    elif change == "empty":
        edges = edges[:0]
    else:
        period = 0.0
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, times, period)


def test_kicks_beyond_the_edges_raise():
    times = noise.kick_times(PERIOD)
    edges = kicked_edges(np.zeros(times.size), times)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges[edges < times[20]], times, PERIOD)


def test_kicks_closer_than_the_settling_raise():
    times = noise.kick_times(PERIOD, 4)
    times[2] = times[1] + 1.5 * PERIOD
    with pytest.raises(MeasureError):
        noise.kick_shifts(kicked_edges(np.zeros(4), times), times, PERIOD)


def test_kick_phase_within_its_cycle():
    rises = 40e-12 + np.arange(10) * PERIOD
    times = np.array([rises[2] + 0.25 * PERIOD, rises[5] + 0.9 * PERIOD])
    assert noise.cycle_phase(rises, times, PERIOD) == near([0.25, 0.9], 1e-9)
    with pytest.raises(MeasureError):
        noise.cycle_phase(rises, [rises[0] - 1e-12], PERIOD)


def test_periodic_interpolation_wraps_the_cycle():
    value = noise.periodic_interp([0.0, 0.95], [0.1, 0.5, 0.9], [1.0, 3.0, 5.0])
    assert value == near([3.0, 4.0], 1e-12)


def test_kicks_sweep_the_cycle_twice():
    (times, charges), (supply, supply_charges) = noise.kick_plan(PERIOD)
    assert 20 <= times.size <= 50
    phases = np.mod(times / PERIOD, 1.0)
    assert noise.phase_gap(phases) == pytest.approx(noise.KICK_SWEEP / times.size, rel=1e-6)
    assert np.all(charges == noise.KICK_CHARGE)
    assert supply[0] > times[-1] + noise.KICK_SETTLE * PERIOD
    assert np.all(supply_charges[::2] > 0) and np.all(supply_charges[1::2] < 0)


def test_each_kick_holds_its_charge():
    times, charges = np.array([1e-9, 2e-9]), np.array([0.5e-15, -4e-15])
    text = noise.pwl_kicks(times, charges)
    assert text.startswith("pwl(") and text.endswith(")")
    values = np.array([float(x) for x in text[4:-1].split()]).reshape(-1, 2)
    t, i = values[:, 0], values[:, 1]
    for centre, charge in zip(times, charges):
        inside = (t >= centre - 5e-12) & (t <= centre + 5e-12)
        assert np.trapezoid(i[inside], t[inside]) == pytest.approx(charge, rel=1e-9)


def test_phase_gap_wraps_the_cycle():
    assert noise.phase_gap([0.1, 0.3, 0.9]) == pytest.approx(0.6)
    assert noise.phase_gap([0.05, 0.5, 0.95]) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        noise.phase_gap([])


# noise densities

def test_split_noise_separates_white_and_flicker():
    freq = np.geomspace(1e3, 1e10, 36)
    flicker = 2e-16 / freq
    white, coefficient = noise.split_noise(freq, 7e-23 + flicker, flicker, 6e9)
    assert white == near(7e-23, 1e-4)
    assert coefficient == near(2e-16, 1e-9)


def test_split_noise_rejects_flicker_above_the_whole():
    freq = np.geomspace(1e3, 1e10, 8)
    with pytest.raises(MeasureError):
        noise.split_noise(freq, 1e-23 + 0 * freq, 1e-10 / freq, 6e9)


@pytest.mark.parametrize("f_white", [1e2, 2e10])
def test_split_noise_needs_its_frequencies_in_the_sweep(f_white):
    freq = np.geomspace(1e3, 1e10, 8)
    with pytest.raises(MeasureError):
        noise.split_noise(freq, 1e-22 + 0 * freq, 0 * freq, f_white)


def test_split_noise_rejects_garbled_densities():
    freq = np.geomspace(1e3, 1e10, 8)
    with pytest.raises(MeasureError):
        noise.split_noise(freq, np.full(8, np.nan), 0 * freq, 6e9)
    with pytest.raises(MeasureError):
        noise.split_noise(freq, np.full(7, 1e-22), np.zeros(7), 6e9)


def test_choose_trim_picks_the_nearest_crossover_either_way():
    up = 8e-6 * (8 + np.arange(16))
    dn = up.copy()
    # Icp·R1·Kv/(2π·M) = 8.9 MHz at Icp = 2π·24·8.9 MHz/(5 kΩ·3 GHz/V) = 89.5 µA: code 3 (88 µA)
    assert noise.choose_trim(up, dn, 3e9, 24, 5e3, 8.9e6) == (3, pytest.approx(88e-6))
    assert noise.choose_trim(up[::-1], dn[::-1], 3e9, 24, 5e3, 8.9e6)[0] == 12


def test_read_point_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency i(vsense) i(vsense)\n 6e9 1e-3 2e-3\n")
    assert noise.read_point(good) == (6e9, complex(1e-3, 2e-3))
    for name, body in (("short.txt", " frequency\n"), ("word.txt", " frequency a b\n 1 x 2\n"),
                       ("many.txt", " f a b\n 1 2 3\n 4 5 6\n")):
        path = tmp_path / name
        path.write_text(body)
        with pytest.raises(SimulationError):
            noise.read_point(path)
    with pytest.raises(SimulationError):
        noise.read_point(tmp_path / "missing.txt")


def test_density_squares_and_needs_its_vector():
    columns = {"onoise_spectrum": np.array([2e-11, 3e-11])}
    assert noise.density(columns, "onoise_spectrum") == near([4e-22, 9e-22], 1e-12)
    with pytest.raises(SimulationError):
        noise.density(columns, "inoise_spectrum")


# ring netlist

RING = """
.subckt ring vdd vss vreg vctrl vtrack band5 band4 band3 band2 band1 band0 out outb
Nfoot vgnd vtrack vss vss nmos_lvt l=40n nfin=400 $ footer
cdec vgnd vss {2p*cscale}
Np1 s1 s3 vreg vreg pmos_lvt l=40n nfin=48 $ stage
Nn1 s1 s3 vgnd vss nmos_lvt l=40n nfin=40 $ stage
Np2 s2 s1 vreg vreg pmos_lvt l=40n nfin=48 $ stage
Nn2 s2 s1 vgnd vss nmos_lvt l=40n
+ nfin=40
Np3 s3 s2 vreg vreg pmos_lvt l=40n nfin=48 $ stage
Nn3 s3 s2 vgnd vss nmos_lvt l=40n nfin=40 $ stage
cbank1 s1 k1 {8f*cscale}
Nsw1 k1 band3 vss vss nmos_lvt l=20n nfin=16 $ bank switch
Nop out s3 vdd vdd pmos_lvt l=20n nfin=5 $ driver
.ends ring
"""


def test_ring_layout_finds_the_supply_node():
    layout = noise.ring_layout(RING)
    assert layout.supply == "vgnd"
    assert layout.ports[:5] == ["vdd", "vss", "vreg", "vctrl", "vtrack"] and layout.ports[-2:] == ["out", "outb"]
    assert layout.driven == ["vgnd", "s1", "s2", "s3", "out"]
    assert [words[0] for words in layout.vtrack_devices] == ["Nfoot"]
    assert list(layout.devices) == ["nfoot", "np1", "nn1", "np2", "nn2", "np3", "nn3", "nsw1", "nop"]
    assert layout.devices["nn2"] == ("s2", "s1", "vgnd", "vss")


def test_far_ends_of_the_kick_node():
    ends = noise.far_ends(noise.ring_layout(RING), "s1")
    assert ends == {"np1": "vreg", "nn1": "vgnd", "np2": None, "nn2": None}


def test_ring_layout_rejects_a_ring_it_cannot_read():
    with pytest.raises(SimulationError):
        noise.ring_layout(RING.replace("Nfoot vgnd vtrack", "Nfoot vgnd vbias"))
    with pytest.raises(SimulationError):
        noise.ring_layout(RING.replace("s3", "t3"))
    with pytest.raises(SimulationError):
        noise.ring_layout(RING.replace(".subckt ring", ".subckt oscillator"))


def test_ring_layout_of_the_ring_cell_holds_its_rails():
    layout = noise.ring_layout((spice.SPICE / "ring.sp").read_text())
    assert layout.supply == "vgnd"
    assert not set(layout.driven) & set(noise.HELD)
    assert {"s1", "s2", "s3", "vgnd"} <= set(layout.driven)


def cell_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* test corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.SPICE / f"{cell}.sp").read_text() for cell in noise.CELLS))
    return spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, netlist, tmp_path)


def instance_nets(text, cell):
    """The nets of every instance of cell in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split()[1:-1] for line in joined.splitlines()
            if line.strip() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == cell]


def test_every_deck_wires_the_ring_and_bias_to_their_ports(tmp_path, monkeypatch):
    corner = cell_corner(tmp_path)
    text = corner.netlist.read_text()
    ports = {cell: noise.subckt_ports(text, cell) for cell in ("ring", "bias")}
    layout = noise.ring_layout(text)
    waveform = {node: np.full(noise.BIAS_POINTS, 0.3) for node in layout.driven}
    opened = []
    monkeypatch.setattr(spice, "run_op", lambda deck, name, folder: opened.append(deck) or {"vmid": 0.3, "vtpre": 0.4})
    monkeypatch.setattr(spice, "rail", lambda corner, folder: 0.57)
    assert noise.bias_taps(corner) == (0.3, 0.4, 0.57)
    decks = opened + [noise.pump_current_deck(corner, 0.3), noise.on_time_deck(corner, 0.3),
                      noise.tracker_deck(corner, 0.3, 0.4), noise.isf_deck(corner, 5, 0.3, 0.4, 0.57, 1 / 4e9),
                      noise.ring_noise_deck(corner, 5, 0.3, 0.4, 0.57, waveform, 4e9)]
    settings = {"band": 5, "vctrl_v": 0.3, "vtrack_v": 0.4, "vreg_v": 0.57, "ring_hz": 4e9, "supply_v": 0.2}
    decks.append(noise.path_deck(corner, noise.path_design(corner, settings, 16)))
    rings, biases = [], []
    for deck in decks:
        body = deck.split(text, 1)[-1]
        rings += instance_nets(body, "ring")
        biases += instance_nets(body, "bias")
    assert len(rings) == 3 and len(biases) == 4
    assert all(len(nets) == len(ports["ring"]) for nets in rings)
    assert all(len(nets) == len(ports["bias"]) for nets in biases)
    assert [nets[2] for nets in rings] == ["vreg_kicked", "vreg", "vreg"]
    assert "vreg_kicked vreg_kicked 0 0.57" in decks[-3]
    assert all("vreg vreg 0 0.57" in deck for deck in decks[-2:])


def test_operating_point_outside_the_supplies_raises(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("xnoise.s1 = 6.7e-01\nn.xnoise.ntp1#di = 6.6e-01\nvdd#branch = -1.2e-03\n")
    noise.check_operating_point(good, 0.665)
    for name, line in (("inner.txt", "n.xnoise.ntp1#di = -1.96e+04"), ("current.txt", "vdd#branch = -1.96e+07"),
                       ("high.txt", "xnoise.tap1 = 1.3"), ("nan.txt", "xnoise.s1 = nan"), ("word.txt", "s1 = x")):
        path = tmp_path / name
        path.write_text(line + "\n")
        with pytest.raises((MeasureError, SimulationError)):
            noise.check_operating_point(path, 0.665)
    with pytest.raises(SimulationError):
        noise.check_operating_point(tmp_path / "missing.txt", 0.665)


def loop_sources():
    """Flat sources of the ring and the loop, as the noise runs give them."""
    flat = {"freq_hz": [1e3, 1e10]}
    return {
        "ref_hz": 250e6, "f_ring_hz": 6e9,
        "ring": {"a2_rad2_hz": 4e3, "a3_rad2_hz2": 0.0},
        "pump": dict(flat, on_a2_per_hz=[8e-22, 8e-22], off_a2_per_hz=[0.0, 0.0], on_time_s=50e-12),
        "filter": dict(flat, r1_v2_per_hz=[8.28e-17, 8.28e-17]),
        "supply": dict(flat, v2_per_hz=[4e-18, 4e-18]),
        "tracker": dict(flat, a2_per_hz=[1e-25, 1e-25]),
        "regulator": dict(flat, v_per_rthz=[30e-9, 30e-9]),
    }


def test_estimate_from_measured_sources():
    sources = loop_sources()
    result = jitter.from_sources(measured(), sources)
    assert set(result.jitter_s) == {"ring", "pump and bias", "filter R1", "ring supply", "tracker", "ring regulator"}
    assert set(result.apart_s) == {"supply, 1 mV rms"}
    # the pump reaches vctrl for 50 ps of every 4 ns
    gain = (2 * math.pi * 24 / 100e-6) ** 2
    expected = math.sqrt(gain * 0.0125 * 8e-22 * CROSSOVER * band_atan(CROSSOVER)) / (2 * math.pi * 6e9)
    assert result.jitter_s["pump and bias"] == near(expected, 1e-4)
    assert result.total_s == near(math.sqrt(sum(value ** 2 for value in result.jitter_s.values())), 1e-4)


def test_estimate_from_sources_needs_the_regulator():
    sources = loop_sources()
    del sources["regulator"]
    with pytest.raises(JitterError):
        jitter.from_sources(measured(), sources)
    sources = dict(loop_sources(), regulator={"freq_hz": [1e3, 1e10], "v_per_rthz": [30e-9, -30e-9]})
    with pytest.raises(JitterError):
        jitter.from_sources(measured(), sources)


def test_estimate_from_sources_needs_the_rail_constants():
    with pytest.raises(JitterError):
        jitter.from_sources(shaping(kt=5e10, track_cap=40e-12), loop_sources())
    with pytest.raises(JitterError):
        jitter.from_sources(measured(rejection=None), loop_sources())


# edge timing

def test_white_current_on_a_ramp_gives_the_closed_form_variance():
    # a current I charging C from 0 crosses V/2 at tc = C·V/(2I); a white current of one-sided level
    # W puts a charge of variance W·tc/2 on the node by then, and the crossing moves by -q/I
    cap, slew, swing, white = 1.2e-15, 40e9, 0.7, 3e-24
    current = cap * slew
    crossing = swing / 2 / slew
    times = np.linspace(0.0, crossing, 3)
    variance, flicker = jitter.edge_timing(times, np.full(3, white), np.zeros(3), 0.0, crossing, current)
    assert variance == near(white * cap * swing / 2 / (2 * current ** 3), 1e-12)
    assert variance == near(white * swing / (4 * cap ** 2 * slew ** 3), 1e-12)
    assert flicker == 0.0


def test_edge_noise_is_level_beyond_its_points_and_linear_between():
    # W rises from 1 to 3 (units of 1e-24) over the points; the window reaches 2 ps before the first
    times = np.array([10e-12, 20e-12])
    white = np.array([1e-24, 3e-24])
    variance, _ = jitter.edge_timing(times, white, np.zeros(2), 8e-12, 20e-12, 50e-6)
    charge = 1e-24 * 2e-12 + 0.5 * (1e-24 + 3e-24) * 10e-12
    assert variance == near(charge / 2 / 50e-6 ** 2, 1e-12)


def test_edge_flicker_adds_the_root_of_its_coefficient():
    times = np.array([0.0, 10e-12])
    flicker = np.array([4e-16, 16e-16])
    _, coefficient = jitter.edge_timing(times, np.zeros(2), flicker, 0.0, 10e-12, 20e-6)
    assert coefficient == near((0.5 * (2e-8 + 4e-8) * 10e-12) ** 2 / 20e-6 ** 2, 1e-12)


@pytest.mark.parametrize("current", [30e-6, -30e-6])
def test_charge_along_an_edge_brings_it_earlier(current):
    # a node charged at the current crosses mid-swing earlier by q/|I| with q more charge in the
    # direction of its edge, and later with q against it
    cap, swing, charge = 1e-15, 0.7, 0.02e-15
    t = np.linspace(0.0, 40e-12, 40001)
    start = 0.0 if current > 0 else swing
    edge = "rise" if current > 0 else "fall"
    plain = measure.crossings(t, start + current * t / cap, swing / 2, edge)[0]
    pushed = measure.crossings(t, start + (current * t + np.sign(current) * charge) / cap, swing / 2, edge)[0]
    assert pushed - plain == pytest.approx(jitter.timing_per_charge(current) * np.sign(current) * charge, rel=1e-4)
    assert pushed < plain


@pytest.mark.parametrize("times, white, flicker, start, stop, current", [
    ([0.0, 1e-11], [1e-24], [0.0, 0.0], 0.0, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, 1e-24], [0.0], 0.0, 1e-11, 1e-5),
    ([1e-11, 0.0], [1e-24, 1e-24], [0.0, 0.0], 0.0, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, -1e-24], [0.0, 0.0], 0.0, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, 1e-24], [0.0, -1e-16], 0.0, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, np.nan], [0.0, 0.0], 0.0, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, 1e-24], [0.0, 0.0], 1e-11, 1e-11, 1e-5),
    ([0.0, 1e-11], [1e-24, 1e-24], [0.0, 0.0], 0.0, 1e-11, 0.0),
    ([], [], [], 0.0, 1e-11, 1e-5),
])
def test_garbled_edge_inputs_raise(times, white, flicker, start, stop, current):
    with pytest.raises(JitterError):
        jitter.edge_timing(times, white, flicker, start, stop, current)


def test_timing_per_charge_needs_a_current():
    for current in (0.0, np.nan):
        with pytest.raises(JitterError):
            jitter.timing_per_charge(current)


def test_edge_noise_spreads_its_variance_up_to_half_its_rate():
    edges = jitter.EdgeNoise(250e6, (0.6e-12) ** 2)
    freq = np.geomspace(1e3, 125e6, 5)
    assert jitter.integrate(freq, edges.timing(freq), 1e3, 125e6) == near((0.6e-12) ** 2 * (1 - 1e3 / 125e6), 1e-9)
    with pytest.raises(JitterError):
        edges.timing(np.array([126e6]))


def test_edge_flicker_is_a_timing_density_over_frequency():
    edges = jitter.EdgeNoise(1e9, 0.0, 2e-28)
    assert edges.timing(np.array([1e4, 1e6])) == near([2e-32, 2e-34], 1e-12)
    assert edges.phase(np.array([1e6]), 1e9) == near([(2 * math.pi * 1e9) ** 2 * 2e-34], 1e-12)


@pytest.mark.parametrize("rate, white, flicker", [(0.0, 1e-26, 0.0), (1e9, -1e-26, 0.0), (1e9, 1e-26, np.nan)])
def test_garbled_edge_noise_raises(rate, white, flicker):
    with pytest.raises(JitterError):
        jitter.EdgeNoise(rate, white, flicker)


def test_divider_noise_is_low_passed_at_m_times_its_phase():
    # fb's white timing noise 2σ²/f_ref is the ring's own timing noise to the loop, which follows it
    # inside the crossover: the timing jitter is the same whatever M
    sigma = 0.6e-12
    for m in (16, 24):
        loop = shaping(m=m)
        result = jitter.estimate(loop, m * 250e6, ring=(0.0, 0.0), divider=jitter.EdgeNoise(250e6, sigma ** 2))
        expected = math.sqrt(2 * sigma ** 2 / 250e6 * CROSSOVER * band_atan(CROSSOVER))
        assert result.jitter_s["feedback divider"] == near(expected, 1e-4)


def test_output_path_adds_unshaped_at_the_output_rate():
    sigma = 0.5e-12
    result = jitter.estimate(shaping(), 6e9, ring=(4e3, 0.0), ratio=4,
                             output={"buffers": jitter.EdgeNoise(1.5e9, sigma ** 2)})
    assert result.carrier == 1.5e9
    assert result.jitter_s["buffers"] == near(sigma * math.sqrt(2 * (F_HIGH - F_LOW) / 1.5e9), 1e-6)
    assert result.total_s == near(math.hypot(result.jitter_s["ring"], result.jitter_s["buffers"]), 1e-4)


def test_ideal_divider_keeps_the_ring_timing_and_divides_its_phase():
    ring_only = jitter.estimate(shaping(), 6e9, ring=(4e3, 1e8))
    divided = jitter.estimate(shaping(), 6e9, ring=(4e3, 1e8), ratio=4, output={})
    assert divided.jitter_s["ring"] == near(ring_only.jitter_s["ring"], 1e-12)
    assert divided.spectra["ring"] == near(ring_only.spectra["ring"] / 16, 1e-12)


def test_lower_output_rate_integrates_more_of_the_white_floor():
    edges = {rate: jitter.estimate(shaping(), 4 * rate, ring=(0.0, 0.0), ratio=4,
                                   output={"buffers": jitter.EdgeNoise(rate, 1e-24)}).jitter_s["buffers"]
             for rate in (1.0e9, 1.5e9)}
    assert edges[1.0e9] / edges[1.5e9] == near(math.sqrt(1.5), 1e-9)


def test_output_edges_must_run_at_the_output_rate():
    with pytest.raises(JitterError):
        jitter.estimate(shaping(), 6e9, ring=(4e3, 0.0), ratio=2, output={"buffers": jitter.EdgeNoise(1.5e9, 1e-26)})
    with pytest.raises(JitterError):
        jitter.estimate(shaping(), 6e9, ring=(4e3, 0.0), ratio=0)


def test_estimate_from_sources_with_the_path():
    part = {"white_s2": 0.25e-24, "flicker_s2": 0.0}
    sources = dict(loop_sources(), path={"ratio": 4, "divider": {"white_s2": 0.36e-24, "flicker_s2": 0.0},
                                         "output": {"parts": {"post-divider": part, "buffers": part}}})
    result = jitter.from_sources(measured(), sources)
    assert {"feedback divider", "post-divider", "buffers"} <= set(result.jitter_s)
    assert result.carrier == 1.5e9
    assert result.jitter_s["buffers"] == near(0.5e-12 * math.sqrt(2 * (F_HIGH - F_LOW) / 1.5e9), 1e-6)
    assert result.total_s == near(math.sqrt(sum(value ** 2 for value in result.jitter_s.values())), 1e-4)
    assert "m16_jitter_estimate_post_divider_ps = " in "\n".join(result.lines("m16_"))
    del sources["path"]["divider"]
    with pytest.raises(JitterError):
        jitter.from_sources(measured(), sources)


# divider and output path netlists and edges

CELLS = """
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inv
.subckt chain vdd vss in out
x1 vdd vss in mid inv
x2 vdd vss mid out inv
cw mid vss {0.15f*wire}
.ends chain
"""


def test_flatten_names_every_inner_node_and_element():
    lines = noise.flatten(CELLS, "chain", "path", ["vdd", "0", "ring", "fout"])
    assert lines == ["Npath_1_p path_mid ring vdd vdd pmos_lvt l=20n nfin=2",
                     "Npath_1_n path_mid ring 0 0 nmos_lvt l=20n nfin=2",
                     "Npath_2_p fout path_mid vdd vdd pmos_lvt l=20n nfin=2",
                     "Npath_2_n fout path_mid 0 0 nmos_lvt l=20n nfin=2",
                     "cpath_w path_mid 0 {0.15f*wire}"]
    graph = noise.channel_graph(lines)
    assert graph == {"path_mid": {"ring"}, "fout": {"path_mid"}}


def test_flatten_rejects_what_it_cannot_copy():
    with pytest.raises(SimulationError):
        noise.flatten(CELLS, "chain", "path", ["vdd", "0", "ring"])
    with pytest.raises(SimulationError):
        noise.flatten(CELLS, "buffer", "path", ["vdd", "0", "ring", "fout"])
    with pytest.raises(SimulationError):
        noise.flatten(CELLS.replace("cw mid", "lw mid").replace("{0.15f*wire}", ""), "chain", "path",
                      ["vdd", "0", "ring", "fout"])


def ramp(t, at, rise=10e-12, high=0.7, falling=False):
    v = np.clip((t - at) / rise + 0.5, 0.0, 1.0) * high
    return high - v if falling else v


def test_trace_follows_the_latest_input_back_to_the_source():
    t = np.linspace(0.0, 400e-12, 4001)
    graph = {"fb": {"dec"}, "dec": {"q2", "q3b"}, "q2": {"ck"}, "q3b": {"ck"}, "ck": {"ring"}}
    for late, early in (("q2", "q3b"), ("q3b", "q2")):
        waves = {"ring": ramp(t, 100e-12), "ck": ramp(t, 130e-12, falling=True), late: ramp(t, 190e-12),
                 early: ramp(t, 160e-12), "dec": ramp(t, 220e-12, falling=True), "fb": ramp(t, 250e-12)}
        chain = noise.trace(t, waves, graph, "fb", 250e-12, "ring", 0.7)
        assert [node for node, _ in chain] == ["ring", "ck", late, "dec", "fb"]
        assert [at for _, at in chain] == pytest.approx([100e-12, 130e-12, 190e-12, 220e-12, 250e-12], abs=1e-15)


def test_trace_without_a_recent_edge_raises():
    t = np.linspace(0.0, 400e-12, 4001)
    waves = {"ring": ramp(t, 20e-12), "fb": ramp(t, 300e-12)}
    with pytest.raises(MeasureError):
        noise.trace(t, waves, {"fb": {"ring"}}, "fb", 300e-12, "ring", 0.7)


@pytest.mark.parametrize("falling", [False, True])
def test_edge_points_of_a_ramp(falling):
    t = np.linspace(0.0, 200e-12, 20001)
    swing, direction, times, slew = noise.edge_points(t, ramp(t, 100e-12, 20e-12, falling=falling), 100e-12, 60e-12)
    assert swing == pytest.approx(0.7)
    assert direction == (-1.0 if falling else 1.0)
    assert times == pytest.approx(100e-12 + 20e-12 * (np.array(noise.EDGE_LEVELS) - 0.5), abs=1e-16)
    assert slew == pytest.approx(direction * 0.7 / 20e-12, rel=1e-6)


def test_white_and_flicker_from_two_frequencies():
    freq = np.geomspace(1e5, 1e10, 6)
    white, flicker = noise.white_and_flicker(freq, 2e-24 + 3e-17 / freq)
    assert (white, flicker) == (near(2e-24, 1e-9), near(3e-17, 1e-9))


@pytest.mark.parametrize("whole", [np.full(6, np.nan), np.full(5, 1e-24), 1e-24 * np.geomspace(1, 10, 6),
                                   -np.full(6, 1e-24)])
def test_white_and_flicker_reject_garbled_densities(whole):
    with pytest.raises(MeasureError):
        noise.white_and_flicker(np.geomspace(1e5, 1e10, 6), whole)


def test_noisier_edge_in_both_orders():
    quiet, loud = [{"white_s2": 1e-26}, {"white_s2": 1e-26}], [{"white_s2": 3e-26}]
    assert noise.noisier({"rise": quiet, "fall": loud}) == "fall"
    assert noise.noisier({"rise": loud, "fall": quiet}) == "rise"
    with pytest.raises(MeasureError):
        noise.noisier({"rise": [], "fall": loud})


def test_part_of_a_node_needs_one_owner():
    lines = ["Npost_inp post_inb ring vdd vdd pmos_lvt", "Nphase_ap fout post_x vdd vdd pmos_lvt",
             "Npost_ap fout post_y 0 0 nmos_lvt", "Nbuf_a phi1d ph1d vdd vdd pmos_lvt"]
    assert noise.part_of("post_inb", lines) == "post-divider"
    assert noise.part_of("phi1d", lines) == "buffers"
    with pytest.raises(MeasureError):
        noise.part_of("fout", lines)
    with pytest.raises(MeasureError):
        noise.part_of("ring", lines)


def edge_files(folder, sense_amps, white=4e-24, flicker=2e-17):
    freq = np.geomspace(1e5, 1e10, 6)
    for j in range(3):
        (folder / f"op_k0_{j}.txt").write_text("hold_k0 = 3.3e-01\nk0_x = 6.6e-01\n")
        rows = "".join(f" {f:.6e} {math.sqrt(white + flicker / f):.6e}\n" for f in freq)
        (folder / f"noise_k0_{j}.txt").write_text(" frequency onoise_spectrum\n" + rows)
    (folder / "current_k0_2.txt").write_text(f" vdd i(vsense_k0)\n 0.665 {sense_amps:.6e}\n")


def held_edge(direction):
    return {"node": "pre_ckb", "direction": direction, "slew_v_per_s": direction * 50e9, "point_s": [1e-12, 3e-12, 5e-12],
            "window_s": [0.0, 5e-12],
            "near": ["pre_ckb"], "holds": [{"pre_ckb": 0.3}] * 3}


def test_path_edge_figures_from_the_held_runs(tmp_path):
    # the sense reads the hold's current into the node, so +35 µA there is a falling edge's pull-down
    edge_files(tmp_path, 35e-6)
    edge = noise.path_edge_figures(tmp_path, [held_edge(-1.0)], 0.665)[0]
    assert edge["current_a"] == near(-35e-6, 1e-6)
    assert edge["white_s2"] == near(4e-24 * 5e-12 / 2 / 35e-6 ** 2, 1e-5)
    assert edge["flicker_s2"] == near(2e-17 * (5e-12) ** 2 / 35e-6 ** 2, 1e-5)
    assert edge["cap_f"] == near(0.7e-15, 1e-6)
    assert "holds" not in edge


def test_path_edge_driven_against_its_direction_raises(tmp_path):
    edge_files(tmp_path, 35e-6)
    with pytest.raises(MeasureError):
        noise.path_edge_figures(tmp_path, [held_edge(1.0)], 0.665)


def test_path_edge_with_a_missing_run_raises(tmp_path):
    edge_files(tmp_path, 35e-6)
    (tmp_path / "noise_k0_1.txt").unlink()
    with pytest.raises(SimulationError):
        noise.path_edge_figures(tmp_path, [held_edge(-1.0)], 0.665)


# the pump's noise after the other sources

def test_pump_noise_joins_the_other_sources_at_its_trim(tmp_path, monkeypatch):
    from mahclk import spice
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, tmp_path / "header.spice",
                          tmp_path / "cells.sp", tmp_path)
    decks = []
    monkeypatch.setattr(noise, "pump_noise_deck", lambda corner, vctrl, trim: f"trim {trim} at {vctrl}")
    monkeypatch.setattr(spice, "run", lambda text, name, folder: decks.append((text, name, folder)))
    monkeypatch.setattr(noise, "pump_noise", lambda folder: (np.array([1e3, 1e4]), np.array([2.0, 1.0]),
                                                             np.array([0.5, 0.25])))
    up = list(8e-6 * (8 + np.arange(16)))
    sources = {"m": 24, "vctrl_v": 0.35, "kv_hz_per_v": 3e9, "ring_cap_f": 1e-15,
               "pump": {"up_a": up, "dn_a": up, "on_time_s": 50e-12, "up_width_s": 40e-12, "dn_width_s": 50e-12}}
    chosen = noise.with_pump_noise(corner, sources)
    assert decks == [("trim 3 at 0.35", "pump", tmp_path / "m24")]
    assert list(chosen["pump"]) == ["trim", "up_a", "dn_a", "freq_hz", "on_a2_per_hz", "off_a2_per_hz", "on_time_s",
                                    "up_width_s", "dn_width_s"]
    assert chosen["pump"]["off_a2_per_hz"] == [0.5, 0.25] and chosen["ring_cap_f"] == 1e-15
    assert "trim" not in sources["pump"]
    assert noise.with_pump_noise(corner, sources, trim=7)["pump"]["trim"] == 7
    assert decks[-1][0] == "trim 7 at 0.35"


def test_counted_takes_the_cpu_of_the_processes_run():
    import subprocess
    import sys
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    result, cpu = noise.counted(subprocess.run, [sys.executable, "-c", busy], check=True)
    assert result.returncode == 0 and cpu >= 0.3
    _, idle = noise.counted(sum, [1, 2])
    assert idle == 0
