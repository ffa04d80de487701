import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from mahclk import measure, spice
from mahclk.spice import SimulationError

CASES = Path(__file__).parent / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def case(name):
    return (CASES / name).read_text()


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def with_line(text, line):
    lines = text.splitlines()
    lines.insert(len(lines) // 2, line)
    return "\n".join(lines) + "\n"


# log check

def test_clean_log_passes():
    text = case("ngspice_clean.log")
    assert "Warning: singular matrix" in text
    spice.check_log(text, 0)


def test_nonzero_exit_fails():
    with pytest.raises(SimulationError, match="exited with 1"):
        spice.check_log(case("ngspice_clean.log"), 1)


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1.73625e-09, timestep = 1.25e-22: trouble with node "x1.n2"',
    "tran simulation(s) aborted",
    "Error: measure  tdelay  when(WHEN) : out of interval",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error on line 3 or its substitute:",
    "Error: no such vector v(out)",
    "Error: unknown subckt: xdut vdd 0 in out inverter",
    "wrdat: no such command available in ngspice",
])
def test_failure_line_fails(line):
    with pytest.raises(SimulationError):
        spice.check_log(with_line(case("ngspice_clean.log"), line), 0)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check nodes out and vsupply#branch",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting source stepping",
])
def test_recovered_warning_passes(line):
    spice.check_log(with_line(case("ngspice_clean.log"), line), 0)


@pytest.mark.parametrize("name", [
    "ngspice_op_failed.log",
    "ngspice_tran_timestep.log",
    "ngspice_failed_measure.log",
    "ngspice_unknown_command.log",
])
def test_failed_run_logs_fail(name):
    with pytest.raises(SimulationError):
        spice.check_log(case(name), 0)


def test_rusage_figures():
    assert spice.rusage_figures(case("ngspice_clean.log")) == (0.938518, 4056)


# data columns

def test_read_columns_good():
    data = spice.read_columns(CASES / "columns_good.txt")
    assert list(data) == ["time", "v(out)", "i(vsupply)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2.5e-12, 4e-12])
    np.testing.assert_array_equal(data["v(out)"], [0.7, 0.6999, 0.35, 1e-3])
    np.testing.assert_array_equal(data["i(vsupply)"], [-1.25e-9, -2e-6, -4e-5, -1.5e-6])


def test_read_columns_names_ignore_case():
    data = spice.read_columns(CASES / "columns_upper_case.txt")
    result = spice.Result("upper", data, "", 0.0, 2)
    np.testing.assert_array_equal(result["V(OUT)"], [0.7, 0.6999])
    np.testing.assert_array_equal(result["time"], [0.0, 1e-12])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        spice.read_columns(tmp_path / "data.txt")


@pytest.mark.parametrize("name", [
    "columns_empty.txt",
    "columns_header_only.txt",
    "columns_bad_number.txt",
    "columns_short_row.txt",
    "columns_extra_column.txt",
    "columns_nan.txt",
])
def test_read_columns_rejects_bad_file(name):
    assert (CASES / name).is_file()
    with pytest.raises(SimulationError):
        spice.read_columns(CASES / name)


# mismatch and seed

def test_mismatch_netlist_draws_on_transistors():
    result = spice.mismatch_netlist(case("mismatch_input.sp"))
    assert result == case("mismatch_expected.sp")
    assert result.count("delvtrand={agauss(0,vth_sigma,1)}") == 8


def test_mismatch_netlist_leaves_other_lines():
    before = case("mismatch_input.sp").splitlines()
    after = spice.mismatch_netlist(case("mismatch_input.sp")).splitlines()
    assert len(after) == len(before)
    for old, new in zip(before, after):
        if old.lstrip()[:1] not in ("N", "n"):
            assert new == old


def test_mismatch_netlist_draws_once():
    once = spice.mismatch_netlist(case("mismatch_input.sp"))
    assert spice.mismatch_netlist(once) == once


def test_header_with_seed_replaces_seed():
    header = case("header.sp")
    result = spice.header_with_seed(header, 7)
    assert [line for line in result.splitlines() if "seed" in line.lower()] == [".option seed=7 reltol=1e-4"]
    kept = [line for line in header.splitlines() if "seed" not in line]
    assert [line for line in result.splitlines() if "seed" not in line] == kept


@pytest.mark.parametrize("line, expected", [
    (".option seed=1", ".option seed=12"),
    (".OPTION SEED=3 RELTOL=1e-3 abstol=1e-12", ".option seed=12 RELTOL=1e-3 abstol=1e-12"),
])
def test_header_with_seed_keeps_options(line, expected):
    header = f".include models.pm\n{line}\n.temp 25\n"
    result = spice.header_with_seed(header, 12).splitlines()
    assert result == [".include models.pm", expected, ".temp 25"]


def test_header_with_seed_adds_missing_seed():
    result = spice.header_with_seed(".include models.pm\n.temp 25\n", 4).splitlines()
    assert result == [".include models.pm", ".option seed=4", ".temp 25"]


# corner from the environment

def test_corner_from_env(monkeypatch, tmp_path):
    values = {
        "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
        "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_WIRE": "1", "SIGNOFF_VTH_SIGMA": "0.012",
        "SIGNOFF_HEADER": str(tmp_path / "header.sp"), "SIGNOFF_NETLIST": str(tmp_path / "cells.sp"),
        "SIGNOFF_DIR": str(tmp_path),
    }
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    corner = spice.Corner.from_env()
    assert (corner.name, corner.vdd, corner.temp, corner.rscale) == ("ss_hot", 0.665, 125.0, 1.2)
    assert corner.netlist == tmp_path / "cells.sp"

    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spice.Corner.from_env()


# runs on ngspice

def ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def plain_deck(control):
    lines = [
        "* divider", "vin in 0 1", "rtop in a 1k", "rbottom a 0 1k",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        *control, "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def test_run_reads_good_deck(tmp_path):
    ngspice_present()
    result = spice.run(plain_deck(["tran 10p 1n", "wrdata data.txt v(a)"]), "good", tmp_path)
    np.testing.assert_allclose(result["v(a)"], 0.5, rtol=1e-9)
    assert result["time"][-1] == near(1e-9)


@pytest.mark.parametrize("control", [
    ["tran 10p 1n", "optoin numdgt=6", "wrdata data.txt v(a)"],
    ["tran 10p 1n", "meas tran tcross when v(a)=5 rise=1", "wrdata data.txt v(a)"],
    ["tran 10p 1n", "wrdata data.txt v(a) v(nowhere)"],
])
def test_run_fails_on_log_with_exit_zero(tmp_path, control):
    ngspice_present()
    with pytest.raises(SimulationError):
        spice.run(plain_deck(control), "bad", tmp_path)


def test_run_fails_on_failed_operating_point(tmp_path):
    ngspice_present()
    deck = plain_deck(["op", "wrdata data.txt v(a)"]).replace("rbottom a 0 1k", "vshort a 0 2")
    with pytest.raises(SimulationError):
        spice.run(deck, "short", tmp_path)


def test_run_ignores_stale_data(tmp_path):
    ngspice_present()
    folder = tmp_path / "stale"
    folder.mkdir()
    shutil.copy(CASES / "columns_good.txt", folder / "data.txt")
    with pytest.raises(SimulationError, match="not written"):
        spice.run(plain_deck(["op"]), "stale", tmp_path)


PAIR = """vsupply vdd 0 {vdd}
vsource src 0 pulse(0 {vdd} 200p 20p 20p 480p 1n)
xdrive vdd 0 src in inverter
xfirst vdd 0 in mid inverter
xsecond vdd 0 mid out inverter
xload vdd 0 out load inverter
cload load 0 {2f*cscale}
"""


def kit_corner(folder):
    ngspice_present()
    models = PDK / "models/ngspice/7nm_TT.pm"
    assert models.is_file(), f"ASAP7 models missing: {models}"
    assert spice.OSDI.is_file(), f"BSIM-CMG model missing: {spice.OSDI}"
    header = folder / "header.sp"
    header.write_text(f".include {models}\n.option seed=1\n.temp 25\n"
                      ".param vdd=0.7 rscale=1 cscale=1 wire=1 vth_sigma=0.012\n")
    return spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 0.012, header, CASES / "inverter.sp", folder)


def pair_delays(result):
    t = result["time"]
    rise = measure.phase_error(t, result["v(in)"], result["v(out)"], 0.35, start=0.5e-9)
    falls = [measure.crossings(t, result[name], 0.35, "fall", start=0.5e-9) for name in ("v(in)", "v(out)")]
    fall = float(np.mean(measure.edge_offsets(*falls)))
    return rise, fall


def test_inverter_pair_on_kit(tmp_path):
    corner = kit_corner(tmp_path)
    runs = {}
    for seed in (None, 1, 2):
        text = spice.deck("inverter pair", corner, PAIR, analysis="tran 1p 4n",
                          vectors=["v(in)", "v(out)", "i(vsupply)"], seed=seed)
        runs[seed] = spice.run(text, f"seed_{seed}", tmp_path)

    nominal = runs[None]
    t = nominal["time"]
    assert nominal.steps > 1000 and nominal.cpu_s > 0
    assert measure.frequency(t, nominal["v(out)"], 0.35, start=0.5e-9) == near(1e9, 1e-3)
    rise, fall = pair_delays(nominal)
    assert 2e-12 < rise < 15e-12
    assert 2e-12 < fall < 15e-12

    # the load capacitor alone draws C * vdd^2 * f
    power = measure.average_power(t, nominal["i(vsupply)"], 0.7, 1e-9, 4e-9)
    floor = 2e-15 * 0.7 ** 2 * 1e9
    assert floor < power < 4 * floor

    # every seed must move the delays, a little
    shifted = {seed: pair_delays(runs[seed]) for seed in (1, 2)}
    for seed_rise, seed_fall in shifted.values():
        shift = abs(seed_rise - rise) + abs(seed_fall - fall)
        assert 5e-15 < shift < 0.1 * (rise + fall)
    assert shifted[1] != shifted[2]


# operating points

def test_read_node_voltages_keeps_nodes():
    voltages = spice.read_node_voltages(CASES / "op_good.txt")
    assert voltages == {"a": near(0.35), "vdd": near(0.7), "xinv.mid": near(0.125)}


@pytest.mark.parametrize("name", ["op_bad_line.txt", "op_nan.txt", "op_bad_number.txt", "op_no_nodes.txt",
                                  "op_missing.txt"])
def test_read_node_voltages_rejects_bad_file(name):
    with pytest.raises(SimulationError):
        spice.read_node_voltages(CASES / name)


def test_run_op_reads_a_divider(tmp_path):
    corner = kit_corner(tmp_path)
    body = "vsupply vdd 0 {vdd}\nrtop vdd a 3k\nrbottom a 0 1k\n"
    voltages = spice.run_op(spice.op_deck("divider", corner, body), "op", tmp_path)
    assert voltages["a"] == near(0.175, 1e-6)
    assert voltages["vdd"] == near(0.7, 1e-6)
    assert not any("#" in name for name in voltages)


def test_run_op_fails_on_failed_operating_point(tmp_path):
    corner = kit_corner(tmp_path)
    body = "vsupply vdd 0 {vdd}\nvshort vdd 0 0.5\n"
    with pytest.raises(SimulationError):
        spice.run_op(spice.op_deck("short", corner, body), "short", tmp_path)


@pytest.mark.parametrize("cores, asked, expected", [
    (8, None, 8), (2, None, 2), (8, "3", 3), (8, "100", 8), (8, "0", 1)])
def test_workers_are_the_cores_or_the_count_asked(monkeypatch, cores, asked, expected):
    monkeypatch.setattr(spice.os, "cpu_count", lambda: cores)
    if asked is None:
        monkeypatch.delenv("MAHCLK_WORKERS", raising=False)
    else:
        monkeypatch.setenv("MAHCLK_WORKERS", asked)
    assert spice.workers() == expected


def test_core_hands_out_each_core_once(tmp_path):
    import threading
    taken = threading.Event()
    with spice.core(tmp_path, 2) as first, spice.core(tmp_path, 2) as second:
        assert {first, second} == {0, 1}

        def third():
            with spice.core(tmp_path, 2):
                taken.set()
        waiter = threading.Thread(target=third, daemon=True)
        waiter.start()
        assert not taken.wait(1.0)
    assert taken.wait(10.0)
    waiter.join()


def served_order(folder, waiting):
    """The order in which runs that start waiting for a held core, one after another, get it: waiting
    holds (label, bench start) pairs, None for this process's own bench start."""
    import threading
    order, threads = [], []

    def wait(label, start):
        with spice.core(folder, 1, start=start):
            order.append(label)

    with spice.core(folder, 1, start=1):
        for label, start in waiting:
            thread = threading.Thread(target=wait, args=(label, start), daemon=True)
            thread.start()
            thread.join(0.5)
            threads.append(thread)
        assert order == []
    for thread in threads:
        thread.join(10.0)
    return order


def test_core_goes_to_the_bench_that_started_first(tmp_path):
    assert served_order(tmp_path, [("younger", 300), ("older", 200)]) == ["older", "younger"]
    assert list((tmp_path / "waiting").glob("*")) == []


def test_a_yielding_bench_goes_after_a_younger_one(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.START_ENV, "5000000000000000")
    # set through monkeypatch, so that the mark yield_bench leaves is removed after the test
    monkeypatch.setenv(spice.YIELD_ENV, "0")
    spice.yield_bench()
    spice.yield_bench()
    assert spice.bench_start() == 5_000_000_000_000_000 + spice.YIELD_NS
    order = served_order(tmp_path, [("yielding", None), ("younger", 5_500_000_000_000_000)])
    assert order == ["younger", "yielding"]


def test_core_removes_marks_that_no_run_holds(tmp_path):
    (tmp_path / "waiting").mkdir()
    (tmp_path / "waiting" / f"{1:020d}-1-1-1").write_text("")
    with spice.core(tmp_path, 1, start=100) as index:
        assert index == 0
    assert list((tmp_path / "waiting").glob("*")) == []


def test_bench_start_is_kept_for_the_workers(monkeypatch):
    monkeypatch.setenv(spice.START_ENV, "1234")
    assert spice.bench_start() == 1234
    monkeypatch.delenv(spice.START_ENV)
    first = spice.bench_start()
    assert spice.bench_start() == first


def test_core_fails_without_its_folder(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(SimulationError):
        with spice.core(blocker / "cores", 2):
            pass


def test_max_step_is_a_fiftieth_of_the_period():
    assert float(spice.max_step(200e-12)) == pytest.approx(4e-12)
    assert float(spice.max_step(200e-12, 200)) == pytest.approx(1e-12)


@pytest.mark.parametrize("period", [0.0, -1e-12, float("nan"), float("inf")])
def test_max_step_refuses_a_bad_period(period):
    with pytest.raises(spice.SimulationError):
        spice.max_step(period)
