import copy
import json

import pytest

from mahclk import logic, loop, plant
from mahclk.plant import Controls, Plant

REF = 250e6
T = 1 / REF
VMID = 0.35
WINDOW = 120e-12


def synthetic(ring_hz=6e9, bits=(1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 32e-12)):
    """Parameters whose ring runs at ring_hz in band 0 at every vctrl, each band bit adding its
    own period, with no divider delay."""
    volts = [0.0, VMID, 0.7]
    return {
        "corner": "test", "vdd": 0.7, "temp": 25.0, "ref_hz": REF,
        "presets_v": {"vlo": 0.245, "vmid": VMID, "vhi": 0.455, "vgain_lo": VMID, "vgain_hi": 0.4025},
        "r1_ohm": 5e3, "c1_f": 17e-12, "c2_f": 0.85e-12, "ring_cap_f": 0.0, "ring_leak_a": 100e-9,
        "pump_up_a": [10e-6 * (8 + code) for code in range(16)],
        "pump_dn_a": [10e-6 * (8 + code) for code in range(16)],
        "divider_delay_s": 0.0, "window_s": WINDOW,
        "track": {"gm_s": 1e-6, "cap_f": 40e-12, "vtrack_pre_v": 0.42, "vtrack_min_v": 0.3,
                  "vtrack_max_v": 0.6, "slope_hz_per_v": 20e9},
        "bands": {}, "modes": {},
        "bank": {"vctrl_v": volts, "period0_s": [1 / ring_hz] * 3, "period_bit_s": [[bit] * 3 for bit in bits]},
    }


def make(tmp_path, data=None, corner="tt"):
    data = dict(data or synthetic(), corner=corner)
    (tmp_path / f"{corner}.json").write_text(json.dumps(data))
    return plant.load(corner, tmp_path)


def run(plant_, controls, cycles, **counter):
    events = []
    for _ in range(cycles):
        events += plant_.cycle(controls, **counter)
    return events


def free(tmp_path, ring_hz=6e9, swallow=8):
    """A plant with the pump off and vctrl at VMID."""
    plant_ = Plant(make(tmp_path, synthetic(ring_hz)))
    return plant_, Controls(band=0, swallow=swallow, force=False)


def rises(events):
    return [time for time, name, value in events if name == "fb" and value == 1]


# ring

def test_bench_scale_offset_and_fixed_frequency(tmp_path):
    params = make(tmp_path)
    assert params.ring(0, VMID) == pytest.approx(6e9)
    assert params.ring(5, VMID) == pytest.approx(1 / (1 / 6e9 + 5e-12))
    assert params.ring(32, VMID) == pytest.approx(1 / (1 / 6e9 + 32e-12))
    params.scale = 0.5
    params.offset_hz = 1e8
    assert params.ring(0, VMID) == pytest.approx(3.1e9)
    params.fixed_hz = 2e9
    assert params.ring(17, 0.1) == pytest.approx(2e9)


# calibration counter

def count(tmp_path, ring_hz, cycles, swallow=8):
    plant_, controls = free(tmp_path, ring_hz, swallow)
    run(plant_, controls, 2, cnt_clr=True)
    events = run(plant_, controls, cycles, cnt_en=True)
    assert [value for _, name, value in events if name == "cnt"] == [None]
    events = run(plant_, controls, 1)
    return [value for _, name, value in events if name == "cnt"]


def test_counter_counts_eight_pulses_per_fb_cycle(tmp_path):
    assert count(tmp_path, 6e9, 32) == [pytest.approx(256, abs=1)]
    assert count(tmp_path, 6.3e9, 32) == [pytest.approx(268.8, abs=1)]
    assert count(tmp_path, 4e9, 32, swallow=0) == [pytest.approx(256, abs=1)]
    assert count(tmp_path, 3e9, 256) == [pytest.approx(1024, abs=1)]


def test_counter_wraps_at_twelve_bits(tmp_path):
    assert count(tmp_path, 6e9, 520) == [pytest.approx(8 * 520 % 4096, abs=1)]


def test_counter_is_cleared(tmp_path):
    plant_, controls = free(tmp_path)
    run(plant_, controls, 4, cnt_en=True)
    events = run(plant_, controls, 1, cnt_clr=True)
    assert [value for _, name, value in events if name == "cnt"] == [0]


# fb clock

def test_fb_period_is_m_ring_periods(tmp_path):
    plant_, controls = free(tmp_path, 5e9, swallow=4)
    events = run(plant_, controls, 12)
    edges = rises(events)
    gaps = [b - a for a, b in zip(edges, edges[1:])]
    assert len(gaps) >= 10
    assert all(gap == pytest.approx(20 / 5e9, rel=1e-6) for gap in gaps)
    falls = [time for time, name, value in events if name == "fb" and value == 0]
    highs = [fall - max(rise for rise in edges if rise < fall) for fall in falls if fall > edges[0]]
    assert len(highs) >= 10
    assert all(high == pytest.approx(10 / 5e9, rel=1e-6) for high in highs)


def test_fb_at_half_the_reference_skips_every_other_cycle(tmp_path):
    plant_, controls = free(tmp_path, 3e9)
    per_cycle = [len(rises(plant_.cycle(controls))) for _ in range(8)]
    assert sorted(set(per_cycle)) == [0, 1]
    assert sum(per_cycle) == 4


# lock-window flags

def flags(tmp_path, error):
    plant_, controls = free(tmp_path)
    plant_.place(controls, error)
    events = run(plant_, controls, 3)
    return {name: value for _, name, value in events if name in ("early", "late")}


@pytest.mark.parametrize("error, early, late", [
    (200e-12, 0, 1),
    (80e-12, 0, 0),
    (-200e-12, 1, 0),
    (-80e-12, 0, 0),
])
def test_flags_mark_errors_beyond_the_window(tmp_path, error, early, late):
    assert flags(tmp_path, error) == {"early": early, "late": late}


def test_flags_are_set_by_the_middle_of_the_cycle(tmp_path):
    plant_, controls = free(tmp_path)
    plant_.place(controls, 300e-12)
    start = plant_.time
    times = [time for time, name, _ in plant_.cycle(controls) if name == "late"]
    assert times == [pytest.approx(start + T / 2)]


def test_place_sets_the_error(tmp_path):
    plant_, controls = free(tmp_path)
    plant_.place(controls, 300e-12)
    run(plant_, controls, 2)
    assert plant_.errors[-1][1] == pytest.approx(300e-12, abs=1e-12)


# bench actions

def test_advance_moves_fb_earlier(tmp_path):
    plant_, controls = free(tmp_path)
    plant_.place(controls, 500e-12)
    run(plant_, controls, 2)
    plant_.advance(controls, 0.4e-9)
    run(plant_, controls, 2)
    assert plant_.errors[-1][1] == pytest.approx(100e-12, abs=1e-12)


def test_advance_past_the_next_edge_raises(tmp_path):
    plant_, controls = free(tmp_path)
    plant_.place(controls, 500e-12)
    with pytest.raises(ValueError):
        plant_.advance(controls, 0.6e-9)


def test_slip_drops_one_fb_edge(tmp_path):
    plant_, controls = free(tmp_path)
    plant_.place(controls, 500e-12)
    run(plant_, controls, 2)
    plant_.slip(controls)
    per_cycle = [len(rises(plant_.cycle(controls))) for _ in range(3)]
    assert per_cycle == [0, 1, 1]


def test_hold_keeps_vctrl_with_the_pump_on(tmp_path):
    plant_, controls = free(tmp_path)
    controls.pump_en = True
    plant_.place(controls, 1e-9)
    plant_.hold()
    before = plant_.vctrl
    run(plant_, controls, 5)
    assert plant_.vctrl == before
    plant_.hold(False)
    run(plant_, controls, 1)
    assert plant_.vctrl > before


# parameters

@pytest.mark.parametrize("change", [
    lambda d: d.pop("ref_hz"),
    lambda d: d.update(vdd=float("nan")),
    lambda d: d.update(pump_up_a=d["pump_up_a"][:15]),
    lambda d: d["presets_v"].update(vlo=0.5),
    lambda d: d["bank"].update(period_bit_s=d["bank"]["period_bit_s"][:5]),
    lambda d: d.update(bands={"64": {"vctrl_v": [0.3, 0.4], "freq_hz": [5e9, 5.1e9]}}),
    lambda d: d.update(modes={"25": {"band": 3, "vctrl_v": [0.3, 0.4], "freq_hz": [5e9, 5.1e9]}}),
])
def test_garbled_parameters_raise(tmp_path, change):
    data = copy.deepcopy(synthetic())
    change(data)
    with pytest.raises(loop.ParamError):
        make(tmp_path, data)


def test_load_rejects_missing_unreadable_and_mislabelled_files(tmp_path):
    with pytest.raises(loop.ParamError):
        plant.load("tt", tmp_path)
    (tmp_path / "tt.json").write_text("{not json")
    with pytest.raises(loop.ParamError):
        plant.load("tt", tmp_path)
    (tmp_path / "tt.json").write_text(json.dumps(synthetic() | {"corner": "ss_hot"}))
    with pytest.raises(loop.ParamError):
        plant.load("tt", tmp_path)


@pytest.mark.parametrize("corner", plant.CORNERS)
def test_committed_parameters_load(corner):
    params = plant.load(corner)
    assert params.corner == corner
    vmid = params.presets["vmid"]
    assert params.ring(0, vmid) > params.ring(63, vmid)


# logic bench results

JUNIT = """<testsuites><testsuite>
<testcase name="reset_fb_stopped"/>
<testcase name="cycle_slip"><failure message="no lock after the slip"/></testcase>
</testsuite></testsuites>"""


def test_verdicts_from_junit(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    assert logic.read_verdicts([path]) == {"reset_fb_stopped": (True, ""),
                                           "cycle_slip": (False, "no lock after the slip")}


def test_verdicts_need_a_file_with_cases(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_verdicts([tmp_path / "missing.xml"])
    (tmp_path / "empty.xml").write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(logic.BenchError):
        logic.read_verdicts([tmp_path / "empty.xml"])


def test_garbled_records_raise(tmp_path):
    (tmp_path / "cases.jsonl").write_text('{"case": "cycle_slip", "passed": tru')
    with pytest.raises(json.JSONDecodeError):
        logic.read_records([tmp_path / "cases.jsonl"])


def record(passed, note=""):
    return {"passed": passed, "note": note, "figures": {}}


def test_a_case_passes_only_when_both_agree():
    everything = {case: (True, "") for case in logic.CASES}
    records = {case: record(True) for case in logic.CASES}
    assert all(passed for passed, _ in logic.judge(everything, records).values())

    results = logic.judge({**everything, "cycle_slip": (False, "timed out")}, records)
    assert results["cycle_slip"] == (False, "timed out")
    results = logic.judge(everything, {**records, "fb_alias": record(False, "ref_lost")})
    assert results["fb_alias"] == (False, "ref_lost")
    assert sum(not passed for passed, _ in results.values()) == 1


def test_a_missing_case_fails():
    everything = {case: (True, "") for case in logic.CASES}
    records = {case: record(True) for case in logic.CASES if case != "reference_stop"}
    assert logic.judge(everything, records)["reference_stop"][0] is False
    del everything["fb_alias"]
    assert logic.judge(everything, records)["fb_alias"] == (False, "did not run")


def test_place_while_fb_is_high_keeps_a_rising_edge(tmp_path):
    plant_, controls = free(tmp_path, 4e9)
    level = 0
    for _ in range(12):
        for _, name, value in plant_.cycle(controls):
            if name == "fb":
                level = value
        if level:
            break
    assert level == 1
    plant_.place(controls, 500e-12)
    start = plant_.time
    fb = [(time - start, value) for time, name, value in plant_.cycle(controls) if name == "fb"]
    assert fb[:2] == [(0.0, 0), (pytest.approx(500e-12, abs=1e-15), 1)]
