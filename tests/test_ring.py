import math

import pytest

from mahclk import ring
from mahclk.measure import MeasureError
from synthetic import near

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
    assert values["kv_vmid_min_ghz_per_v"] == near(1.1 / 0.21)
    assert values["kv_vmid_max_ghz_per_v"] == near(2.0 / 0.21)


def test_figures_worst_overlap_at_the_slow_end():
    values, candidates, _ = ring.figures(in_hz({**STAIRS, 4: SLOW_BAND}), SYMMETRIC)
    assert candidates == [0, 1, 2, 3]
    assert values["f_low_ghz"] == near(1.0)
    assert values["overlap_pct"] == near(20.0)
    assert values["kv_vmid_max_ghz_per_v"] == near(2.0 / 0.21)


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
    assert values["kv_vmid_min_ghz_per_v"] == near(4.5)
    assert values["kv_vmid_max_ghz_per_v"] == near(7.0)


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
