import math

import numpy as np
import pytest

from mahclk import blocks, model
from mahclk.measure import MeasureError
from synthetic import near

VDD = 0.7
GRID = np.linspace(0.0, 2e-9, 20001)


def edges_wave(rises, width=20e-12, edge=2e-12, t=GRID):
    """Rail-to-rail pulses of one width rising at each of rises, on a common time grid."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + edge, rise + width, rise + width + edge]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(t[-1] + 1e-9)
    levels.append(0.0)
    return np.interp(t, times, levels)


def step_wave(at, rising=True, edge=2e-12, t=GRID):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(t, [0.0, at, at + edge, t[-1] + 1e-9], [low, low, high, high])


# tracker

def test_track_figures_of_a_known_transconductor():
    offsets = np.linspace(-0.03, 0.03, 7)
    currents = 2e-7 * (offsets - 0.004)
    levels = np.linspace(0.0, 0.7, 71)
    # full source current 10 nA up to 0.5 V, then falling to zero at 0.7 V: half at 0.6 V
    source = np.where(levels < 0.5, 10e-9, 10e-9 * (0.7 - levels) / 0.2)
    # full sink current 10 nA down to 0.2 V, then falling to zero at 0 V: half at 0.1 V
    sink = -np.where(levels > 0.2, 10e-9, 10e-9 * levels / 0.2)
    found = blocks.track_figures(offsets, currents, levels, source, sink, 0.4)
    assert found["gm_s"] == near(2e-7)
    assert found["offset_v"] == pytest.approx(0.004, abs=1e-12)
    assert found["vtrack_max_v"] == pytest.approx(0.6, abs=1e-9)
    assert found["vtrack_min_v"] == pytest.approx(0.1, abs=1e-9)
    assert found["vtrack_pre_v"] == 0.4


def test_track_figures_reject_a_swapped_sign_and_garbage():
    offsets = np.linspace(-0.03, 0.03, 7)
    levels = np.linspace(0.0, 0.7, 71)
    source = np.where(levels < 0.5, 10e-9, 10e-9 * (0.7 - levels) / 0.2)
    sink = -np.where(levels > 0.2, 10e-9, 10e-9 * levels / 0.2)
    with pytest.raises(MeasureError):
        blocks.track_figures(offsets, -2e-7 * offsets, levels, source, sink, 0.4)
    with pytest.raises(MeasureError):
        blocks.track_figures(offsets, np.full(7, math.nan), levels, source, sink, 0.4)
    with pytest.raises(MeasureError):
        blocks.track_figures(offsets, 2e-7 * offsets, levels, np.full(71, 10e-9), sink, 0.4)
    with pytest.raises(MeasureError):
        blocks.track_figures(offsets, 2e-7 * offsets, levels, sink, source, 0.4)


def test_ramp_capacitance():
    t = np.linspace(0, 3e-9, 3001)
    v = np.interp(t, [0, 1e-9, 2e-9, 3e-9], [0.395, 0.395, 0.405, 0.405])
    # the source delivers C·dv/dt into the capacitor (ngspice reads it negative) beside a 1 nA leak
    current = -(40e-12 * np.gradient(v, t) + 1e-9)
    assert blocks.ramp_capacitance(t, v, current, 1e-9, 2e-9) == pytest.approx(40e-12, rel=1e-3)
    assert blocks.ramp_capacitance(t, v, 2 * current, 1e-9, 2e-9) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.ramp_capacitance(t, v[::-1], current, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        blocks.ramp_capacitance(t, v, -current, 1e-9, 2e-9)


# filter preset

@pytest.mark.parametrize("first, last", [(0.245, 0.455), (0.455, 0.245)])
def test_settle_time_constant_either_way(first, last):
    t = np.linspace(0, 200e-9, 20001)
    v = np.where(t < 1e-9, first, last + (first - last) * np.exp(-(t - 1e-9) / 12e-9))
    assert blocks.settle_time_constant(t, v, 1e-9) == pytest.approx(12e-9, rel=1e-3)


def test_settle_time_constant_needs_a_settled_step():
    t = np.linspace(0, 200e-9, 20001)
    slow = np.where(t < 1e-9, 0.245, 0.455 - 0.21 * np.exp(-(t - 1e-9) / 100e-9))
    with pytest.raises(MeasureError):
        blocks.settle_time_constant(t, slow, 1e-9)
    with pytest.raises(MeasureError):
        blocks.settle_time_constant(t, np.full_like(t, 0.3), 1e-9)


# lock window

def window_result(late_delay, late_outlasts, early_delay, early_outlasts):
    ref, fb = 0.3e-9, 0.6e-9
    return {
        "time": GRID,
        "v(ref_late)": step_wave(ref), "v(fb_late)": step_wave(fb),
        "v(up_late)": edges_wave([ref], width=fb + late_outlasts - ref),
        "v(xpfd_late.refd)": step_wave(ref + late_delay),
        "v(fb_early)": step_wave(ref), "v(ref_early)": step_wave(fb),
        "v(dn_early)": edges_wave([ref], width=fb + early_outlasts - ref),
        "v(xpfd_early.fbd)": step_wave(ref + early_delay),
    }


def test_window_figures_of_known_edges():
    late, early = blocks.window_figures(window_result(200e-12, 50e-12, 190e-12, 60e-12), VDD)
    assert late == pytest.approx(150e-12, abs=0.05e-12)
    assert early == pytest.approx(130e-12, abs=0.05e-12)


def test_window_figures_reject_a_flag_that_cannot_set():
    with pytest.raises(MeasureError):
        blocks.window_figures(window_result(40e-12, 50e-12, 190e-12, 60e-12), VDD)
    result = window_result(200e-12, 50e-12, 190e-12, 60e-12)
    result["v(xpfd_early.fbd)"] = np.zeros_like(GRID)
    with pytest.raises(MeasureError):
        blocks.window_figures(result, VDD)


# divider delay

def test_launch_delays_trace_back_through_the_prescaler():
    ring = [0.1e-9 + 0.1e-9 * k for k in range(18)]
    q1 = [ring[k] + 30e-12 for k in (4, 12)]
    pre = [edge + 20e-12 for edge in q1]
    fb = [edge + 40e-12 for edge in pre]
    result = {"time": GRID, "v(ring)": edges_wave(ring, width=40e-12), "v(xpre.q1)": edges_wave(q1),
              "v(pre)": edges_wave(pre), "v(fb)": edges_wave(fb)}
    assert blocks.launch_delays(result, VDD) == pytest.approx([90e-12, 90e-12], abs=0.05e-12)


def test_launch_delays_need_an_fb_edge():
    result = {"time": GRID, "v(ring)": edges_wave([0.5e-9]), "v(xpre.q1)": edges_wave([0.6e-9]),
              "v(pre)": edges_wave([0.7e-9]), "v(fb)": np.zeros_like(GRID)}
    with pytest.raises(MeasureError):
        blocks.launch_delays(result, VDD)


# pump

class Sweep(dict):
    def __getitem__(self, key):
        return dict.__getitem__(self, key.lower())


def pump_sweep(up, down):
    return Sweep({f"i(vctrl{code})": np.array([-d, u]) for code, (u, d) in enumerate(zip(up, down))})


def test_pump_figures_per_code():
    up = [6e-6 * (8 + code) for code in range(16)]
    down = [5.9e-6 * (8 + code) for code in range(16)]
    found_up, found_down = blocks.pump_figures(pump_sweep(up, down), 16)
    assert found_up == pytest.approx(up, rel=1e-12)
    assert found_down == pytest.approx(down, rel=1e-12)


def test_pump_figures_reject_wrong_sign_order_and_length():
    up = [6e-6 * (8 + code) for code in range(16)]
    with pytest.raises(MeasureError):
        blocks.pump_figures(pump_sweep(up, [-x for x in up]), 16)
    with pytest.raises(MeasureError):
        blocks.pump_figures(pump_sweep(up[::-1], up), 16)
    sweep = pump_sweep(up, up)
    sweep["i(vctrl3)"] = np.array([1e-6])
    with pytest.raises(MeasureError):
        blocks.pump_figures(sweep, 16)


# bias presets

def test_presets_with_the_fourth_tap_either_side_of_vmid():
    above = blocks.check_presets([0.245, 0.35, 0.455, 0.385], 0.35, 0.42, VDD)
    assert (above["vgain_lo"], above["vgain_hi"]) == (0.35, 0.385)
    below = blocks.check_presets([0.245, 0.35, 0.455, 0.315], 0.35, 0.42, VDD)
    assert (below["vgain_lo"], below["vgain_hi"]) == (0.315, 0.35)
    assert above["vsel"] == [0.245, 0.35, 0.455, 0.385]


@pytest.mark.parametrize("vsel, vmid", [([0.455, 0.35, 0.245, 0.385], 0.35), ([0.245, 0.35, 0.455, 0.385], 0.3),
                                        ([0.245, math.nan, 0.455, 0.385], 0.35), ([0.245, 0.35, 0.8, 0.385], 0.35)])
def test_presets_reject_garbage(vsel, vmid):
    with pytest.raises(MeasureError):
        blocks.check_presets(vsel, vmid, 0.42, VDD)


# ring runs

RING = """* cells
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends inv
.subckt ring vdd vss vreg vctrl vtrack band5 band4 band3 band2 band1 band0 out outb
Nfoot vgnd vtrack vss vss nmos_lvt l=80n nfin=64 $ footer
cdec vgnd vss {1p*cscale}
Np1 s1 s3 vreg vreg pmos_lvt l=40n nfin=96
Nn1 s1 s3 vgnd vss nmos_lvt l=40n nfin=80
cbank1_0 s1 k1_0 {1f*cscale}
Nsw1_0 k1_0 band0 vss vss nmos_lvt l=20n nfin=2
Nop out s1 vdd vdd pmos_lvt l=20n nfin=5
.ends ring
"""


def test_ring_nodes_from_the_netlist():
    assert blocks.ring_nodes(RING) == ["vgnd", "s1", "s3", "k1_0"]
    with pytest.raises(MeasureError):
        blocks.ring_nodes(RING.replace("subckt ring", "subckt other"))
    with pytest.raises(MeasureError):
        blocks.ring_nodes(RING.replace("vgnd", "vlow"))


def test_ring_run_hangs_every_ring_from_the_rail():
    run = blocks.RingRun("test", [(0, 0.35, 0.4), (5, 0.3, 0.4)], [0.3, 0.3], 100e-12, 100e-12, (2, 4), ["vgnd"],
                         rail=0.57)
    body = run.body()
    assert body.count("vreg vreg 0 0.57\n") == 1
    assert [line.split()[:4] for line in body.splitlines() if line.startswith("xring")] == [
        ["xring0", "vdd", "0", "vreg"], ["xring1", "vdd", "0", "vreg"]]


def test_initial_state_lines():
    lines = blocks.initial_state(2, {"vgnd": 0.3, "s1": 0.65, "out": 0.7})
    assert lines == ".ic v(xring2.vgnd)=0.30000 v(xring2.s1)=0.65000 v(out2)=0.70000"
    assert blocks.initial_state(0, 0.315) == ".ic v(xring0.s1)=0 v(xring0.vgnd)=0.31500"


def test_ring_settled():
    assert blocks.ring_settled(np.cumsum([0] + [100e-12] * 4))
    assert not blocks.ring_settled(np.cumsum([0] + [100e-12 * (1 + 0.01 * k) for k in range(4)]))
    assert blocks.ring_settled(np.cumsum([0] + [100e-12 * (1 + 0.0001 * k) for k in range(4)]))
    with pytest.raises(MeasureError):
        blocks.ring_settled([0.0, 1e-10])


def test_ring_groups_keep_bands_apart():
    points = [(3, 0.3, 0.4), (1, 0.3, 0.4), (3, 0.4, 0.4), (3, 0.2, 0.4), (1, 0.4, 0.4)]
    periods = {(3, 0.3, 0.4): 2.0, (1, 0.3, 0.4): 1.0, (3, 0.4, 0.4): 1.5, (3, 0.2, 0.4): 3.0, (1, 0.4, 0.4): 0.9}
    groups = blocks.ring_groups(points, periods, 2)
    assert groups == [[(1, 0.4, 0.4), (1, 0.3, 0.4)], [(3, 0.4, 0.4), (3, 0.3, 0.4)], [(3, 0.2, 0.4)]]


def test_ring_readings_over_the_last_periods():
    run = blocks.RingRun("test", [(0, 0.35, 0.4)], [0.3], 100e-12, 100e-12, (2, 4), ["vgnd"])
    rises = [0.1e-9 + 90e-12 * k for k in range(4)] + [0.4e-9 + 100e-12 * k for k in range(1, 6)]
    run.result = {"time": GRID, "v(out0)": edges_wave(rises, width=40e-12), "v(xring0.vgnd)": np.full_like(GRID, 0.31)}
    (reading,), longest = run.readings(VDD)
    frequency, ground, settled = reading
    assert frequency == pytest.approx(10e9, rel=1e-6)
    assert ground == pytest.approx(0.31)
    assert settled
    run.cycles = 8
    (reading,), _ = run.readings(VDD)
    assert reading is None


# the bench's own steps

def test_search_band_on_a_monotonic_bank():
    freqs = {code: 8e9 - code * 0.06e9 for code in range(64)}
    # 6.0 GHz lies between codes 33 (6.02) and 34 (5.96): the nearer is 33
    assert model.search_band(freqs.get, 6.0e9) == 33
    assert model.search_band(freqs.get, 5.985e9) == 34
    assert model.search_band(freqs.get, 9e9) == 0
    assert model.search_band(freqs.get, 1e9) == 63


def test_search_band_follows_the_controller_on_a_kinked_bank():
    # the straight bank lands on 32 (6.08 GHz); with 32 raised to 6.2 GHz the search keeps bit 5,
    # never returns below 32, and takes 33 (6.02 GHz) as the nearer of 32 and 33
    freqs = {code: 8e9 - code * 0.06e9 for code in range(64)}
    assert model.search_band(freqs.get, 6.1e9) == 32
    freqs[32] = 6.2e9
    assert model.search_band(freqs.get, 6.1e9) == 33


def test_bank_table_from_band_zero_and_single_bits():
    volts = [0.25, 0.35]
    table = {(0, v, 0.4): 1 / 100e-12 for v in volts}
    table.update({(1 << bit, v, 0.4): 1 / (100e-12 + (bit + 1) * 1e-12) for bit in range(6) for v in volts})
    bank = model.bank_table(table, volts, 0.4)
    assert bank["period0_s"] == pytest.approx([100e-12, 100e-12])
    assert bank["period_bit_s"][3] == pytest.approx([4e-12, 4e-12], rel=1e-9)
    table[(4, 0.25, 0.4)] = 1 / 99e-12
    with pytest.raises(MeasureError):
        model.bank_table(table, volts, 0.4)


def sweep_table(levels, freq, gain):
    table = {}
    for level in levels:
        for d in (-0.02, 0.0, 0.02):
            table[(20, round(0.35 + d, 5), level)] = None if freq(level) is None else freq(level) + gain(level) * d
    return table


def test_track_sweep_and_reach():
    levels = [0.2, 0.3, 0.38, 0.4, 0.42, 0.5, 0.6]
    table = sweep_table(levels, lambda v: 5e9 * (1 + 3 * (v - 0.4)), lambda v: 2e9 * (1 + 2 * (v - 0.4)))
    # the levels next to the preset ran at VMID alone
    for level in (0.38, 0.42):
        del table[(20, 0.33, level)], table[(20, 0.37, level)]
    sweep = model.track_sweep(table, 20, 0.35, levels, 0.4)
    assert sweep["vtrack_v"] == levels
    assert sweep["ratio"] == pytest.approx([1 + 3 * (v - 0.4) for v in levels])
    # fine gain over frequency, relative to the preset's
    gained = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert sweep["kv_vtrack_v"] == gained
    assert sweep["kv_ratio"] == pytest.approx([(1 + 2 * (v - 0.4)) / (1 + 3 * (v - 0.4)) for v in gained])
    reach = model.track_reach(sweep, 0.4, (0.0, 0.7))
    assert reach["min"] == pytest.approx((0.4 - 0.42 / 3, 0.58))
    assert reach["max"] == pytest.approx((0.6, 1.6))


def test_track_reach_held_by_the_tracker_and_a_stopped_ring():
    levels = [0.2, 0.3, 0.38, 0.4, 0.42, 0.5, 0.6]
    table = sweep_table(levels, lambda v: None if v < 0.25 else 5e9 * (1 + 1.5 * (v - 0.4)), lambda v: 2e9)
    sweep = model.track_sweep(table, 20, 0.35, levels, 0.4)
    assert sweep["vtrack_v"] == levels[1:]
    reach = model.track_reach(sweep, 0.4, (0.32, 0.55))
    assert reach["min"] == pytest.approx((0.32, 1 - 1.5 * 0.08))
    assert reach["max"] == pytest.approx((0.55, 1 + 1.5 * 0.15))


def test_track_sweep_rejects_a_falling_ring_and_a_missing_preset():
    levels = [0.3, 0.38, 0.4, 0.42, 0.5]
    falling = model.track_sweep(sweep_table(levels, lambda v: 5e9 * (1 - (v - 0.4)), lambda v: 2e9), 20, 0.35,
                                levels, 0.4)
    with pytest.raises(MeasureError):
        model.track_reach(falling, 0.4, (0.0, 0.7))
    table = sweep_table(levels, lambda v: None if v == 0.4 else 5e9, lambda v: 2e9)
    with pytest.raises(MeasureError):
        model.track_sweep(table, 20, 0.35, levels, 0.4)


def test_curve_volts_about_vmid():
    volts = model.curve_volts(0.35, [0.35000004, 0.385])
    assert len(volts) == 12
    assert volts[0] == pytest.approx(0.25) and volts[-1] == pytest.approx(0.45)
    assert 0.385 in volts


def test_preset_body_of_one_code():
    body = blocks.preset_body(0.7, [2])
    assert "vsel1_2 sel1_2 0 0.7" in body and "vsel0_2 sel0_2 0 0" in body
    assert body.count(" bias\n") == 1
    assert "xbias0" not in body and "xbias3" not in body


def test_preset_body_of_every_code():
    body = blocks.preset_body(0.7)
    assert [f"xbias{code}" in body for code in range(4)] == [True] * 4
    assert "vsel1_1 sel1_1 0 0\n" in body and "vsel0_1 sel0_1 0 0.7" in body


# divider delay run repeated with the tighter tolerance

def fixed_rail(corner, workdir, vdd=None):
    return 0.57


def test_divider_delay_repeats_a_stopped_run_with_the_tighter_tolerance(tmp_path, monkeypatch):
    from mahclk import spice
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold\n.param vdd=0.735\n")
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    corner = spice.Corner("ff_cold", "ff", 0.735, -40.0, 0.8, 0.8, 1.0, 0.012, header, cells, tmp_path)
    runs = []

    class Result(dict):
        cpu_s = 2.0

    def run(text, name, folder):
        runs.append((text, name))
        if len(runs) == 1:
            (folder / name).mkdir(parents=True)
            (folder / name / "ngspice.log").write_text("Total analysis time (seconds) = 3.5\n")
            raise spice.SimulationError("ngspice log shows 'Timestep too small': ...")
        return Result()

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "rail", fixed_rail)
    monkeypatch.setattr(blocks, "launch_delays", lambda result, vdd: [60e-12])
    delays, cpu = blocks.divider_delay(corner, 5, 0.35, 0.36, 8, 6e9, 0.1)
    assert delays == [60e-12] and cpu == near(5.5)
    assert "vreg vreg 0 0.57" in runs[0][0].splitlines()
    assert [name for _, name in runs] == ["divider", "divider_tolerant"]
    assert blocks.TOLERANCES not in runs[0][0]
    first, second = runs[1][0].splitlines()[:2]
    assert first == runs[0][0].splitlines()[0] and second == blocks.TOLERANCES


def test_divider_delay_raises_other_failures(tmp_path, monkeypatch):
    from mahclk import spice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, cells, tmp_path)

    def run(text, name, folder):
        raise spice.SimulationError("ngspice log shows 'singular matrix'")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "rail", fixed_rail)
    with pytest.raises(spice.SimulationError):
        blocks.divider_delay(corner, 5, 0.35, 0.36, 8, 6e9, 0.1)


# runs side by side

def ring_corner(tmp_path):
    from mahclk import spice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells = tmp_path / "cells.sp"
    cells.write_text(RING)
    return spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, cells, tmp_path)


def test_ring_runs_of_one_measurement_go_side_by_side(tmp_path, monkeypatch):
    import threading
    from mahclk import spice
    together = threading.Barrier(3, timeout=10)
    names = []

    class Result(dict):
        cpu_s = 2.5

    def run(text, name, folder):
        names.append(name)
        together.wait()
        return Result()

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "rail", fixed_rail)
    monkeypatch.setattr(blocks.RingRun, "deck", lambda self, corner: "")
    monkeypatch.setattr(blocks.RingRun, "readings",
                        lambda self, vdd: ([(4e9 + point[0] * 1e8, 0.3, True) for point in self.points], 250e-12))
    monkeypatch.setattr(blocks.RingRun, "final_state", lambda self, index: {"vgnd": 0.3 + self.points[index][0]})
    points = [(band, 0.35, 0.4) for band in (1, 2, 3)]
    rings = blocks.Rings(ring_corner(tmp_path))
    table, charge = rings.measure(points, folder="bank")
    assert sorted(names) == ["bank_0_try1", "bank_1_try1", "bank_2_try1"]
    assert table == {point: 4e9 + point[0] * 1e8 for point in points} and charge is None
    assert rings.runs == 3 and rings.cpu == near(7.5)
    assert rings.seed((2, 0.36, 0.4)) == {"vgnd": 2.3}


def test_a_ring_run_repeats_on_its_own(tmp_path, monkeypatch):
    from mahclk import spice
    names = []

    class Result(dict):
        cpu_s = 1.0

    def run(text, name, folder):
        names.append(name)
        return Result()

    # repeats that each band's run asks for
    repeats = {1: 1, 2: 0}

    def again(self, run):
        band = run.points[0][0]
        repeats[band] -= 1
        return repeats[band] >= 0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "rail", fixed_rail)
    monkeypatch.setattr(blocks.RingRun, "deck", lambda self, corner: "")
    monkeypatch.setattr(blocks.RingRun, "readings", lambda self, vdd: ([(4e9, 0.3, True)], 250e-12))
    monkeypatch.setattr(blocks.RingRun, "final_state", lambda self, index: {"vgnd": 0.3})
    monkeypatch.setattr(blocks.Rings, "_again", again)
    rings = blocks.Rings(ring_corner(tmp_path))
    rings.measure([(1, 0.35, 0.4), (2, 0.35, 0.4)], folder="search0")
    assert sorted(names) == ["search0_0_try1", "search0_0_try2", "search0_1_try1"]
    assert rings.runs == 3 and rings.cpu == near(3.0)

    repeats[1] = 5
    with pytest.raises(MeasureError):
        rings.measure([(1, 0.36, 0.4)], folder="search1")
    assert rings.runs == 3 + blocks.RING_RETRIES


def test_tracker_sweep_sides_apart_only_beyond_a_step_of_the_preset():
    steps = {(0.5, 0.2): 0.3, (0.5, 0.6): 0.5, (1.0, 0.2): 0.2, (1.0, 0.6): 0.6}
    assert model.track_sides(steps, 0.4) == [[(0.5, 0.2), (1.0, 0.2)], [(0.5, 0.6), (1.0, 0.6)]]
    near_preset = {**steps, (0.5, 0.6): 0.41}
    assert model.track_sides(near_preset, 0.4) == [list(steps)]
    assert model.track_sides({(0.5, 0.2): 0.3, (1.0, 0.2): 0.2}, 0.4) == [[(0.5, 0.2), (1.0, 0.2)]]
