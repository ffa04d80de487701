import copy
import json
import math

import control
import numpy as np
import pytest

from mahclk import loop
from mahclk.loop import Case, CycleLoop, LoopGain, ParamError, Params, SampledLoop

REF = 250e6
T = 1 / REF
VMID = 0.35
LSB = 5.7e-6


def synthetic_period(band, volts):
    """A ring whose period falls 0.55 of itself per volt above VMID, 147 ps at band 0 and 1.64 ps
    more for each code."""
    return (147e-12 + band * 1.64e-12) * (1 - 0.55 * (np.asarray(volts, dtype=float) - VMID))


def synthetic_params():
    bank_volts = [0.2, 0.245, 0.35, 0.455, 0.5]
    modes = {}
    for m in range(16, 25):
        band = min(range(64), key=lambda code: abs(1 / synthetic_period(code, VMID) - m * REF))
        volts = [round(VMID + 0.02 * k, 4) for k in range(-5, 6)]
        modes[str(m)] = {"band": band, "vctrl_v": volts, "freq_hz": [1 / synthetic_period(band, v) for v in volts]}
    return {
        "corner": "synthetic", "vdd": 0.7, "temp": 25.0, "ref_hz": REF,
        "presets_v": {"vlo": 0.245, "vmid": VMID, "vhi": 0.455, "vgain_lo": VMID, "vgain_hi": 0.4025},
        "r1_ohm": 5e3, "c1_f": 17e-12, "c2_f": 0.85e-12, "ring_cap_f": 0.2e-12, "ring_leak_a": 50e-9,
        "pump_up_a": [LSB * (8 + code) for code in range(16)],
        "pump_dn_a": [LSB * (8 + code) for code in range(16)],
        "divider_delay_s": 150e-12, "window_s": 150e-12,
        "track": {"gm_s": 2e-6, "cap_f": 40e-12, "vtrack_pre_v": 0.35, "vtrack_min_v": 0.1,
                  "vtrack_max_v": 0.6, "slope_hz_per_v": 6e9, "freq_hz": 5e9,
                  "curve": {"vtrack_v": [0.15, 0.33, 0.35, 0.37, 0.55], "ratio": [0.6, 0.96, 1.0, 1.04, 1.5],
                            "kv_vtrack_v": [0.15, 0.35, 0.55], "kv_ratio": [0.8, 1.0, 1.1]},
                  "reach_v": [0.2, 0.5]},
        "bands": {},
        "bank": {"vctrl_v": bank_volts, "period0_s": [float(synthetic_period(0, v)) for v in bank_volts],
                 "period_bit_s": [[float(synthetic_period(1 << bit, v) - synthetic_period(0, v)) for v in bank_volts]
                                  for bit in range(6)]},
        "modes": modes,
    }


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


# open-loop margins against closed forms

def test_type_two_loop_without_c2():
    icp, kv, m, r1, c1 = 100e-6, 3e9, 20, 5e3, 17e-12
    gain = LoopGain(icp=icp, kv=kv, m=m, r1=r1, c1=c1, c2=0.0, ref_hz=REF)

    # |K·(1 + jωτ)/(jω)²| = 1 gives ω⁴ = K²(1 + ω²τ²), and the margin is atan(ωτ)
    k, tau = icp * kv / (m * c1), r1 * c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    crossover, phase = loop.margin(lambda f: loop.open_loop(f, gain, delay=0.0), REF)
    assert crossover == near(omega / (2 * math.pi))
    assert phase == near(math.degrees(math.atan(omega * tau)))


def optimum_gain(c2=0.85e-12, divider_delay=0.0, m=20):
    """A loop whose crossover sits at 1/sqrt(τz·τp), where its margin peaks."""
    r1, c1 = 5e3, 17e-12
    zero, pole = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    omega = 1 / math.sqrt(zero * pole)
    k = omega ** 2 * math.sqrt(1 + (omega * pole) ** 2) / math.sqrt(1 + (omega * zero) ** 2)
    icp = 80e-6
    kv = k * m * (c1 + c2) / icp
    return LoopGain(icp=icp, kv=kv, m=m, r1=r1, c1=c1, c2=c2, ref_hz=REF, divider_delay=divider_delay), omega, zero / pole


def test_type_two_loop_at_its_optimum():
    gain, omega, ratio = optimum_gain()
    crossover, phase = loop.margin(lambda f: loop.open_loop(f, gain, delay=0.0), REF)
    assert crossover == near(omega / (2 * math.pi))
    assert phase == near(math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio))))


def test_bound_delay_is_half_a_period_and_the_divider():
    gain, omega, ratio = optimum_gain(divider_delay=150e-12)
    assert gain.bound_delay == near(2e-9 + 150e-12)
    bare = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))
    crossover, phase = loop.continuous_margin(gain)
    assert crossover == near(omega / (2 * math.pi))
    assert phase == near(bare - 360 * crossover * (2e-9 + 150e-12))


def test_impedance_is_r1_with_c1_beside_c2():
    f = 8e6
    s = 2j * math.pi * f
    expected = 1 / (s * 1e-12 + 1 / (5e3 + 1 / (s * 17e-12)))
    assert loop.impedance(f, 5e3, 17e-12, 1e-12) == pytest.approx(expected, rel=1e-12)


def test_sampled_margin_lies_between_no_delay_and_the_bound():
    gain, omega, ratio = optimum_gain()
    _, bare = loop.margin(lambda f: loop.open_loop(f, gain, delay=0.0), REF)
    _, bound = loop.continuous_margin(gain)
    _, sampled = loop.sampled_margin(gain)
    assert bound < sampled < bare


def test_tracking_path_costs_margin():
    gain, _, _ = optimum_gain()
    tracked = LoopGain(**{**gain.__dict__, "track_rate": 2 * math.pi * 20e3})
    _, plain = loop.continuous_margin(gain)
    crossover, phase = loop.continuous_margin(tracked)
    # the tracker adds ωt/ωc radians of lag near crossover
    assert plain - phase == pytest.approx(math.degrees(2 * math.pi * 20e3 / (2 * math.pi * crossover)), rel=0.05)


def test_transfer_function_is_the_pump_filter_and_ring():
    gain = LoopGain(icp=100e-6, kv=3e9, m=20, r1=5e3, c1=17e-12, c2=1e-12, ref_hz=REF)
    f = 8e6
    s = 2j * math.pi * f
    expected = 100e-6 * 3e9 * loop.impedance(f, 5e3, 17e-12, 1e-12) / (20 * s)
    assert complex(gain.transfer()(s)) == pytest.approx(expected, rel=1e-12)
    assert loop.open_loop(f, gain) == pytest.approx(expected * np.exp(-s * gain.bound_delay), rel=1e-12)


def test_margin_of_a_continuous_system_matches_the_closed_form():
    icp, kv, m, r1, c1 = 100e-6, 3e9, 20, 5e3, 17e-12
    gain = LoopGain(icp=icp, kv=kv, m=m, r1=r1, c1=c1, c2=0.0, ref_hz=REF)
    k, tau = icp * kv / (m * c1), r1 * c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    crossover, phase = loop.margin(gain.transfer(), REF)
    assert crossover == near(omega / (2 * math.pi), rel=1e-9)
    assert phase == near(math.degrees(math.atan(omega * tau)), rel=1e-9)


def test_bound_response_holds_the_delay_on_the_grid():
    gain, _, _ = optimum_gain(divider_delay=150e-12)
    data = loop.bound_response(gain)
    freq = data.omega / (2 * math.pi)
    assert freq[0] == near(1e3) and freq[-1] == near(0.5 * REF * 0.999)
    assert np.max(freq[1:] / freq[:-1]) <= 10 ** (1 / 100) * (1 + 1e-12)
    assert data.frdata[0, 0] == pytest.approx(loop.open_loop(freq, gain), rel=1e-12)


def test_margin_takes_the_first_fall_of_several():
    # |L| = f0/f falls through 1 at f0, and a bump near 30 MHz lifts it above 1 again; the later
    # crossings carry less margin, so the least margin would pick them
    f0, bump, tau = 1e6, 30e6, 2e-9

    def response(f):
        f = np.asarray(f, dtype=float)
        lift = 1 + 100 * np.exp(-np.log(f / bump) ** 2 / 0.09)
        return f0 / (1j * f) * lift * np.exp(-2j * math.pi * f * tau)

    magnitude = np.abs(response(np.geomspace(20e6, 50e6, 200)))
    assert magnitude.max() > 2
    crossover, phase = loop.margin(response, REF)
    assert crossover == near(f0)
    assert phase == near(90 - 360 * f0 * tau)


def test_margin_rejects_a_loop_below_unity_or_not_finite():
    with pytest.raises(ParamError):
        loop.margin(lambda f: 1e2 / (1j * np.asarray(f)), REF)
    with pytest.raises(ParamError):
        loop.margin(lambda f: np.full(np.shape(f), np.nan), REF)
    # stays above 1 up to half the reference
    with pytest.raises(ParamError):
        loop.margin(lambda f: np.asarray(f) / 1e2 + 0j, REF, low=1e3)


def test_tracked_loop_keeps_the_crossing_above_its_low_frequency_region():
    # three integrators: the phase rises through -180° near sqrt(ωt/(R1·C1)), far below crossover
    # and with |L| in the hundreds
    gain, _, _ = optimum_gain(divider_delay=150e-12)
    tracked = LoopGain(**{**gain.__dict__, "track_rate": 2 * math.pi * 20e3})
    plain, _ = loop.continuous_margin(gain)
    crossover, _ = loop.continuous_margin(tracked)
    assert crossover == pytest.approx(plain, rel=0.02)
    _, _, _, phase_crossings, gain_crossings, _ = control.stability_margins(loop.bound_response(tracked),
                                                                           returnall=True)
    low = np.min(phase_crossings) / (2 * math.pi)
    assert low == pytest.approx(math.sqrt(2 * math.pi * 20e3 / (5e3 * 17e-12)) / (2 * math.pi), rel=0.1)
    assert abs(loop.open_loop(low, tracked)) > 100
    assert np.atleast_1d(gain_crossings) / (2 * math.pi) == pytest.approx([crossover], rel=1e-9)
    exact, _ = loop.sampled_margin(tracked)
    assert exact == pytest.approx(crossover, rel=0.02)


def test_loop_gain_rejects_bad_constants():
    with pytest.raises(ParamError):
        LoopGain(icp=-1e-6, kv=3e9, m=20, r1=5e3, c1=17e-12, c2=1e-12, ref_hz=REF)
    with pytest.raises(ParamError):
        LoopGain(icp=1e-4, kv=math.nan, m=20, r1=5e3, c1=17e-12, c2=1e-12, ref_hz=REF)
    with pytest.raises(ParamError):
        LoopGain(icp=1e-4, kv=3e9, m=20, r1=5e3, c1=17e-12, c2=1e-12, ref_hz=REF, divider_delay=5e-9)


# the exact per-cycle loop

def test_sampled_proportional_loop_has_a_geometric_step():
    # L(s) = K/s: each cycle removes K·T of the remaining error
    k = 0.3 / T
    sampled = SampledLoop.from_polynomials([k], [1.0, 0.0], REF, delay=100e-12)
    errors = sampled.step_errors(20e-12, 8)
    assert errors == pytest.approx(20e-12 * 0.7 ** np.arange(8), rel=1e-9)


def test_sampled_proportional_loop_response():
    k = 0.3 / T
    sampled = SampledLoop.from_polynomials([k], [1.0, 0.0], REF)
    f = 5e6
    z = np.exp(2j * math.pi * f * T)
    assert sampled.response(f) == pytest.approx(k * T / (z - 1), rel=1e-9)


def test_sampled_double_integrator_with_delay():
    # l(t) = K·t, so cycle n after a kick sees T·K·(nT - τd)
    k, delay = 0.05 / T ** 2, 1e-9
    sampled = SampledLoop.from_polynomials([k], [1.0, 0.0, 0.0], REF, delay=delay)
    errors = sampled.step_errors(1.0, 6)
    expected = []
    for n in range(6):
        expected.append(1.0 - sum(T * k * ((n - j) * T - delay) * expected[j] for j in range(n)))
    assert errors == pytest.approx(expected, rel=1e-9)


def test_sampled_proportional_loop_margin():
    # L(z) = kT/(z - 1): |z - 1| = 2·sin(ωT/2) = kT, and the phase is -(90° + ωT/2)
    k = 0.3 / T
    sampled = SampledLoop.from_polynomials([k], [1.0, 0.0], REF)
    omega = 2 / T * math.asin(k * T / 2)
    for response in (sampled.system, sampled.response):
        crossover, phase = loop.margin(response, REF)
        assert crossover == near(omega / (2 * math.pi))
        assert phase == near(90 - math.degrees(omega * T / 2))


def test_sampled_double_integrator_rings_at_a_quarter_of_the_reference():
    # L(s) = K/s² gives L(z) = K·T²·z/(z - 1)², and K·T² = 2 puts the closed loop's poles at ±j:
    # the error repeats 1, -1, -1, 1 without decay
    sampled = SampledLoop.from_polynomials([2 / T ** 2], [1.0, 0.0, 0.0], REF)
    errors = sampled.step_errors(10e-12, 12)
    assert errors == pytest.approx(10e-12 * np.tile([1, -1, -1, 1], 3), rel=1e-9, abs=1e-21)


def test_sampled_loop_rejects_a_loop_that_is_not_strictly_proper():
    with pytest.raises(ParamError):
        SampledLoop.from_polynomials([1.0, 0.0], [1.0, 1e6], REF)


def test_sampled_loop_rejects_a_long_delay():
    with pytest.raises(ParamError):
        SampledLoop.from_polynomials([1e8], [1.0, 0.0], REF, delay=T)


# trim from calibration counts

def test_count_of_a_known_ring():
    assert loop.count(5e9, 20, 256, REF) == near(2048)
    assert loop.count(6e9, 24, 32, REF) == near(256)


def test_trim_code_nearest_the_target():
    assert loop.trim_code(200, 2600) == 5
    assert loop.trim_code(400, 2600) == 0
    assert loop.trim_code(100, 2600) == 15
    assert loop.trim_code(-200, 2600) == 0
    # 8·150 = 1200 and 9·150 = 1350 lie 75 either side of 1275: the lower code
    assert loop.trim_code(150, 1275) == 0


def test_trims_from_counts_take_both_window_phases():
    # exact counts 1000.4 and 1200.6
    m = 20
    per_hz = 8 * 256 / (m * REF)
    trims = loop.trims_from_counts(1000.4 / per_hz, 1200.6 / per_hz, m, 2600, REF)
    assert sorted(trims) == [199, 200, 201]
    assert trims[200] == 5
    assert set(trims.values()) == {5}


def test_trims_from_counts_catch_a_factor_of_two_and_a_swap():
    m = 20
    per_hz = 8 * 256 / (m * REF)
    low, high = 1000.0 / per_hz, 1200.0 / per_hz
    assert set(loop.trims_from_counts(low, high, m, 2600, REF).values()) == {5}
    assert set(loop.trims_from_counts(2 * low, 2 * high, m, 2600, REF).values()) == {0}
    assert set(loop.trims_from_counts(high, low, m, 2600, REF).values()) == {0}


def test_trim_target_from_the_design_nominal():
    expected = 2 * math.pi * 8.9e6 * 8 * 256 * 0.1 / (250e6 * 0.04)
    assert loop.trim_target(0.04, 0.1) == round(expected)
    assert loop.trim_target(0.04, 0.1, window=128) == round(expected / 2)


# worst cases

def case(crossover, phase, sampled, where):
    return Case(20, 5, where, "up", VMID, 3e9, crossover, phase, crossover, sampled)


def test_worst_cases_in_either_order():
    cases = [case(7e6, 55.0, 60.0, "a"), case(9e6, 52.0, 61.0, "b"), case(8e6, 58.0, 57.0, "c")]
    for order in (cases, cases[::-1]):
        worst = loop.worst_cases(order)
        assert worst["crossover_min"].where == "a"
        assert worst["crossover_max"].where == "b"
        assert worst["margin"].where == "b"
        assert worst["sampled_margin"].where == "c"


def test_worst_cases_reject_empty_and_nan():
    with pytest.raises(ParamError):
        loop.worst_cases([])
    with pytest.raises(ParamError):
        loop.worst_cases([case(7e6, math.nan, 60.0, "a")])


# closed loop and the reference

FLOOR = 2 * 10 ** (-150 / 10)


def test_first_order_loop_bandwidth_is_its_crossover():
    # |H|² = fc²/(fc² + f²) falls to 1/2 at fc and never rises above 1
    fc = 10e6
    closed = loop.closed_loop(lambda f: fc / (1j * np.asarray(f)))
    assert loop.closed_loop_bandwidth(closed, REF) == near(fc)
    assert loop.closed_loop_peaking(closed, REF) == pytest.approx(0, abs=1e-6)


def test_sampled_first_order_loop_bandwidth():
    # H(z) = kT/(z - a), a = 1 - kT: |z - a|² = 2(kT)² gives cos ωT = (1 + a² - 2(kT)²)/(2a), and |H|
    # is greatest at the low end of the grid, 1 kHz
    low = 2 * math.pi * 1e3 * T
    for kt in (0.3, 0.02):
        closed = loop.closed_loop(SampledLoop.from_polynomials([kt / T], [1.0, 0.0], REF).response)
        a = 1 - kt
        omega = math.acos((1 + a * a - 2 * kt * kt) / (2 * a)) / T
        assert loop.closed_loop_bandwidth(closed, REF) == near(omega / (2 * math.pi))
        peak = 20 * math.log10(kt) - 10 * math.log10(1 - 2 * a * math.cos(low) + a * a)
        assert loop.closed_loop_peaking(closed, REF) == near(peak)
        assert -1e-4 < peak < 0

    # with the loop slow against the reference, its bandwidth is its crossover
    sampled = SampledLoop.from_polynomials([0.02 / T], [1.0, 0.0], REF)
    crossover, _ = loop.margin(sampled.system, REF)
    assert loop.closed_loop_bandwidth(loop.closed_loop(sampled.response), REF) == pytest.approx(crossover, rel=0.02)


def test_type_two_loop_bandwidth_and_peaking():
    # H = ωn²(1 + sτ)/(s² + 2ζωn·s + ωn²), ωn² = K and ζ = τωn/2. With x = ω²/ωn², |H|² is
    # (1 + 4ζ²x)/((1 - x)² + 4ζ²x), which falls to 1/2 at x² - (2 + 4ζ²)x - 1 = 0 and peaks at
    # 4ζ²x² + 2x - 2 = 0
    icp, kv, m, r1, c1 = 100e-6, 3e9, 20, 2.5e3, 17e-12
    gain = LoopGain(icp=icp, kv=kv, m=m, r1=r1, c1=c1, c2=0.0, ref_hz=REF)
    omega_n = math.sqrt(icp * kv / (m * c1))
    zeta = r1 * c1 * omega_n / 2
    b = 1 + 2 * zeta ** 2
    bandwidth = omega_n * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)

    closed = loop.closed_loop(lambda f: loop.open_loop(f, gain, delay=0.0))
    assert loop.closed_loop_bandwidth(closed, REF) == near(bandwidth)
    assert loop.closed_loop_peaking(closed, REF) == near(10 * math.log10(peak))
    assert 10 * math.log10(peak) > 1

    # a hundredth of the gain and ten times the zero's time constant keep ζ, and the exact per-cycle
    # loop, ten times slower, nears the continuous one
    slow = LoopGain(icp=icp / 100, kv=kv, m=m, r1=10 * r1, c1=c1, c2=0.0, ref_hz=REF)
    sampled = loop.closed_loop(SampledLoop.from_gain(slow).response)
    assert loop.closed_loop_bandwidth(sampled, REF) == pytest.approx(bandwidth / 10, rel=0.01)
    assert loop.closed_loop_peaking(sampled, REF) == pytest.approx(10 * math.log10(peak), rel=0.01)


def test_reference_jitter_of_a_flat_response():
    # 2·10^-15 rad²/Hz over 10 kHz to 125 MHz is 2.49998e-7 rad², 0.3183 ps at 250 MHz
    expected = math.sqrt(FLOOR * (125e6 - 10e3)) / (2 * math.pi * REF)
    assert expected == pytest.approx(0.3183e-12, rel=1e-4)
    flat = lambda f: np.ones(np.shape(f))
    assert loop.reference_jitter(flat, REF) == near(expected)
    assert loop.reference_jitter(lambda f: 0.5 * flat(f), REF) == near(expected / 2)
    assert loop.reference_jitter(flat, REF, floor_dbc=-130) == near(10 * expected)


def test_reference_jitter_of_a_first_order_loop():
    # ∫ S·fc²/(fc² + f²) df = S·fc·(atan(f2/fc) - atan(f1/fc))
    fc = 10e6
    closed = loop.closed_loop(lambda f: fc / (1j * np.asarray(f)))
    expected = math.sqrt(FLOOR * fc * (math.atan(125e6 / fc) - math.atan(10e3 / fc))) / (2 * math.pi * REF)
    assert loop.reference_jitter(closed, REF) == pytest.approx(expected, rel=1e-4)


def closed_case(bandwidth, peaking, jitter_s, where):
    return loop.ClosedCase(20, 5, where, "up", VMID, 3e9, bandwidth, peaking, jitter_s)


def test_worst_closed_cases_in_either_order():
    cases = [closed_case(12e6, 1.2, 0.12e-12, "a"), closed_case(15e6, 0.9, 0.11e-12, "b"),
             closed_case(13e6, 1.0, 0.14e-12, "c")]
    for order in (cases, cases[::-1]):
        worst = loop.worst_closed_cases(order)
        assert worst["bandwidth_min"].where == "a"
        assert worst["bandwidth_max"].where == "b"
        assert worst["peaking"].where == "a"
        assert worst["reference_jitter"].where == "c"


def test_worst_closed_cases_reject_empty_and_nan():
    with pytest.raises(ParamError):
        loop.worst_closed_cases([])
    with pytest.raises(ParamError):
        loop.worst_closed_cases([closed_case(12e6, 1.2, math.nan, "a")])


@pytest.mark.parametrize("floor", [None, "-150", math.nan, math.inf, True])
def test_reference_jitter_rejects_a_garbled_floor(floor):
    with pytest.raises(ParamError):
        loop.reference_jitter(lambda f: np.ones(np.shape(f)), REF, floor_dbc=floor)


def test_closed_loop_figures_reject_bad_responses():
    flat = lambda f: np.ones(np.shape(f))
    not_finite = loop.closed_loop(lambda f: np.full(np.shape(f), np.nan))
    for figure in (loop.closed_loop_bandwidth, loop.closed_loop_peaking, loop.reference_jitter):
        with pytest.raises(ParamError):
            figure(not_finite, REF)
        with pytest.raises(ParamError):
            figure(None, REF)
        with pytest.raises(ParamError):
            figure(lambda f: 1.0, REF)
    with pytest.raises(ParamError):
        loop.closed_loop("L")

    # never 3 dB down, or down already at the low end
    with pytest.raises(ParamError):
        loop.closed_loop_bandwidth(flat, REF)
    with pytest.raises(ParamError):
        loop.closed_loop_bandwidth(lambda f: 0.5 * flat(f), REF)

    # no loop at all
    for figure in (loop.closed_loop_bandwidth, loop.closed_loop_peaking, loop.reference_jitter):
        with pytest.raises(ParamError):
            figure(lambda f: 0 * flat(f), REF)

    # 125 MHz lies above half a 200 MHz reference
    with pytest.raises(ParamError):
        loop.reference_jitter(flat, 200e6)
    for ref_hz in (None, "250e6", math.nan, -REF):
        with pytest.raises(ParamError):
            loop.reference_jitter(flat, ref_hz)


def test_closed_loop_cases_of_the_synthetic_ring():
    params = Params.from_dict(synthetic_params())
    cases = loop.closed_loop_cases(params, 20, target=600)
    margins = loop.mode_cases(params, 20, target=600)
    assert [(c.trim, c.pump, c.where, c.kv) for c in cases] == [(c.trim, c.pump, c.where, c.kv) for c in margins]

    vmid = next(case for case in cases if case.where == "vmid" and case.pump == "up")
    gain = LoopGain(icp=params.pump_up[vmid.trim], kv=vmid.kv, m=20, r1=5e3, c1=17e-12, c2=1.05e-12, ref_hz=REF,
                    divider_delay=150e-12, track_rate=params.track.rate(vmid.kv, 20 * REF))
    closed = loop.closed_loop(SampledLoop.from_gain(gain).response)
    assert vmid.bandwidth_hz == near(loop.closed_loop_bandwidth(closed, REF))
    assert vmid.peaking_db == near(loop.closed_loop_peaking(closed, REF))
    assert vmid.reference_jitter_s == near(loop.reference_jitter(closed, REF))
    crossover, _ = loop.sampled_margin(gain)
    assert crossover < vmid.bandwidth_hz < 2 * crossover
    assert 0 < vmid.reference_jitter_s < loop.reference_jitter(lambda f: np.ones(np.shape(f)), REF)


# parameters

def test_parameters_load(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(synthetic_params()))
    params = Params.load(path)
    assert params.corner == "synthetic"
    assert params.pump_up[5] == near(13 * LSB)
    assert params.vsel == (0.245, VMID, 0.455, 0.4025)
    assert set(params.modes) == set(range(16, 25))


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("r1_ohm"),
    lambda p: p.pop("bank"),
    lambda p: p["presets_v"].pop("vgain_hi"),
    lambda p: p["track"].pop("gm_s"),
    lambda p: p.update(c1_f="17p"),
    lambda p: p.update(c1_f=math.nan),
    lambda p: p.update(r1_ohm=-5e3),
    lambda p: p.update(pump_up_a=p["pump_up_a"][:15]),
    lambda p: p["pump_dn_a"].__setitem__(3, 0.0),
    lambda p: p["pump_dn_a"].__setitem__(3, True),
    lambda p: p["bank"]["period_bit_s"].pop(),
    lambda p: p["modes"]["20"]["freq_hz"].pop(),
    lambda p: p["modes"]["20"]["vctrl_v"].__setitem__(2, p["modes"]["20"]["vctrl_v"][1]),
    lambda p: p["modes"].update({"25": p["modes"]["20"]}),
    lambda p: p["modes"]["20"].update(band=64),
    lambda p: p["modes"]["20"].pop("band"),
    lambda p: p["bands"].update({"x": {"vctrl_v": [0.3, 0.4], "freq_hz": [4e9, 5e9]}}),
    lambda p: p["presets_v"].update(vlo=0.5),
    lambda p: p["track"].update(vtrack_pre_v=0.9),
    lambda p: p["track"]["curve"]["ratio"].reverse(),
    lambda p: p["track"]["curve"]["kv_ratio"].pop(),
    lambda p: p["track"]["curve"].pop("kv_vtrack_v"),
    lambda p: p["track"].update(reach_v=[0.2]),
    lambda p: p.update(divider_delay_s=4e-9),
    lambda p: p.pop("corner"),
])
def test_garbled_parameters_raise(garble):
    table = copy.deepcopy(synthetic_params())
    garble(table)
    with pytest.raises(ParamError):
        Params.from_dict(table)


def test_unreadable_parameter_file_raises(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ParamError):
        Params.load(path)
    with pytest.raises(ParamError):
        Params.load(tmp_path / "missing.json")


def test_band_frequency_from_bank_and_curve():
    table = synthetic_params()
    params = Params.from_dict(table)
    assert params.band_hz(5, 0.31) == near(1 / synthetic_period(5, 0.31))
    band = params.modes[20].band

    # a measured curve 2 % above the bank is followed inside and scaled beyond its points
    table["bands"][str(band)] = {"vctrl_v": [0.3, 0.4], "freq_hz": [1.02 / synthetic_period(band, v) for v in (0.3, 0.4)]}
    table["modes"]["20"]["freq_hz"] = [1.02 * f for f in table["modes"]["20"]["freq_hz"]]
    params = Params.from_dict(table)
    assert params.band_hz(band, 0.35) == near(1.02 / synthetic_period(band, 0.35))
    assert params.band_hz(band, 0.22) == near(1.02 / synthetic_period(band, 0.22))
    assert params.band_hz(band, 0.48) == near(1.02 / synthetic_period(band, 0.48))


def bank_with_slow_neighbours(low_extra, high_extra):
    """Bands 13 and 15 measured low_extra and high_extra seconds slower than the bank's sum of bits."""
    table = synthetic_params()
    table["modes"] = {}
    for band, extra in ((13, low_extra), (15, high_extra)):
        volts = [0.3, 0.35, 0.4]
        table["bands"][str(band)] = {"vctrl_v": volts,
                                     "freq_hz": [1 / (synthetic_period(band, v) + extra) for v in volts]}
    return Params.from_dict(table)


def test_unmeasured_band_takes_its_neighbours_miss_of_the_bank():
    # band 14 lies halfway, so it takes the mean of 4 ps and 8 ps
    params = bank_with_slow_neighbours(4e-12, 8e-12)
    assert params.band_hz(14, 0.35) == near(1 / (synthetic_period(14, 0.35) + 6e-12))
    assert params.band_hz(13, 0.35) > params.band_hz(14, 0.35) > params.band_hz(15, 0.35)

    # the other order, and a band beyond the last measured one keeps that one's miss
    params = bank_with_slow_neighbours(8e-12, 4e-12)
    assert params.band_hz(14, 0.35) == near(1 / (synthetic_period(14, 0.35) + 6e-12))
    assert params.band_hz(40, 0.35) == near(1 / (synthetic_period(40, 0.35) + 4e-12))

    # and one below the first measured band keeps that band's miss
    assert params.band_hz(1, 0.35) == near(1 / (synthetic_period(1, 0.35) + 8e-12))


def test_tracker_speeds_the_ring_along_its_curve():
    params = Params.from_dict(synthetic_params())
    assert params.ring_hz(20, VMID, 0.46) == near(params.band_hz(20, VMID) * 1.27)
    assert params.ring_hz(20, VMID, 0.24) == near(params.band_hz(20, VMID) * 0.78)
    assert params.track.rate(3e9, 5e9) == near(6e9 * 2e-6 / (3e9 * 40e-12))


def test_tracker_slope_without_its_curve():
    table = synthetic_params()
    del table["track"]["curve"]
    params = Params.from_dict(table)
    assert params.ring_hz(20, VMID, 0.45) == near(params.band_hz(20, VMID) * (1 + 6e9 / 5e9 * 0.1))
    del table["track"]["freq_hz"]
    params = Params.from_dict(table)
    assert params.ring_hz(20, VMID, 0.45) == near(params.band_hz(20, VMID) + 6e9 * 0.1)


# modes after trim

def test_mode_cases_of_the_synthetic_ring():
    params = Params.from_dict(synthetic_params())
    cases = loop.mode_cases(params, 20, target=600)
    kinds = {case.where for case in cases}
    assert kinds == {"vmid", "lock", "landing_fast", "landing_slow", "track_min", "track_max"}
    vmid = next(case for case in cases if case.where == "vmid" and case.pump == "up")

    # gain of the synthetic ring at VMID: f·0.55/(1 - 0), counts 8·256·Kv·52.5 mV/(20·250 MHz)
    band = params.modes[20].band
    f0 = 1 / synthetic_period(band, VMID)
    assert vmid.kv == pytest.approx(0.55 * f0, rel=0.01)
    delta = 8 * 256 * (1 / synthetic_period(band, 0.4025) - f0) / (20 * REF)
    assert vmid.trim == loop.trim_code(round(delta), 600)

    # slow landing sits below VMID, fast above, and the margins are the same loop's
    slow = next(case for case in cases if case.where == "landing_slow")
    fast = next(case for case in cases if case.where == "landing_fast")
    assert slow.vctrl > VMID > fast.vctrl or fast.vctrl < VMID < slow.vctrl
    gain = LoopGain(icp=params.pump_up[vmid.trim], kv=vmid.kv, m=20, r1=5e3, c1=17e-12, c2=1.05e-12, ref_hz=REF,
                    divider_delay=150e-12, track_rate=params.track.rate(vmid.kv, 20 * REF))
    assert vmid.crossover_hz == near(loop.continuous_margin(gain)[0])
    assert vmid.margin_deg == near(loop.continuous_margin(gain)[1])


def test_loop_gain_for_the_phase_step():
    params = Params.from_dict(synthetic_params())
    gain = loop.loop_gain(params, 24, 3, 0.36)
    band = params.modes[24].band
    assert gain.icp == near(11 * LSB)
    # halfway between the central differences at 0.35 V and 0.37 V
    f = lambda v: 1 / synthetic_period(band, v)
    slope = 0.5 * ((f(0.37) - f(0.33)) + (f(0.39) - f(0.35))) / 0.04
    assert gain.kv == pytest.approx(slope, rel=1e-9)
    assert gain.c2 == near(1.05e-12) and gain.track_rate == 0
    assert loop.loop_gain(params, 24, 3, 0.36, tracking=True).track_rate > 0
    with pytest.raises(ParamError):
        loop.loop_gain(params, 24, 3, 0.6)


def test_mode_cases_at_the_tracker_ends():
    params = Params.from_dict(synthetic_params())
    cases = loop.mode_cases(params, 20, target=600)
    vmid = next(case for case in cases if case.where == "vmid" and case.pump == "up")
    band = params.modes[20].band
    relative = vmid.kv / (1 / synthetic_period(band, VMID))
    # reach 0.2 V and 0.5 V lie three quarters of the way to the sweep's ends: 0.85 and 1.075
    low = next(case for case in cases if case.where == "track_min" and case.pump == "up")
    high = next(case for case in cases if case.where == "track_max" and case.pump == "up")
    assert low.kv == pytest.approx(0.85 * relative * 20 * REF, rel=1e-6)
    assert high.kv == pytest.approx(1.075 * relative * 20 * REF, rel=1e-6)


def test_mode_cases_need_the_tracker_reach():
    table = synthetic_params()
    del table["track"]["reach_v"]
    with pytest.raises(ParamError):
        loop.mode_cases(Params.from_dict(table), 20, target=600)


# per-cycle loop

def run(cycle_loop, cycles, band, trim=5, swallow=4, **controls):
    settings = dict(pump_en=True, force=False, vsel=1, track_en=False, track_pre=True)
    settings.update(controls)
    return [cycle_loop.step(band=band, trim=trim, swallow=swallow, **settings) for _ in range(cycles)]


def test_cycle_loop_locks_with_the_leakage_offset():
    params = Params.from_dict(synthetic_params())
    band = params.modes[20].band
    cycles = run(CycleLoop(params), 400, band)
    last = cycles[-1]
    # the ring's leak is made up by an up pulse each cycle: offset = leak·T/Icp
    assert last.error_s == pytest.approx(50e-9 * T / (13 * LSB), rel=0.02)
    assert last.ring_hz == pytest.approx(20 * REF, rel=1e-5)
    assert len(last.fb_edges_s) == 1
    assert not last.early and not last.late


def test_cycle_loop_step_matches_the_sampled_loop():
    table = synthetic_params()
    table["ring_leak_a"] = 0.0
    params = Params.from_dict(table)
    band = params.modes[20].band
    cycle_loop = CycleLoop(params)
    locked = run(cycle_loop, 400, band)[-1]
    cycle_loop.delay_fb(20e-12, locked.ring_hz)
    # the fb edge already counted before the step comes first
    errors = np.array([cycle.error_s for cycle in run(cycle_loop, 41, band)[1:]])
    gain = LoopGain(icp=params.pump_up[5], kv=params.modes[20].curve.gain(locked.vctrl), m=20, r1=5e3,
                    c1=17e-12, c2=1.05e-12, ref_hz=REF, divider_delay=150e-12)
    expected = loop.step_errors(gain, 20e-12, 40)
    assert np.max(np.abs(errors - expected)) < 0.2e-12
    assert np.max(np.abs(expected)) > 15e-12


def test_cycle_loop_window_flags():
    params = Params.from_dict(synthetic_params())
    band = params.modes[20].band
    cycle_loop = CycleLoop(params)
    run(cycle_loop, 400, band)
    ring = cycle_loop.step(band=band, trim=5, swallow=4, pump_en=False, force=False, vsel=1, track_en=False,
                           track_pre=True).ring_hz

    # fb 1 ns late: late set, early clear
    cycle_loop.delay_fb(1e-9, ring)
    late = run(cycle_loop, 3, band, pump_en=False)
    assert late[-1].late and not late[-1].early
    assert late[-1].up_s == pytest.approx(1e-9, rel=0.05) and late[-1].down_s == 0

    # fb 1 ns early: early set, late clear
    cycle_loop.delay_fb(-2e-9, ring)
    early = run(cycle_loop, 3, band, pump_en=False)
    assert early[-1].early and not early[-1].late
    assert early[-1].down_s == pytest.approx(1e-9, rel=0.05) and early[-1].up_s == 0


def test_cycle_loop_force_and_pump_off():
    table = synthetic_params()
    table["force_tau_s"] = 20e-9
    params = Params.from_dict(table)
    cycle_loop = CycleLoop(params)
    held = run(cycle_loop, 50, 30, pump_en=False, force=True, vsel=2)
    # 200 ns is ten time constants
    assert held[-1].vctrl == pytest.approx(0.455, abs=1e-4)
    assert held[0].vctrl == pytest.approx(0.455 + (VMID - 0.455) * math.exp(-T / 20e-9), rel=1e-6)

    # released with the pump off, only the ring's leak moves charge, and R1 carries it to C1
    free = run(cycle_loop, 100, 30, pump_en=False)

    def charge(cycle):
        return 1.05e-12 * cycle.vctrl + 17e-12 * cycle.v1

    assert charge(held[-1]) - charge(free[-1]) == pytest.approx(50e-9 * 100 * T, rel=1e-6)
    assert free[-1].v1 - free[-1].vctrl == pytest.approx(50e-9 * 5e3 * 17 / 18.05, rel=1e-3)


def test_cycle_loop_counts_fb_of_a_free_ring():
    params = Params.from_dict(synthetic_params())
    cycle_loop = CycleLoop(params)
    cycles = run(cycle_loop, 64, 0, pump_en=False, force=True, vsel=1, swallow=0)
    ring = 1 / synthetic_period(0, VMID)
    assert cycles[-1].ring_hz == pytest.approx(ring, rel=1e-6)
    assert cycles[-1].fb_cycles == pytest.approx(64 * T * ring / 16, abs=1e-6)
    edges = np.concatenate([cycle.fb_edges_s for cycle in cycles])
    assert np.diff(edges) == pytest.approx(16 / ring, rel=1e-6)


def test_cycle_loop_tracker_moves_with_vctrl():
    params = Params.from_dict(synthetic_params())
    cycle_loop = CycleLoop(params)
    # vctrl held 50 mV above VMID: vtrack rises by gm·50 mV·t/Ct
    cycles = run(cycle_loop, 100, 30, pump_en=False, force=True, vsel=2, track_en=True, track_pre=False)
    assert cycles[-1].vtrack - 0.35 == pytest.approx(2e-6 * 0.105 * 100 * T / 40e-12, rel=1e-3)
    cycles = run(cycle_loop, 100, 30, pump_en=False, force=True, vsel=0, track_en=True, track_pre=True)
    assert cycles[-1].vtrack == 0.35


def test_cycle_loop_without_reference_pumps_down():
    params = Params.from_dict(synthetic_params())
    band = params.modes[20].band
    cycle_loop = CycleLoop(params)
    run(cycle_loop, 400, band)
    lost = run(cycle_loop, 20, band, ref=False)
    assert lost[-1].down_s == pytest.approx(T, rel=1e-9)
    assert lost[-1].vctrl < lost[0].vctrl
    assert lost[-1].error_s is None


def test_cycle_loop_rejects_bad_controls():
    params = Params.from_dict(synthetic_params())
    with pytest.raises(ParamError):
        run(CycleLoop(params), 1, 20, swallow=9)
    with pytest.raises(ParamError):
        run(CycleLoop(params), 1, 64)
    with pytest.raises(ParamError):
        run(CycleLoop(params), 1, 20, trim=16)
