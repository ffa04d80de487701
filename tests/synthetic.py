import numpy as np
import pytest

VDD = 0.7
LEVEL = VDD / 2
EDGE = 2e-12


def near(expected, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would swallow pC and ps figures."""
    return pytest.approx(expected, rel=rel, abs=0)


def wave(highs, stop, high=VDD, edge=EDGE):
    """Trapezoid from 0 to high, high over each (rise, fall) pair of edge starts. Every edge
    crosses the half level half an edge time after it starts, so rise to fall at that level is
    exactly fall - rise."""
    t, v = [0.0], [0.0]
    for rise, fall in highs:
        t += [rise, rise + edge, fall, fall + edge]
        v += [0.0, high, high, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def train(rises, width, stop, **options):
    """Pulses of one width starting at each of rises."""
    return wave([(rise, rise + width) for rise in rises], stop, **options)


def steps(points, stop, ramp=EDGE):
    """Piecewise-constant level: (time, value) pairs, each value reached ramp after its time,
    starting from the first value at zero."""
    t, v = [0.0], [points[0][1]]
    for time, value in points[1:]:
        t += [time, time + ramp]
        v += [v[-1], value]
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def result(waves):
    """Waveforms on one shared time grid, keyed as a simulator result: 'time' and the vector
    names given."""
    time = np.unique(np.concatenate([t for t, _ in waves.values()]))
    data = {"time": time}
    for name, (t, v) in waves.items():
        data[name] = np.interp(time, t, v)
    return data


def crossing(start):
    """Where an edge that starts at start crosses the half level."""
    return start + EDGE / 2
