import math

import numpy as np
import pytest

from mahclk import drift, ring, spice
from mahclk.measure import MeasureError
from synthetic import VDD, near, result, wave

SYMMETRIC = (0.245, 0.35, 0.455)
SKEWED = (0.2, 0.35, 0.45)

# VMID frequency and gain below and above VMID (GHz, GHz/V) of eight bands; bands 2 to 5 lie
# in the lock range, so the search lands on 1 to 6, whose largest VMID step is 0.6 GHz
LADDER = [
    (7.1, 2.0, 2.0),
    (6.3, 6.0, 6.0),
    (5.8, 5.0, 5.0),
    (5.2, 4.5, 5.5),
    (4.7, 5.0, 4.0),
    (4.3, 6.0, 6.0),
    (3.9, 7.0, 7.0),
    (3.0, 2.0, 2.0),
]
LADDER_ERROR = 0.3e9 + 23.4e6
RAIL = 0.57


def curves_from(ladder, presets):
    vlo, vmid, vhi = presets
    return {band: (1e9 * (mid - low * (vmid - vlo)), 1e9 * mid, 1e9 * (mid + high * (vhi - vmid)))
            for band, (mid, low, high) in enumerate(ladder)}


# landing

def test_landing_candidates_and_error():
    candidates, error_hz, _ = ring.landing(curves_from(LADDER, SYMMETRIC), SYMMETRIC)
    assert candidates == [1, 2, 3, 4, 5, 6]
    assert error_hz == near(LADDER_ERROR)


def test_landing_margin_from_the_weakest_side():
    _, _, margin = ring.landing(curves_from(LADDER, SYMMETRIC), SYMMETRIC)
    assert margin == near(0.105 - LADDER_ERROR / 4e9)


def test_landing_margin_with_unequal_reach():
    _, _, margin = ring.landing(curves_from(LADDER, SKEWED), SKEWED)
    assert margin == near(0.10 - LADDER_ERROR / 4e9)


def test_landing_margin_below_vmid():
    ladder = list(LADDER)
    ladder[3] = (5.2, 2.4, 5.5)
    _, _, margin = ring.landing(curves_from(ladder, SKEWED), SKEWED)
    assert margin == near(0.15 - LADDER_ERROR / 2.4e9)


def test_landing_margin_goes_negative():
    ladder = list(LADDER)
    ladder[4] = (4.7, 5.0, 2.5)
    _, _, margin = ring.landing(curves_from(ladder, SYMMETRIC), SYMMETRIC)
    assert margin == near(0.105 - LADDER_ERROR / 2.5e9)
    assert margin < 0


def test_landing_lock_range_ends_count():
    ladder = [(6.4, 5, 5), (6.0, 5, 5), (5.5, 5, 5), (5.0, 5, 5), (4.4, 5, 5), (4.0, 5, 5), (3.5, 5, 5), (3.0, 5, 5)]
    candidates, error_hz, _ = ring.landing(curves_from(ladder, SYMMETRIC), SYMMETRIC)
    assert candidates == [0, 1, 2, 3, 4, 5, 6]
    assert error_hz == near(0.3e9 + 23.4e6)


def test_landing_just_outside_the_lock_range():
    ladder = [(6.5, 5, 5), (6.0001, 5, 5), (5.5, 5, 5), (4.5, 5, 5), (3.9999, 5, 5), (3.0, 5, 5)]
    candidates, error_hz, _ = ring.landing(curves_from(ladder, SYMMETRIC), SYMMETRIC)
    assert candidates == [1, 2, 3, 4]
    assert error_hz == near(0.5e9 + 23.4e6)


def test_landing_without_a_band_in_range():
    ladder = [(7.0, 5, 5), (6.5, 5, 5), (3.9, 5, 5)]
    with pytest.raises(MeasureError):
        ring.landing(curves_from(ladder, SYMMETRIC), SYMMETRIC)


def test_landing_rejects_non_finite_far_band():
    curves = curves_from(LADDER, SYMMETRIC)
    curves[7] = (math.nan, 3.0e9, 3.2e9)
    with pytest.raises(MeasureError):
        ring.landing(curves, SYMMETRIC)


@pytest.mark.parametrize("bands", [[3], [1, 3, 5]])
def test_landing_needs_neighbouring_bands(bands):
    curves = curves_from(LADDER, SYMMETRIC)
    with pytest.raises(MeasureError):
        ring.landing({band: curves[band] for band in bands}, SYMMETRIC)


# figures of the band table

# four bands as (VLO, VMID, VHI) frequencies in GHz; overlaps 0.6, 0.75 and 5/7 of the step
STAIRS = {
    0: (5.0, 6.0, 7.0),
    1: (4.2, 5.0, 5.6),
    2: (3.5, 4.2, 4.8),
    3: (2.9, 3.5, 4.0),
}
SLOW_BAND = (1.0, 2.0, 3.2)


def in_hz(table):
    return {band: tuple(1e9 * f for f in freqs) for band, freqs in table.items()}


def test_figures_of_stairs():
    values, candidates, _ = ring.figures(in_hz(STAIRS), SYMMETRIC)
    assert candidates == [0, 1, 2, 3]
    assert values["f_low_ghz"] == near(2.9)
    assert values["f_high_ghz"] == near(7.0)
    assert values["overlap_pct"] == near(60.0)
    assert values["kv_avg_min_ghz_per_v"] == near(1.1 / 0.21)
    assert values["kv_avg_max_ghz_per_v"] == near(2.0 / 0.21)


def test_figures_worst_overlap_at_the_slow_end():
    values, candidates, _ = ring.figures(in_hz({**STAIRS, 4: SLOW_BAND}), SYMMETRIC)
    assert candidates == [0, 1, 2, 3]
    assert values["f_low_ghz"] == near(1.0)
    assert values["overlap_pct"] == near(20.0)
    assert values["kv_avg_max_ghz_per_v"] == near(2.0 / 0.21)


def test_figures_worst_overlap_in_the_middle():
    stairs = dict(STAIRS)
    stairs[2] = (3.5, 4.2, 4.4)
    values, _, _ = ring.figures(in_hz(stairs), SYMMETRIC)
    assert values["overlap_pct"] == near(100 * 0.2 / 0.8)


def test_figures_landing_margin_in_millivolts():
    curves = curves_from(LADDER, SYMMETRIC)
    values, _, error_hz = ring.figures(curves, SYMMETRIC)
    assert error_hz == near(LADDER_ERROR)
    assert values["landing_margin_mv"] == near(1e3 * (0.105 - LADDER_ERROR / 4e9))
    assert values["kv_avg_min_ghz_per_v"] == near(4.5)
    assert values["kv_avg_max_ghz_per_v"] == near(7.0)


def test_figures_band_order_does_not_matter():
    shuffled = {band: STAIRS[band] for band in (2, 0, 3, 1)}
    values, _, _ = ring.figures(in_hz(shuffled), SYMMETRIC)
    assert values["overlap_pct"] == near(60.0)


@pytest.mark.parametrize("slow_mid", [5.0, 5.1])
def test_figures_reject_a_band_that_is_not_slower(slow_mid):
    stairs = dict(STAIRS)
    stairs[2] = (4.0, slow_mid, 5.6)
    with pytest.raises(MeasureError):
        ring.figures(in_hz(stairs), SYMMETRIC)


@pytest.mark.parametrize("band, index", [(0, 0), (0, 2), (1, 1), (4, 0), (4, 2)])
def test_figures_reject_non_finite(band, index):
    stairs = {key: list(value) for key, value in in_hz({**STAIRS, 4: SLOW_BAND}).items()}
    stairs[band][index] = math.nan
    with pytest.raises(MeasureError):
        ring.figures(stairs, SYMMETRIC)


def test_figures_reject_an_empty_table():
    with pytest.raises(MeasureError):
        ring.figures({}, SYMMETRIC)


# search count

def test_search_count_at_the_ends_of_the_ratio_range():
    assert ring.search_count_hz(24) == near(23.4375e6)
    assert ring.search_count_hz(16) == near(15.625e6)


# band search

# VMID frequency falling by 40 MHz a code from 6.4 GHz
FALLING = {code: 6.4e9 - 40e6 * code for code in range(64)}


def test_search_lands_on_the_nearer_code():
    # 5.0 GHz lies at code 35 exactly; 5.01 GHz is nearer 35 than 34, 5.03 GHz nearer 34
    assert ring.search_band(FALLING.get, 5.0e9) == 35
    assert ring.search_band(FALLING.get, 5.01e9) == 35
    assert ring.search_band(FALLING.get, 5.03e9) == 34
    assert ring.search_band(FALLING.get, 4.99e9) == 35
    assert ring.search_band(FALLING.get, 4.97e9) == 36


def test_search_ends_at_the_code_range():
    assert ring.search_band(FALLING.get, 7.0e9) == 0
    assert ring.search_band(FALLING.get, 1.0e9) == 63


# local gain and flatness

def test_local_gain_from_either_side():
    assert ring.local_gain(4.94e9, 5.06e9) == near(3.0e9)
    assert ring.local_gain(4.94e9, 5.06e9, step=0.04) == near(1.5e9)


@pytest.mark.parametrize("low, high", [(5.06e9, 4.94e9), (5e9, 5e9), (math.nan, 5e9)])
def test_local_gain_rejects_a_falling_or_garbled_curve(low, high):
    with pytest.raises(MeasureError):
        ring.local_gain(low, high)


@pytest.mark.parametrize("apart", [[2.4e9, 3.3e9], [3.3e9, 2.4e9]])
def test_flatness_takes_the_worst_side(apart):
    assert ring.flatness(3.0e9, apart) == near(0.2)


@pytest.mark.parametrize("mid, apart", [(0.0, [1e9]), (3e9, []), (math.nan, [1e9])])
def test_flatness_rejects_garbled_input(mid, apart):
    with pytest.raises(MeasureError):
        ring.flatness(mid, apart)


# lock point and rail sensitivity

# a band curve in GHz: the presets and VMID +- 20 mV
BAND_CURVE = [(0.245, 4.5e9), (0.33, 4.9e9), (0.37, 5.1e9), (0.455, 5.6e9), (0.35, 4.98e9)]


@pytest.mark.parametrize("target, vctrl", [(5.0e9, 0.35 + 0.02 * 0.02 / 0.12), (5.3e9, 0.37 + 0.085 * 0.4),
                                           (4.7e9, 0.245 + 0.085 * 0.5), (4.5e9, 0.245), (5.6e9, 0.455)])
def test_lock_vctrl_between_the_bracketing_points(target, vctrl):
    assert ring.lock_vctrl(BAND_CURVE, target) == near(vctrl)
    assert ring.lock_vctrl(list(reversed(BAND_CURVE)), target) == near(vctrl)


@pytest.mark.parametrize("target", [4.49e9, 5.61e9, math.nan])
def test_lock_vctrl_rejects_a_target_off_the_curve(target):
    with pytest.raises(MeasureError):
        ring.lock_vctrl(BAND_CURVE, target)


@pytest.mark.parametrize("points", [
    [(0.245, 5.6e9), (0.35, 5.0e9), (0.455, 4.5e9)],
    [(0.245, 4.5e9), (0.35, 5.2e9), (0.37, 5.1e9), (0.455, 5.6e9)],
    [(0.245, 4.5e9), (0.35, 4.9e9), (0.35, 5.1e9), (0.455, 5.6e9)],
    [(0.245, 4.5e9), (0.35, math.nan), (0.455, 5.6e9)],
    [(0.35, 5.0e9)],
    [],
])
def test_lock_vctrl_rejects_a_garbled_curve(points):
    with pytest.raises(MeasureError):
        ring.lock_vctrl(points, 5.0e9)


def test_rail_sensitivity_in_both_directions():
    assert ring.rail_sensitivity(4.95e9, 5.05e9) == near(5.0e9)
    assert ring.rail_sensitivity(5.05e9, 4.95e9) == near(-5.0e9)
    assert ring.rail_sensitivity(4.95e9, 5.05e9, step=0.02) == near(2.5e9)
    assert ring.rail_sensitivity(5.0e9, 5.0e9) == 0.0


@pytest.mark.parametrize("low, high, step", [(None, 5.05e9, 0.01), (4.95e9, None, 0.01), (math.nan, 5.05e9, 0.01),
                                             (4.95e9, 0.0, 0.01), (4.95e9, 5.05e9, 0.0)])
def test_rail_sensitivity_rejects_a_missing_or_stopped_ring(low, high, step):
    with pytest.raises(MeasureError):
        ring.rail_sensitivity(low, high, step)


def test_ring_rail_offset_in_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, cells, tmp_path)
    rings = [ring.Ring(5, 0.35, 0.36, 200e-12, 0.3, offset) for offset in (-0.01, 0.0, 0.01)]
    lines = ring.Run("rail", rings).deck(corner, 0.57).splitlines()
    assert [line for line in lines if line.startswith("vreg")] == [
        "vreg0 vreg0 0 0.56", "vreg1 vreg1 0 0.57", "vreg2 vreg2 0 0.58"]
    assert [line for line in lines if line.startswith("vddring")] == [
        f"vddring{index} vddring{index} 0 {{vdd}}" for index in range(3)]
    assert [line.split()[:4] for line in lines if line.startswith("xring")] == [
        [f"xring{index}", f"vddring{index}", "0", f"vreg{index}"] for index in range(3)]
    assert "vdd vdd 0 {vdd}" in lines


# tracker

def tracker_sweep(gm, offset, vmid=0.35, full=30e-9):
    """Output current of a tracker whose current saturates at full, in a 2 mV sweep."""
    vctrl = np.arange(0.2, 0.5001, 0.002)
    return vctrl, full * np.tanh(gm * (vctrl - vmid - offset) / full)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_tracker_gain_and_offset(offset):
    vctrl, current = tracker_sweep(120e-9, offset)
    found = ring.tracker_gain(vctrl, current, 0.35)
    assert found["gm_s"] == pytest.approx(120e-9, rel=0.01)
    assert found["offset_v"] == pytest.approx(offset, abs=1e-5)


def test_tracker_gain_rejects_a_falling_current():
    vctrl, current = tracker_sweep(120e-9, 0.0)
    with pytest.raises(MeasureError):
        ring.tracker_gain(vctrl, -current, 0.35)


def test_tracker_gain_rejects_a_current_without_zero():
    vctrl, current = tracker_sweep(120e-9, 0.0)
    with pytest.raises(MeasureError):
        ring.tracker_gain(vctrl, current + 40e-9, 0.35)


def test_tracker_gain_rejects_garbled_sweeps():
    vctrl, current = tracker_sweep(120e-9, 0.0)
    current[40] = math.nan
    with pytest.raises(MeasureError):
        ring.tracker_gain(vctrl, current, 0.35)
    with pytest.raises(MeasureError):
        ring.tracker_gain(vctrl[::-1], current[::-1], 0.35)
    with pytest.raises(MeasureError):
        ring.tracker_gain(vctrl[:3], current[:3], 0.35)


def swing_sweep(bottom, top, vtpre=0.36, full=20e-9):
    """Sourced and sunk currents that fall linearly to zero over 40 mV at each end, so that half
    the current is reached exactly at bottom and at top."""
    vtrack = np.arange(0.0, 0.7001, 0.005)
    sourced = full * np.clip((top + 0.02 - vtrack) / 0.04, 0, 1)
    sunk = -full * np.clip((vtrack - bottom + 0.02) / 0.04, 0, 1)
    return vtrack, sourced, sunk, vtpre


@pytest.mark.parametrize("bottom, top", [(0.15, 0.55), (0.2, 0.6)])
def test_swing_ends_at_half_current(bottom, top):
    low, high = ring.swing_ends(*swing_sweep(bottom, top))
    assert low == pytest.approx(bottom, abs=1e-9)
    assert high == pytest.approx(top, abs=1e-9)


def test_swing_ends_reject_swapped_currents():
    vtrack, sourced, sunk, vtpre = swing_sweep(0.15, 0.55)
    with pytest.raises(MeasureError):
        ring.swing_ends(vtrack, sunk, sourced, vtpre)


def test_swing_ends_reject_a_sweep_that_never_falls():
    vtrack, sourced, sunk, vtpre = swing_sweep(0.15, 0.55)
    with pytest.raises(MeasureError):
        ring.swing_ends(vtrack, np.full_like(sourced, 20e-9), sunk, vtpre)


def test_swing_ends_reject_a_preset_outside_the_sweep():
    vtrack, sourced, sunk, _ = swing_sweep(0.15, 0.55)
    with pytest.raises(MeasureError):
        ring.swing_ends(vtrack, sourced, sunk, 0.8)


def test_tracked_unity_gain():
    # 100 nS into 40 pF moves vtrack at 2.5 kV/s per volt, times 50 GHz/V over 2.5 GHz/V
    assert ring.tracked_unity_hz(100e-9, 50e9, 2.5e9, 40e-12) == near(5e4 / (2 * math.pi))


@pytest.mark.parametrize("args", [(0.0, 50e9, 2.5e9, 40e-12), (100e-9, -1.0, 2.5e9, 40e-12),
                                  (100e-9, 50e9, 2.5e9, 0.0)])
def test_tracked_unity_gain_rejects_non_positive(args):
    with pytest.raises(MeasureError):
        ring.tracked_unity_hz(*args)


# frequency read from a run

def square(period, stop, start=0.0, vdd=VDD):
    rises = np.arange(start, stop - period, period)
    return wave([(rise, rise + period / 2) for rise in rises], stop, high=vdd)


def run_with(waves, rings, settle=2, cycles=3, may_stop=False):
    run = ring.Run("test", rings, settle=settle, cycles=cycles, may_stop=may_stop)
    data = {}
    for index, (t, v) in enumerate(waves):
        data[f"v(out{index})"] = (t, v)
        data[f"i(vctrl{index})"] = (t, np.full_like(t, -3e-9))
        data[f"i(vddring{index})"] = (t, np.full_like(t, -2e-4))
        data[f"i(vreg{index})"] = (t, np.full_like(t, -3e-4))
        data[f"v(xring{index}.vgnd)"] = (t, np.full_like(t, 0.3))
    run.result = result(data)
    run.tmax = min(r.period for r in rings) / ring.STEPS_PER_CYCLE
    return run


def test_run_reads_frequency_leak_and_power():
    rings = [ring.Ring(5, 0.35, 0.36, 200e-12, 0.3), ring.Ring(5, 0.245, 0.36, 220e-12, 0.3)]
    run = run_with([square(200e-12, 3e-9), square(220e-12, 3e-9)], rings)
    short, coarse = run.read(VDD, RAIL)
    assert short == [] and coarse == []
    assert rings[0].freq == pytest.approx(5e9, rel=1e-6)
    assert rings[1].freq == pytest.approx(1 / 220e-12, rel=1e-6)
    assert rings[0].leak == pytest.approx(3e-9, rel=1e-6)
    assert rings[0].power == pytest.approx(2e-4 * VDD + 3e-4 * RAIL, rel=1e-6)
    assert rings[0].vgnd_seen == pytest.approx(0.3, rel=1e-6)


def test_run_reads_power_at_the_ring_rail():
    rings = [ring.Ring(5, 0.35, 0.36, 200e-12, 0.3, 0.01)]
    run = run_with([square(200e-12, 3e-9)], rings)
    run.read(VDD, RAIL)
    assert rings[0].power == pytest.approx(2e-4 * VDD + 3e-4 * (RAIL + 0.01), rel=1e-6)


def test_run_finds_a_short_ring_and_its_period():
    rings = [ring.Ring(5, 0.35, 0.36, 200e-12, 0.3)]
    run = run_with([square(400e-12, 1.9e-9)], rings)
    short, coarse = run.read(VDD, RAIL)
    assert coarse == []
    assert short[0][0] is rings[0] and short[0][1] == pytest.approx(400e-12, rel=1e-6)
    assert rings[0].freq is None


def test_run_finds_a_ring_faster_than_its_step():
    rings = [ring.Ring(5, 0.35, 0.36, 200e-12, 0.3)]
    run = run_with([square(100e-12, 3e-9)], rings)
    short, coarse = run.read(VDD, RAIL)
    assert short == []
    assert coarse[0][1] == pytest.approx(100e-12, rel=1e-6)


@pytest.mark.parametrize("may_stop", [True, False])
def test_run_with_a_stopped_ring(may_stop):
    # two edges of the start, then nothing
    rings = [ring.Ring(5, 0.35, 0.1, 200e-12, 0.3)]
    run = run_with([wave([(0.1e-9, 0.2e-9), (0.5e-9, 0.6e-9)], 3e-9)], rings, may_stop=may_stop)
    short, _ = run.read(VDD, RAIL)
    if may_stop:
        assert rings[0].freq == 0.0 and short == []
    else:
        assert short and rings[0].freq is None


# drift after calibration

def test_opposite_end_changes_supply_and_temperature():
    assert drift.opposite((0.665, -40.0)) == (0.735, 125.0)
    assert drift.opposite((0.735, -40.0)) == (0.665, 125.0)
    with pytest.raises(MeasureError):
        drift.opposite((0.7, 25.0))


def test_end_corner_rewrites_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, tmp_path / "cells", tmp_path)
    at = drift.end_corner(corner, (0.665, -40.0), tmp_path / "drift")
    text = at.header.read_text()
    assert ".temp -40\n" in text and ".param vdd=0.665\n" in text and ".param rscale=1.0" in text
    assert at.vdd == 0.665 and at.temp == -40.0 and at.netlist == corner.netlist


def test_end_corner_needs_temperature_and_supply_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, tmp_path / "cells", tmp_path)
    with pytest.raises(MeasureError):
        drift.end_corner(corner, (0.665, -40.0), tmp_path / "drift")


def test_bank_frequencies_add_bit_periods():
    freqs = drift.bank_frequencies(100e-12, [1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 32e-12])
    assert freqs[0] == near(1e10)
    assert freqs[5] == near(1 / 105e-12)
    assert freqs[63] == near(1 / 163e-12)


@pytest.mark.parametrize("bits", [[1e-12] * 5, [1e-12, 2e-12, -4e-12, 8e-12, 16e-12, 32e-12],
                                  [1e-12, math.nan, 4e-12, 8e-12, 16e-12, 32e-12]])
def test_bank_frequencies_reject_garbled_bits(bits):
    with pytest.raises(MeasureError):
        drift.bank_frequencies(100e-12, bits)


def test_landing_error_from_the_largest_step_in_range():
    # steps of 0.2, 0.5 and 0.3 GHz; codes 1 to 3 lie in the lock range, so the step from 0 counts too
    freqs = {0: 6.5e9, 1: 6.0e9, 2: 5.7e9, 3: 5.5e9, 4: 3.0e9}
    assert drift.landing_error_hz(freqs, 16) == near(0.5 * 2.5e9 + 15.625e6)
    freqs = {0: 7.5e9, 1: 6.5e9, 2: 5.7e9, 3: 5.5e9, 4: 5.3e9, 5: 5.2e9}
    assert drift.landing_error_hz(freqs, 24) == near(0.5 * 0.8e9 + 23.4375e6)


def test_landing_error_needs_a_code_in_range():
    with pytest.raises(MeasureError):
        drift.landing_error_hz({0: 7e9, 1: 6.5e9, 2: 3.5e9}, 16)


@pytest.mark.parametrize("needed, share", [(0.45, 0.5), (0.25, 0.25), (0.60, -1.0), (0.10, -0.5)])
def test_range_share_in_both_directions(needed, share):
    # preset 0.4 V, swing 0.2 to 0.5 V
    assert drift.range_share(needed, 0.4, 0.2, 0.5) == near(share)


def test_range_share_rejects_a_preset_outside_the_swing():
    with pytest.raises(MeasureError):
        drift.range_share(0.3, 0.6, 0.2, 0.5)


@pytest.mark.parametrize("running, share", [(3.3e9, 1 / 3), (2.7e9, 1 / 3), (3.6e9, -1 / 3), (3.0e9, 1.0)])
def test_gain_share(running, share):
    assert drift.gain_share(3.0e9, running) == near(share)


def test_gain_share_rejects_non_positive_gain():
    with pytest.raises(MeasureError):
        drift.gain_share(0.0, 3e9)


def test_next_vtrack_steps_by_the_assumed_slope():
    v, vgnd = drift.next_vtrack([(0.35, 4.0e9, 0.3)], 4.0e9 * math.e ** 0.5, (0.1, 0.6), 10.0)
    assert v == near(0.40) and vgnd == 0.3


def test_next_vtrack_by_secant():
    # log frequency rises 0.2 over 20 mV, and the target is 0.1 above the last point
    points = [(0.35, 4.0e9, 0.3), (0.37, 4.0e9 * math.e ** 0.2, 0.31)]
    v, vgnd = drift.next_vtrack(points, 4.0e9 * math.e ** 0.3, (0.1, 0.6), 10.0)
    assert v == near(0.38) and vgnd == 0.31


def test_next_vtrack_from_a_stopped_ring_and_at_the_swing_end():
    v, _ = drift.next_vtrack([(0.35, 0.0, 0.3)], 4e9, (0.1, 0.6), 10.0)
    assert v == near(0.40)
    v, _ = drift.next_vtrack([(0.35, 4.0e9, 0.3)], 4.0e9 * math.e ** 3, (0.1, 0.6), 10.0)
    assert v == near(0.6)


def test_interpolate_vtrack_between_the_nearest_points():
    points = [(0.30, 3.0e9, 0.3), (0.36, 4.0e9, 0.3), (0.40, 5.0e9, 0.3)]
    expected = 0.36 + 0.04 * math.log(4.5 / 4.0) / math.log(5.0 / 4.0)
    assert drift.interpolate_vtrack(points, 4.5e9) == near(expected)
    assert drift.interpolate_vtrack(list(reversed(points)), 4.5e9) == near(expected)


def test_interpolate_vtrack_needs_two_running_points():
    with pytest.raises(MeasureError):
        drift.interpolate_vtrack([(0.30, 0.0, 0.3), (0.36, 4.0e9, 0.3)], 4e9)


CASES = [
    {"name": "a", "range_share": 0.8, "gain_share": 0.3},
    {"name": "b", "range_share": 0.2, "gain_share": 0.9},
    {"name": "c", "range_share": 0.5, "gain_share": 0.6},
]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_case_takes_the_least_of_either_share(order):
    worst = drift.worst_case([CASES[i] for i in order])
    assert worst["name"] == "b"


def test_worst_case_rejects_empty_and_non_finite():
    with pytest.raises(MeasureError):
        drift.worst_case([])
    with pytest.raises(MeasureError):
        drift.worst_case([{"name": "x", "range_share": math.nan, "gain_share": 0.5}])


def test_run_that_may_stop_still_reads_a_running_ring():
    rings = [ring.Ring(5, 0.35, 0.1, 200e-12, 0.3)]
    run = run_with([square(200e-12, 3e-9)], rings, may_stop=True)
    run.read(VDD, RAIL)
    assert rings[0].freq == pytest.approx(5e9, rel=1e-6)


class FakeRun:
    def __init__(self, name):
        self.name, self.uic, self.settle, self.steps_per_cycle = name, False, 1, ring.STEPS_PER_CYCLE


def test_repeat_notice_names_the_run_and_not_the_log(capsys):
    run = FakeRun("band63_retry")
    ring.Simulator.recover(run, spice.SimulationError("ngspice log shows 'Timestep too small': ...xring0.vgnd"))
    assert run.name == "band63_retry_fine" and run.steps_per_cycle == 2 * ring.STEPS_PER_CYCLE
    notice = capsys.readouterr().err
    assert "band63_retry_fine repeated at 100 steps" in notice and notice.rstrip().endswith("log in band63_retry")
    assert "too small" not in notice.lower() and "warning" not in notice.lower()


def test_repeat_without_an_operating_point_starts_from_initial_conditions(capsys):
    run = FakeRun("band07")
    ring.Simulator.recover(run, spice.SimulationError("The operating point could not be simulated successfully"))
    assert run.uic and run.name == "band07_uic" and run.settle == ring.LONG_SETTLE_CYCLES
    assert "could not" not in capsys.readouterr().err


def test_second_failure_and_unknown_failure_stop_the_bench():
    run = FakeRun("band63_retry")
    ring.Simulator.recover(run, spice.SimulationError("Timestep too small"))
    with pytest.raises(spice.SimulationError):
        ring.Simulator.recover(run, spice.SimulationError("Timestep too small"))
    with pytest.raises(spice.SimulationError):
        ring.Simulator.recover(FakeRun("band01"), spice.SimulationError("no data"))
