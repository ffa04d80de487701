import math

import numpy as np
import pytest

from mahclk import measure, phases
from mahclk.measure import MeasureError
from synthetic import LEVEL, VDD, near, result, train, wave

PERIOD = 1 / 3e9
WIDTH = 130e-12


# least gap of the four phases

def four_phases(first_delay, second_delay, cycles=8, start=0.1e-9, second_width=WIDTH, stop=None):
    """phi1 rises every period and phi2 half a period later, both high for WIDTH; phi1d and
    phi2d follow them by the two delays. Every gap is a plain difference of edge starts."""
    stop = start + (cycles + 1) * PERIOD if stop is None else stop
    rises = start + np.arange(cycles) * PERIOD
    return result({
        "v(phi1)": train(rises, WIDTH, stop),
        "v(phi2)": train(rises + PERIOD / 2, second_width, stop),
        "v(phi1d)": train(rises + first_delay, WIDTH, stop),
        "v(phi2d)": train(rises + PERIOD / 2 + second_delay, second_width, stop),
    })


@pytest.mark.parametrize("first_delay, second_delay, least", [
    (0.0, 0.0, PERIOD / 2 - WIDTH),
    (8e-12, 12e-12, PERIOD / 2 - WIDTH - 12e-12),
    (13e-12, 9e-12, PERIOD / 2 - WIDTH - 13e-12),
    (5e-12, 12e-12, PERIOD / 2 - WIDTH - 12e-12),
])
def test_least_gap_of_delayed_phases(first_delay, second_delay, least):
    run = four_phases(first_delay, second_delay)
    assert phases.least_gap(run, LEVEL, 0.0, run["time"][-1]) == near(least, 1e-6)


def test_least_gap_after_a_wide_delayed_phase():
    stop = 0.1e-9 + 9 * PERIOD
    rises = 0.1e-9 + np.arange(8) * PERIOD
    run = result({
        "v(phi1)": train(rises, WIDTH, stop),
        "v(phi2)": train(rises + PERIOD / 2, WIDTH, stop),
        "v(phi1d)": train(rises, WIDTH, stop),
        "v(phi2d)": train(rises + PERIOD / 2, WIDTH + 30e-12, stop),
    })
    assert phases.least_gap(run, LEVEL, 0.0, run["time"][-1]) == near(PERIOD / 2 - WIDTH - 30e-12, 1e-6)


def test_least_gap_keeps_overlap_negative():
    run = four_phases(5e-12, 40e-12)
    assert phases.least_gap(run, LEVEL, 0.0, run["time"][-1]) == near(PERIOD / 2 - WIDTH - 40e-12, 1e-6)
    assert PERIOD / 2 - WIDTH - 40e-12 < 0


def test_least_gap_keeps_to_the_window():
    stop = 0.1e-9 + 9 * PERIOD
    rises = 0.1e-9 + np.arange(8) * PERIOD
    early = rises + PERIOD / 2
    early[0] -= 20e-12
    run = result({
        "v(phi1)": train(rises, WIDTH, stop),
        "v(phi2)": train(early, WIDTH, stop),
        "v(phi1d)": train(rises, WIDTH, stop),
        "v(phi2d)": train(rises + PERIOD / 2, WIDTH, stop),
    })
    nominal = PERIOD / 2 - WIDTH
    assert phases.least_gap(run, LEVEL, 0.0, stop) == near(nominal - 20e-12, 1e-6)
    assert phases.least_gap(run, LEVEL, 0.1e-9 + PERIOD, stop) == near(nominal, 1e-6)


def test_least_gap_needs_transitions():
    run = four_phases(0.0, 0.0)
    run["v(phi1d)"] = np.zeros_like(run["time"])
    run["v(phi2d)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        phases.least_gap(run, LEVEL, 0.0, run["time"][-1])


def test_least_gap_rejects_non_finite():
    run = four_phases(0.0, 0.0)
    run["v(phi2d)"][40] = math.nan
    with pytest.raises(MeasureError):
        phases.least_gap(run, LEVEL, 0.0, run["time"][-1])


def test_nominal_widths_are_medians():
    stop = 0.1e-9 + 9 * PERIOD
    rises = 0.1e-9 + np.arange(5) * PERIOD
    run = result({
        "v(phi1)": wave([(rise, rise + width) for rise, width in zip(rises, [WIDTH, WIDTH, 60e-12, WIDTH, WIDTH])], stop),
        "v(phi2)": train(rises + PERIOD / 2, 140e-12, stop),
        "v(phi1d)": train(rises, WIDTH, stop),
        "v(phi2d)": train(rises + PERIOD / 2, WIDTH, stop),
    })
    widths = phases.nominal_widths(run, LEVEL, 0.0, stop)
    assert widths["phi1"] == near(WIDTH, 1e-6)
    assert widths["phi2"] == near(140e-12, 1e-6)


def test_nominal_widths_need_three_pulses():
    run = four_phases(0.0, 0.0, cycles=2)
    with pytest.raises(MeasureError):
        phases.nominal_widths(run, LEVEL, 0.0, run["time"][-1])


# gating by en

ENABLE = phases.GATE_ENABLE_AT
WINDOWS = phases.GATE_WINDOWS
STOP = phases.GATE_STOP
RUNNING = [(ENABLE + 0.3e-9, WINDOWS[0][0] + 0.5e-9), (WINDOWS[0][1] + 0.3e-9, WINDOWS[1][0] + 0.5e-9),
           (WINDOWS[1][1] + 0.3e-9, STOP - 0.1e-9)]
DELAYS = {"phi1": 0.0, "phi2": PERIOD / 2, "phi1d": 8e-12, "phi2d": PERIOD / 2 + 8e-12}
WIDTHS = {name: WIDTH for name in phases.PHASES}


def gated(extra=None, narrow=None, dead_after=None):
    """The four phases running in the stretches of RUNNING: each stops half a nanosecond after
    en falls and restarts 0.3 ns after it rises. extra adds (phase, rise) pulses of full width,
    or (phase, rise, width) pulses, narrow sets (phase, pulse index, width), dead_after stops a
    (phase, time) for good."""
    waves = {}
    for name, delay in DELAYS.items():
        highs = []
        for begin, end in RUNNING:
            rises = begin + delay + np.arange(int((end - begin) / PERIOD)) * PERIOD
            highs += [(rise, rise + WIDTH) for rise in rises if rise + WIDTH < end]
        if narrow and narrow[0] == name:
            rise = highs[narrow[1]][0]
            highs[narrow[1]] = (rise, rise + narrow[2])
        if dead_after and dead_after[0] == name:
            highs = [pair for pair in highs if pair[0] < dead_after[1]]
        for phase, rise, *width in extra or []:
            if phase == name:
                highs.append((rise, rise + (width[0] if width else WIDTH)))
        waves[f"v({name})"] = wave(sorted(highs), STOP)
    return result(waves)


def violations(run):
    return phases.gate_violations(run, LEVEL, ENABLE, WINDOWS, WIDTHS, STOP)


def test_gate_violations_of_clean_gating():
    assert violations(gated()) == 0


def test_gate_violations_phase_high_while_stopped():
    late_in_first = WINDOWS[0][1] - 0.25e-9
    late_in_second = WINDOWS[1][1] - 0.3e-9
    assert violations(gated(extra=[("phi2", late_in_first)])) == 1
    assert violations(gated(extra=[("phi2", late_in_first), ("phi1d", late_in_second)])) == 2


def test_gate_violations_allow_the_stop_latency():
    assert phases.STOP_LATENCY == near(1.2e-9)
    assert violations(gated(extra=[("phi2", WINDOWS[0][0] + 1.05e-9)])) == 0


def test_gate_violations_during_power_up():
    assert violations(gated(extra=[("phi2d", 1.3e-9)])) == 1
    assert violations(gated(extra=[("phi2d", 0.5e-9)])) == 0
    assert violations(gated(extra=[("phi2d", 0.5e-9, 30e-12)])) == 0
    assert violations(gated(extra=[("phi2d", 1.25e-9, 30e-12)])) == 2


@pytest.mark.parametrize("share, errors", [(0.5, 1), (0.79, 1), (0.81, 0)])
def test_gate_violations_runt_pulses(share, errors):
    assert violations(gated(narrow=("phi1d", 7, share * WIDTH))) == errors


def test_gate_violations_phase_that_does_not_return():
    assert violations(gated(dead_after=("phi1", WINDOWS[1][1]))) == 1
    assert violations(gated(dead_after=("phi1", WINDOWS[0][1]))) == 2


def test_gate_violations_add_up():
    run = gated(extra=[("phi2", WINDOWS[0][1] - 0.25e-9)], narrow=("phi1d", 3, 0.5 * WIDTH),
                dead_after=("phi2d", WINDOWS[1][1]))
    assert violations(run) == 3


def test_gate_violations_reject_non_finite():
    run = gated()
    run["v(phi1)"][10] = math.nan
    with pytest.raises(MeasureError):
        violations(run)


# output ratio

INPUT = phases.INPUT_PERIOD


def divided(ratio, high_periods=None, first=0.2e-9, stop=phases.RATIO_STOP, skip=()):
    """fout rising every ratio input periods from first, high for high_periods of them."""
    high = (2 if ratio == 4 else 1) if high_periods is None else high_periods
    rises = [first + k * ratio * INPUT for k in range(int((stop - first) / (ratio * INPUT)) + 1)]
    highs = [(rise, rise + high * INPUT) for index, rise in enumerate(rises)
             if index not in skip and rise + high * INPUT + 10e-12 < stop]
    return result({"v(fout)": wave(highs, stop)})


def ratio_errors(run, ratio, windows=(), stop=phases.RATIO_STOP):
    return phases.ratio_errors(run, LEVEL, ratio, phases.ENABLE_AT, list(windows), stop)


@pytest.mark.parametrize("ratio", [2, 3, 4])
def test_ratio_errors_of_clean_division(ratio):
    assert ratio_errors(divided(ratio), ratio) == 0


def test_ratio_errors_of_a_short_high_time_at_four():
    assert ratio_errors(divided(4, high_periods=1), 4) == 3


def test_ratio_errors_of_the_wrong_ratio():
    assert ratio_errors(divided(3), 2) == 4
    assert ratio_errors(divided(2), 4) == 11


def test_ratio_errors_of_missing_pulses():
    assert ratio_errors(divided(3, skip={4}), 3) == 1
    assert ratio_errors(divided(3, skip={4, 5}), 3) == 2


def test_ratio_errors_of_a_stopped_output():
    run = divided(3)
    run["v(fout)"] = np.zeros_like(run["time"])
    assert ratio_errors(run, 3) == 2


def test_ratio_errors_judge_only_enabled_stretches():
    stop = 6e-9
    windows = [(3.0e-9, 3.6e-9)]
    before = divided(2, stop=3.2e-9)
    after = divided(2, first=3.9e-9, stop=stop)
    t = np.union1d(before["time"], after["time"])
    run = {"time": t, "v(fout)": np.interp(t, before["time"], before["v(fout)"], right=0.0)
           + np.interp(t, after["time"], after["v(fout)"], left=0.0)}
    assert ratio_errors(run, 2, windows, stop) == 0
    assert phases.enabled_stretches(phases.ENABLE_AT, windows, stop) == [
        (phases.ENABLE_AT + phases.STOP_LATENCY, 3.0e-9), (3.6e-9 + phases.STOP_LATENCY, stop)]


def test_ratio_errors_reject_non_finite():
    run = divided(2)
    run["v(fout)"][7] = math.nan
    with pytest.raises(MeasureError):
        ratio_errors(run, 2)


def test_gate_run_compares_whole_periods_in_every_stretch():
    stretches = phases.enabled_stretches(phases.GATE_ENABLE_AT, phases.GATE_WINDOWS, phases.GATE_STOP)
    assert len(stretches) == 3
    for start, end in stretches:
        assert int((end - start) / (2 * phases.INPUT_PERIOD)) - 2 >= 1


# output edges

# (rise, fall) edge of each phase, and (rise, fall) start of phi1d and phi2d behind phi1 and phi2
SHAPES = {"phi1": (20e-12, 30e-12), "phi2": (22e-12, 34e-12), "phi1d": (24e-12, 38e-12), "phi2d": (26e-12, 42e-12)}
LAGS = {"phi1d": (10e-12, 14e-12), "phi2d": (12e-12, 19e-12)}


def shaped(highs, stop, rise, fall, slow=None):
    """Trapezoid from 0 to VDD with its own rise and fall edges, high over each (rise, fall) pair of
    edge starts. Its 20 to 80 % transitions take 0.6 of an edge, and it crosses the half level half
    an edge after each start. slow gives one pulse a rise edge of its own, as (index, edge)."""
    t, v = [0.0], [0.0]
    for index, (up, down) in enumerate(highs):
        edge = slow[1] if slow and slow[0] == index else rise
        t += [up, up + edge, down, down + fall]
        v += [0.0, VDD, VDD, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def edged(shapes=SHAPES, lags=LAGS, cycles=8, slow=None):
    """The four phases with the edges of shapes and the lags of lags. slow gives one pulse of one
    phase a rise edge of its own, as (phase, index, edge)."""
    start = 0.1e-9
    stop = start + (cycles + 1) * PERIOD
    rises = start + np.arange(cycles) * PERIOD
    highs = {"phi1": [(rise, rise + WIDTH) for rise in rises],
             "phi2": [(rise + PERIOD / 2, rise + PERIOD / 2 + WIDTH) for rise in rises]}
    for name, (rise_lag, fall_lag) in lags.items():
        highs[name] = [(up + rise_lag, down + fall_lag) for up, down in highs[name[:-1]]]
    return result({f"v({name})": shaped(highs[name], stop, *shapes[name],
                                        slow=slow[1:] if slow and slow[0] == name else None)
                   for name in phases.PHASES})


def test_edge_figures_of_known_edges():
    run = edged()
    figures = phases.edge_figures(run, VDD, 0.0, run["time"][-1])
    for name, (rise, fall) in SHAPES.items():
        assert figures[f"rise_{name}"] == near(0.6 * rise, 1e-6)
        assert figures[f"fall_{name}"] == near(0.6 * fall, 1e-6)

    # each delay is the lag of the edge start plus half the difference of the edges
    assert figures["skew_rise_phi1"] == near(10e-12 + (24e-12 - 20e-12) / 2, 1e-6)
    assert figures["skew_fall_phi1"] == near(14e-12 + (38e-12 - 30e-12) / 2, 1e-6)
    assert figures["skew_rise_phi2"] == near(12e-12 + (26e-12 - 22e-12) / 2, 1e-6)
    assert figures["skew_fall_phi2"] == near(19e-12 + (42e-12 - 34e-12) / 2, 1e-6)
    assert figures["skew_pairs"] == near(23e-12 - 18e-12, 1e-6)


def test_edge_figures_keep_sign_of_an_early_copy():
    run = edged(lags={"phi1d": (-6e-12, -9e-12), "phi2d": (3e-12, 2e-12)})
    figures = phases.edge_figures(run, VDD, 0.0, run["time"][-1])
    assert figures["skew_rise_phi1"] == near(-6e-12 + 2e-12, 1e-6)
    assert figures["skew_fall_phi1"] == near(-9e-12 + 4e-12, 1e-6)
    assert figures["skew_pairs"] == near((2e-12 + 4e-12) - (-9e-12 + 4e-12), 1e-6)


def test_edge_figures_follow_vdd():
    shapes = {name: (20e-12, 20e-12) for name in phases.PHASES}
    run = edged(shapes=shapes)
    for name in phases.PHASES:
        run[f"v({name})"] = run[f"v({name})"] * 0.665 / VDD
    figures = phases.edge_figures(run, 0.665, 0.0, run["time"][-1])
    assert figures["rise_phi2d"] == near(12e-12, 1e-6)
    assert figures["skew_fall_phi2"] == near(19e-12, 1e-6)


def test_edge_figures_are_medians():
    run = edged(shapes={name: (20e-12, 20e-12) for name in phases.PHASES}, slow=("phi2", 3, 60e-12))
    figures = phases.edge_figures(run, VDD, 0.0, run["time"][-1])
    assert figures["rise_phi2"] == near(12e-12, 1e-6)
    times = measure.transition_times(run["time"], run["v(phi2)"], 0.2 * VDD, 0.8 * VDD, "rise")
    assert np.max(times) == near(36e-12, 1e-6)


def test_edge_figures_of_a_missing_or_flat_phase():
    run = edged()
    del run["v(phi2d)"]
    with pytest.raises(KeyError):
        phases.edge_figures(run, VDD, 0.0, run["time"][-1])
    run = edged()
    run["v(phi1d)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        phases.edge_figures(run, VDD, 0.0, run["time"][-1])


def test_edge_figures_reject_non_finite():
    run = edged()
    run["v(phi2)"][25] = math.nan
    with pytest.raises(MeasureError):
        phases.edge_figures(run, VDD, 0.0, run["time"][-1])


def test_edge_figures_need_three_edges():
    run = edged(cycles=2)
    with pytest.raises(MeasureError):
        phases.edge_figures(run, VDD, 0.0, run["time"][-1])


def figures(rise=24e-12, fall=21e-12, fall_delays=(7e-12, 7e-12), rise_delays=(7e-12, 7e-12), **changes):
    run = {f"rise_{name}": rise for name in phases.PHASES}
    run.update({f"fall_{name}": fall for name in phases.PHASES})
    run.update({"skew_fall_phi1": fall_delays[0], "skew_fall_phi2": fall_delays[1],
                "skew_rise_phi1": rise_delays[0], "skew_rise_phi2": rise_delays[1],
                "skew_pairs": fall_delays[1] - fall_delays[0]})
    run.update(changes)
    return run


def test_edge_spread_picks_either_order():
    first = figures(rise_phi2d=26e-12, fall_phi1=19e-12, fall_delays=(5e-12, 8e-12), rise_delays=(9e-12, 6e-12))
    second = figures(rise_phi1=25e-12, fall_phi2d=23e-12, fall_delays=(9e-12, 6e-12), rise_delays=(-2e-12, 7e-12))
    expected = {
        "rise_max": 26e-12, "fall_max": 23e-12,
        "skew_fall_min": 5e-12, "skew_fall_max": 9e-12,
        "skew_rise_min": -2e-12, "skew_rise_max": 9e-12,
        "skew_pairs_min": -3e-12, "skew_pairs_max": 3e-12,
    }
    for runs in ([first, second], [second, first]):
        spread = phases.edge_spread(runs)
        assert spread.keys() == expected.keys()
        for name, value in expected.items():
            assert spread[name] == near(value, 1e-9), name


def test_edge_spread_of_one_run():
    spread = phases.edge_spread([figures(fall_delays=(6e-12, 8e-12))])
    assert spread["skew_pairs_min"] == spread["skew_pairs_max"] == near(2e-12)
    assert spread["skew_fall_min"] == near(6e-12)
    assert spread["skew_fall_max"] == near(8e-12)


def test_edge_spread_rejects_no_runs_or_bad_figures():
    with pytest.raises(MeasureError):
        phases.edge_spread([])
    with pytest.raises(MeasureError):
        phases.edge_spread([figures(), figures(rise_phi2=math.nan)])
    run = figures()
    del run["skew_rise_phi2"]
    with pytest.raises(KeyError):
        phases.edge_spread([run])
