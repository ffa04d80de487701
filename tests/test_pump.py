import math
from types import SimpleNamespace

import numpy as np
import pytest

from mahclk import pump
from mahclk.measure import MeasureError
from synthetic import VDD, near, result, steps, train

TT = SimpleNamespace(vdd=0.7, rscale=1.0, cscale=1.0, wire=1.0)
SLOW = SimpleNamespace(vdd=0.665, rscale=1.2, cscale=1.2, wire=1.0)


# offset at which the cycle charge nets to zero

def test_lock_offset_between_the_samples():
    points = [(-50e-12, -4e-15), (50e-12, 6e-15)]
    assert pump.lock_offset(points, 0.0) == near(-10e-12)
    assert pump.lock_offset(points[::-1], 0.0) == near(-10e-12)


def test_lock_offset_nets_out_the_ring_charge():
    points = [(-50e-12, -4e-15), (50e-12, 6e-15)]
    assert abs(pump.lock_offset(points, 1e-15)) < 1e-18
    assert pump.lock_offset(points, 3e-15) == near(20e-12)
    assert pump.lock_offset(points, -2e-15) == near(-30e-12)


def test_lock_offset_with_a_falling_charge():
    assert pump.lock_offset([(-50e-12, 6e-15), (50e-12, -4e-15)], 0.0) == near(10e-12)


def test_lock_offset_refined_by_a_third_sample():
    points = [(-50e-12, -4e-15), (50e-12, 6e-15), (-10e-12, 0.5e-15)]
    assert pump.lock_offset(points, 0.0) == near(-50e-12 + 40e-12 * 4 / 4.5)


def test_lock_offset_extends_the_nearest_samples():
    assert pump.lock_offset([(-50e-12, 2e-15), (50e-12, 12e-15)], 0.0) == near(-70e-12)
    assert pump.lock_offset([(-50e-12, -12e-15), (50e-12, -2e-15)], 0.0) == near(70e-12)
    points = [(-50e-12, 3e-15), (50e-12, 13e-15), (-70e-12, 1e-15)]
    assert pump.lock_offset(points, 0.0) == near(-80e-12)
    points = [(-50e-12, -12e-15), (50e-12, -2e-15), (30e-12, -3e-15)]
    assert pump.lock_offset(points, 0.0) == near(90e-12)


@pytest.mark.parametrize("points", [
    [],
    [(-50e-12, -4e-15)],
    [(-50e-12, 2e-15), (50e-12, 2e-15)],
    [(-50e-12, math.nan), (50e-12, 6e-15)],
    [(math.nan, -4e-15), (50e-12, 6e-15)],
    [(10e-12, 1e-15), (10e-12, 2e-15)],
    [(-50e-12, 1e-15), (10e-12, 2e-15), (10e-12, 3e-15)],
    [(-50e-12, -1e-15), (0.0, 2e-15), (50e-12, -3e-15)],
])
def test_lock_offset_rejects_bad_samples(points):
    with pytest.raises(MeasureError):
        pump.lock_offset(points, 0.0)


# ripple on vctrl

def pump_current(first, second=0.0, dc=0.0, stop=pump.STOP):
    """Current into the filter with a first and second harmonic of the reference, and a large
    pulse before the measured cycle."""
    t = np.linspace(0.0, stop, 20001)
    omega = 2 * np.pi * pump.REF_HZ
    current = dc + first * np.sin(omega * t + 0.3) + second * np.cos(2 * omega * t)
    current[t < 0.5e-9] += 50e-6
    return {"time": t, "i(vpump)": current}


def test_ripple_of_a_sine_through_the_filter():
    run = pump_current(1e-6, second=3e-6, dc=2e-6)
    assert pump.ripple(run, TT, 300e-15) == near(548.8282e-6, 1e-4)


def test_ripple_scales_with_the_corner_and_the_ring():
    run = pump_current(1e-6)
    assert pump.ripple(run, SLOW, 300e-15) == near(479.8156e-6, 1e-4)
    assert pump.ripple(run, TT, 0.0) == near(738.1927e-6, 1e-4)


def test_ripple_of_pump_pulses():
    """5 fC in 20 ps each cycle: a first harmonic of twice the mean current."""
    period = pump.PERIOD
    rises = 0.3e-9 + np.arange(2) * period
    t, pulses = train(rises, 20e-12, pump.STOP, high=5e-15 / 20e-12)
    assert pump.ripple({"time": t, "i(vpump)": pulses}, TT, 300e-15) == near(548.8282e-6 * 2.5, 1e-2)


def test_ripple_rejects_a_short_run():
    run = pump_current(1e-6, stop=pump.CYCLE_START + 0.9 * pump.PERIOD)
    with pytest.raises(MeasureError):
        pump.ripple(run, TT, 300e-15)


def test_ripple_rejects_non_finite():
    run = pump_current(1e-6)
    run["i(vpump)"][5000] = math.nan
    with pytest.raises(MeasureError):
        pump.ripple(run, TT, 300e-15)


# charge over one reference cycle

def test_cycle_charge_weights_both_capacitors():
    stop = pump.CYCLE_START + pump.PERIOD
    run = result({
        "v(xlf.mid)": steps([(0.0, 0.30), (1.5e-9, 0.301)], pump.STOP),
        "v(vctrl)": steps([(0.0, 0.35), (1.5e-9, 0.354), (stop + 5e-12, 0.2)], pump.STOP),
    })
    expected = 17e-12 * 1e-3 + (0.85e-12 + 2e-15) * 4e-3
    assert pump.cycle_charge(run, TT) == near(expected, 1e-6)
    scaled = 1.2 * 17e-12 * 1e-3 + (1.2 * 0.85e-12 + 2e-15) * 4e-3
    assert pump.cycle_charge(run, SLOW) == near(scaled, 1e-6)


# lock window

def window_run(lag, reset=60e-12, sample=150e-12, edge=1.0e-9, stop=3e-9):
    """ref at edge and fb lag behind it. The leading input's pulse ends reset after the lagging
    edge, and the sampling clock rises sample after the leading edge."""
    ref, fb = edge, edge + lag
    leading, lagging = min(ref, fb), max(ref, fb)
    pulse = train([leading], lagging - leading + reset, stop)
    idle = (np.array([0.0, stop]), np.zeros(2))
    return result({
        "v(ref)": train([ref], 1.5e-9, stop),
        "v(fb)": train([fb], 1.5e-9, stop),
        "v(up)": pulse if lag > 0 else idle,
        "v(dn)": pulse if lag < 0 else idle,
        "v(xpfd.refd)": train([ref + sample], 1e-9, stop) if lag > 0 else idle,
        "v(xpfd.fbd)": train([fb + sample], 1e-9, stop) if lag < 0 else idle,
    })


def test_window_when_fb_lags():
    delay, phase = pump.window(window_run(50e-12), VDD, "ref", "fb", "up", "xpfd.refd")
    assert delay == near(150e-12, 1e-6)
    assert phase == near(90e-12, 1e-6)


def test_window_when_fb_leads():
    delay, phase = pump.window(window_run(-50e-12, reset=45e-12, sample=170e-12), VDD, "fb", "ref", "dn",
                               "xpfd.fbd")
    assert delay == near(170e-12, 1e-6)
    assert phase == near(125e-12, 1e-6)


def test_window_phase_does_not_depend_on_the_offset():
    first = pump.window(window_run(50e-12), VDD, "ref", "fb", "up", "xpfd.refd")
    second = pump.window(window_run(20e-12), VDD, "ref", "fb", "up", "xpfd.refd")
    assert second == near(first, 1e-6)


def test_window_needs_every_edge():
    run = window_run(50e-12)
    with pytest.raises(MeasureError):
        pump.window(run, VDD, "fb", "ref", "dn", "xpfd.fbd")
    run["v(up)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        pump.window(run, VDD, "ref", "fb", "up", "xpfd.refd")
