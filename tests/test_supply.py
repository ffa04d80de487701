import numpy as np
import pytest

from mahclk import supply
from mahclk.measure import MeasureError
from synthetic import near

FREQS = np.logspace(3, 10, 141)


def two_pole_loop(gain, first_hz, second_hz):
    s = 1j * FREQS
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


# loop gain

def test_loop_of_one_pole_crosses_at_its_gain_bandwidth_with_ninety_degrees():
    loop = 1000 / (1 + 1j * FREQS / 1e4)
    figures = supply.loop_figures(FREQS, loop)
    assert figures["dc_gain"] == near(abs(loop[0]))
    assert figures["crossover_hz"] == pytest.approx(1e7, rel=0.01)
    assert figures["margin_deg"] == pytest.approx(90.06, abs=0.1)


def test_second_pole_at_crossover_leaves_about_fifty_two_degrees():
    # 1e3 / (j f / 1e4) crosses near 10 MHz; a second pole there sets the margin
    loop = two_pole_loop(1000, 1e4, 1e7)
    figures = supply.loop_figures(FREQS, loop)
    magnitude_there = abs(1000 / ((1 + 1j * figures["crossover_hz"] / 1e4) * (1 + 1j * figures["crossover_hz"] / 1e7)))
    assert magnitude_there == pytest.approx(1, rel=0.02)
    expected = 180 - np.degrees(np.arctan(figures["crossover_hz"] / 1e4) + np.arctan(figures["crossover_hz"] / 1e7))
    assert figures["margin_deg"] == pytest.approx(expected, abs=0.3)
    assert 50 < figures["margin_deg"] < 53


def test_phase_unwraps_past_minus_one_eighty():
    # three poles close together: the phase passes -180 before unity, a negative margin
    s = 1j * FREQS
    loop = 1000 / (1 + s / 1e5) ** 3
    assert supply.loop_figures(FREQS, loop)["margin_deg"] < 0


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        supply.loop_figures(FREQS, -two_pole_loop(1000, 1e4, 1e7))


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError, match="below unity"):
        supply.loop_figures(FREQS, two_pole_loop(0.5, 1e4, 1e7))


def test_loop_that_never_falls_to_unity_fails():
    with pytest.raises(MeasureError, match="does not reach unity"):
        supply.loop_figures(FREQS, np.full(FREQS.size, 100 + 0j))


def test_loop_crossing_twice_fails():
    loop = two_pole_loop(1000, 1e4, 1e7) * (1 + 1j * FREQS / 1e8) ** 3
    with pytest.raises(MeasureError, match="more than once"):
        supply.loop_figures(FREQS, loop)


def test_garbled_loop_fails():
    loop = two_pole_loop(1000, 1e4, 1e7)
    loop[40] = np.nan
    with pytest.raises(MeasureError):
        supply.loop_figures(FREQS, loop)
    with pytest.raises(MeasureError):
        supply.loop_figures(FREQS[::-1], loop)
    with pytest.raises(MeasureError):
        supply.loop_figures(FREQS[:-1], loop)


# settling

def exponential(tau, final=0.57, start=20e-9, stop=2e-6, points=20001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_exponential_settles_to_one_percent_in_four_point_six_time_constants():
    t, v = exponential(50e-9)
    assert supply.settling_time(t, v, 20e-9, 0.57) == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_overshoot_counts_until_the_last_exit():
    t = np.array([0, 1, 2, 3, 4, 5, 10], dtype=float)
    v = np.array([0, 1.2, 0.98, 1.05, 1.0, 1.0, 1.0])
    # leaves the band last between 3 (1.05) and 4 (1.0): crosses 1.01 at 3.8
    assert supply.settling_time(t, v, 0, 1.0) == near(3.8)


def test_already_settled_is_zero():
    t = np.linspace(0, 1, 11)
    assert supply.settling_time(t, np.full(11, 0.5), 0.2, 0.5) == 0


def test_wave_that_ends_outside_fails():
    t, v = exponential(50e-9)
    with pytest.raises(MeasureError, match="ends outside"):
        supply.settling_time(t, v, 20e-9, 0.6)


def test_wave_that_settles_at_the_very_end_fails():
    t, v = exponential(400e-9)
    with pytest.raises(MeasureError, match="too late"):
        supply.settling_time(t, v, 20e-9, 0.57)


def test_garbled_wave_fails():
    t, v = exponential(50e-9)
    v[100] = np.inf
    with pytest.raises(MeasureError):
        supply.settling_time(t, v, 20e-9, 0.57)
    with pytest.raises(MeasureError):
        supply.settling_time(t, v[:-1], 20e-9, 0.57)


# sweeps and spectra

def test_dc_slope_of_a_line():
    supply_v = np.arange(0.68, 0.7201, 0.005)
    assert supply.dc_slope(supply_v, 0.57 + 0.006 * (supply_v - 0.7), 0.7) == pytest.approx(0.006, rel=1e-6)


def test_dc_slope_needs_points_about_the_centre():
    supply_v = np.arange(0.68, 0.7201, 0.005)
    with pytest.raises(MeasureError, match="too few"):
        supply.dc_slope(supply_v, supply_v, 0.9)


def test_log_interpolation_is_exact_on_a_power_law():
    freqs = np.logspace(3, 9, 7)
    assert supply.at_frequency(freqs, 1e-3 * freqs, 3e6) == pytest.approx(3e3, rel=1e-9)


def test_interpolation_outside_the_sweep_or_of_a_zero_fails():
    freqs = np.logspace(3, 9, 7)
    with pytest.raises(MeasureError, match="outside"):
        supply.at_frequency(freqs, freqs, 1e10)
    values = np.ones(7)
    values[3] = 0
    with pytest.raises(MeasureError, match="positive"):
        supply.at_frequency(freqs, values, 1e6)


def test_frequency_slope_and_a_stopped_ring():
    assert supply.frequency_slope(4.99e9, 5.01e9, 0.01) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        supply.frequency_slope(0.0, 5.01e9, 0.01)


# band of the lock point

def test_band_estimate_on_a_linear_period():
    # periods 150 ps at code 0 to 276 ps at code 63, 2 ps a code: 200 ps at code 25
    assert supply.band_estimate({0: 1 / 150e-12, 63: 1 / 276e-12}, 5e9) == pytest.approx(25)


def test_band_estimate_extends_the_line_beyond_the_codes():
    freqs = {c: 1 / (150e-12 + 2e-12 * c) for c in (11, 12, 13, 14)}
    assert supply.band_estimate(freqs, 5e9) == pytest.approx(25)


def test_band_estimate_of_a_falling_period_fails():
    with pytest.raises(MeasureError, match="does not grow"):
        supply.band_estimate({0: 4e9, 63: 6e9}, 5e9)


def test_search_keeps_the_last_code_above_or_its_nearer_neighbour():
    freqs = {17: 5.204e9, 18: 5.097e9, 19: 5.007e9, 20: 4.884e9}
    assert supply.choose_band(freqs, 5e9) == 19
    freqs[19], freqs[20] = 5.09e9, 4.95e9
    assert supply.choose_band(freqs, 5e9) == 20


def test_codes_all_on_one_side_are_not_yet_a_bracket():
    assert supply.last_above({11: 5.61e9, 12: 5.44e9, 13: 5.30e9}, 5e9) is None
    assert supply.last_above({20: 4.9e9, 21: 4.8e9}, 5e9) is None
    assert supply.last_above({11: 5.61e9, 12: 5.44e9, 18: 5.1e9, 19: 4.99e9}, 5e9) == 18


def test_search_without_a_bracket_fails():
    with pytest.raises(MeasureError, match="bracket"):
        supply.choose_band({17: 5.2e9, 18: 5.1e9}, 5e9)
    with pytest.raises(MeasureError, match="bracket"):
        supply.choose_band({17: 4.9e9, 18: 4.8e9}, 5e9)
    with pytest.raises(MeasureError, match="bracket"):
        supply.choose_band({12: 5.2e9, 18: 4.9e9}, 5e9)
    with pytest.raises(MeasureError, match="fall"):
        supply.choose_band({17: 5.2e9, 18: 4.9e9, 19: 5.1e9, 20: 4.8e9}, 5e9)


# decks

DECK = """* a title
.include /somewhere/models.pm
.include ../spice/ring.sp
.param vdd=0.7 rscale=1.0 cscale=1.0 wire=1
.temp 25
.param supply_v=0.7
.param band0=1
vdd vdd 0 {supply_v}
.ic v(x.s1)=0
.option method=trap
.control
tran 1p 1n
.endc
.meas tran x avg v(a)
.end
"""


def test_deck_body_keeps_the_circuit_alone():
    body = supply.deck_body(DECK)
    assert body.splitlines() == [".param supply_v=0.7", ".param band0=1", "vdd vdd 0 {supply_v}", ".ic v(x.s1)=0"]


def test_deck_body_without_the_control_block_end_fails():
    with pytest.raises(MeasureError, match="no end"):
        supply.deck_body(DECK.replace(".endc\n", ""))


def test_set_params_replaces_each_name_once():
    text = supply.set_params(supply.deck_body(DECK), {"supply_v": 0.69, "band0": 0})
    assert ".param supply_v=0.69\n" in text and ".param band0=0\n" in text


def test_set_params_of_an_unknown_name_fails():
    with pytest.raises(MeasureError, match="0 times"):
        supply.set_params(DECK, {"vctrl_v": 0.3})


def test_the_bench_deck_defines_every_parameter_it_sets():
    body = supply.chain_body(0.7, 19, 0.285, 0.358, 0.315, 150e-6)
    assert ".param band4=1\n" in body and ".param band3=0\n" in body and ".param preload_a=0.00015\n" in body
    assert ".include" not in body and ".control" not in body and "rscale=" not in body


LDO = """.subckt other a b
r1 a b 1k
.ends other
.subckt ldo vdd vss pd vref vmid vbn vreg
rfb1 vreg fb {1.75k*rscale}
rfb2 fb fb2 {3.25k*rscale}
Npass vreg da vdd vdd pmos_lvt l=20n nfin=300
.ends ldo
"""


def test_open_loop_cell_feeds_the_divider_from_a_new_port():
    cell = supply.open_loop_cell(LDO)
    lines = cell.splitlines()
    assert lines[0] == ".subckt ldo_open vdd vss pd vref vmid vbn vreg top"
    assert "rfb1 top fb {1.75k*rscale}" in lines
    assert "Npass vreg da vdd vdd pmos_lvt l=20n nfin=300" in lines
    assert lines[-1] == ".ends ldo_open"


def test_open_loop_cell_without_the_divider_fails():
    with pytest.raises(MeasureError, match="rfb1"):
        supply.open_loop_cell(LDO.replace("rfb1 vreg", "rfb1 out"))
    with pytest.raises(MeasureError, match="no ldo"):
        supply.open_loop_cell(LDO.replace(".subckt ldo ", ".subckt reg "))
