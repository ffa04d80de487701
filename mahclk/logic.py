"""Logic bench: the controller's cases and the bring-up program on Icarus with cocotb, closed around the plant."""

import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mahclk import loop, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "mahclk_ctrl"

# cases in eight simulations, two of them driven by the bring-up program, run side by side
GROUPS = [
    ["reset_fb_stopped", "cold_start_modes", "track_landing_low", "restart_calibration", "relock_bound"],
    ["cold_start_phases", "end_code_0", "end_code_63", "search_fail_slow", "search_fail_fast", "frequency_offset",
     "acquire_bound"],
    ["track_landing_high", "reference_stop", "reference_edges_repeated"],
    ["cycle_slip", "lead_after_lock", "slip_after_lock", "fb_alias", "mode_write_locked", "reference_edge_missing"],
    ["bringup_modes_tt", "bringup_search_fail", "bringup_mode_change"],
    ["bringup_modes_ss_hot", "bringup_acquire_fail", "bringup_reference_lost"],
    ["supply_step_locked", "supply_step_release", "slip_then_step", "stuck_control_drift"],
    ["supply_ripple", "supply_margin"],
]
CASES = [case for group in GROUPS for case in group]


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise BenchError(f"no RTL in {RTL}")
    return found


def read_verdicts(paths):
    """(passed, message) for every test case in cocotb's JUnit files."""
    verdicts = {}
    for path in paths:
        if not Path(path).exists():
            raise BenchError(f"{path} was not written: the simulation did not run")
        found = list(ElementTree.parse(path).getroot().iter("testcase"))
        if not found:
            raise BenchError(f"{path} holds no test case")
        for case in found:
            failures = [child for child in case if child.tag in ("failure", "error", "skipped")]
            message = failures[0].get("message", failures[0].tag) if failures else ""
            verdicts[case.get("name")] = (not failures, message)
    return verdicts


def read_records(paths):
    """The cases' own records, one JSON object a line."""
    records = {}
    for path in paths:
        if Path(path).exists():
            for line in Path(path).read_text().splitlines():
                if line.strip():
                    record = json.loads(line)
                    records[record["case"]] = record
    return records


def judge(verdicts, records):
    """A case passes only if the simulation passed it and it recorded a pass; a missing case fails."""
    results = {}
    for case in CASES:
        passed, message = verdicts.get(case, (False, "did not run"))
        record = records.get(case)
        if record is None:
            results[case] = (False, message or "recorded no result")
        elif not passed:
            results[case] = (False, record["note"] or message)
        else:
            results[case] = (bool(record["passed"]), record["note"])
    return results


def simulate(group, folder, target, environment=None):
    """One simulation of a group of cases on the built controller."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    records, results = folder / "cases.jsonl", folder / "results.xml"
    for stale in (records, results):
        if stale.exists():
            stale.unlink()
    pythonpath = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    get_runner("icarus").test(
        test_module="mahclk.logic_tb", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=group, build_dir=folder.parent / "sim_build",
        test_dir=folder, results_xml=str(results), log_file=folder / "sim.log", seed=1,
        extra_env={"MAHCLK_LOGIC_RESULTS": str(records), "MAHCLK_TRIM_TARGET": str(target),
                   "PYTHONPATH": pythonpath, **(environment or {})})
    return records, results


def build(folder, target):
    from cocotb_tools.runner import get_runner

    get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                               timescale=("1ns", "1ps"), parameters={"TRIM_TARGET": target},
                               log_file=folder / "build.log")


def build_bringup(folder):
    """The bring-up program, built by its own makefile into the run folder."""
    out = Path(folder) / "bringup"
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "bringup"), f"OUT={out}"], capture_output=True, text=True)
    program = out / "mahclk_bringup"
    if done.returncode != 0 or not program.exists():
        raise BenchError(f"the bring-up program did not build: {(done.stderr or done.stdout).strip()[-400:]}")
    return program


def cold_start(params_path, folder):
    """The controller's cold start at every M, closed around the loop model of one corner's
    parameters (a model bench run's params.json): (slowest time in us, its M, passed)."""
    params = json.loads(Path(params_path).read_text())
    corner = params.get("corner")
    if not corner:
        raise BenchError(f"{params_path} names no corner")
    folder = Path(folder)
    plant_folder = folder / "params"
    plant_folder.mkdir(parents=True, exist_ok=True)
    (plant_folder / f"{corner}.json").write_text(Path(params_path).read_text())
    target = loop.trim_target()
    build(folder, target)
    records, results = simulate(["cold_start_modes"], folder / "cold_start", target,
                                {"MAHCLK_PARAMS_DIR": str(plant_folder), "MAHCLK_CORNER": corner})
    verdict = read_verdicts([results]).get("cold_start_modes", (False, "did not run"))
    record = read_records([records]).get("cold_start_modes")
    if record is None or record["figures"].get("cold_start_us", -1) <= 0:
        raise BenchError("the cold start recorded no lock time" + (f" ({record['note']})" if record else ""))
    return record["figures"]["cold_start_us"], record["figures"]["cold_start_m"], verdict[0] and record["passed"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    target = loop.trim_target()
    began = time.time()
    build(folder, target)
    environment = {"MAHCLK_BRINGUP": str(build_bringup(folder))}

    # each simulation holds one of the machine's cores, as an ngspice run does, so that the groups
    # spread over the cores that the other benches leave idle
    def run(item):
        index, group = item
        with spice.core():
            return simulate(group, folder / f"group{index}", target, environment)

    with ThreadPoolExecutor(max_workers=min(len(GROUPS), spice.workers())) as pool:
        runs = list(pool.map(run, enumerate(GROUPS)))

    records = read_records([run[0] for run in runs])
    results = judge(read_verdicts([run[1] for run in runs]), records)
    for case, (passed, note) in results.items():
        print(f"case {case}: {'PASS' if passed else 'FAIL'}" + (f" ({note})" if note else ""))
    for case in CASES:
        for name, value in (records.get(case) or {}).get("figures", {}).items():
            print(f"  {case}: {name} {value:.4g}", file=sys.stderr)

    reset = records.get("reset_fb_stopped")
    if reset is None or "unknown_outputs" not in reset["figures"]:
        raise BenchError("the reset test did not report its unknown outputs")
    modes = records.get("cold_start_modes")
    print(f"trim_target = {target}")
    print(f"failures = {sum(1 for passed, _ in results.values() if not passed)}")
    print(f"unknown_outputs = {reset['figures']['unknown_outputs']}")
    if modes is not None and modes["figures"].get("cold_start_us", -1) > 0:
        print(f"cold_start_us = {modes['figures']['cold_start_us']:.3f}")
        print(f"cold_start_m = {modes['figures']['cold_start_m']}")
    relock = records.get("reference_edge_missing")
    if relock is not None and relock["figures"].get("slowest_relock_us", -1) > 0:
        print(f"relock_us = {relock['figures']['slowest_relock_us']:.3f}")
        print(f"relock_gated_us = {relock['figures']['longest_gated_us']:.3f}")
    steps = records.get("supply_step_locked")
    if steps is not None and steps["figures"].get("longest_outside", -1) >= 0:
        print(f"step_outside_cycles = {steps['figures']['longest_outside']}")
    margin = records.get("supply_margin")
    if margin is not None and margin["figures"].get("least_step_mv", -1) > 0:
        print(f"largest_step_mv = {margin['figures']['least_step_mv']}")
        print(f"largest_ripple_mv = {margin['figures']['least_ripple_mv']}")
    drift = records.get("stuck_control_drift")
    if drift is not None:
        gates = [value for name, value in drift["figures"].items() if name.endswith("_gated_after_cycles")]
        if gates:
            print(f"drift_gate_cycles = {max(gates)}")
    starts = [records[case]["figures"].get("slowest_us", -1) for case in ("bringup_modes_tt", "bringup_modes_ss_hot")
              if case in records]
    if starts and min(starts) > 0:
        print(f"bringup_start_us = {max(starts):.3f}")
    lost = records.get("bringup_reference_lost")
    if lost is not None and lost["figures"].get("relock_us", -1) > 0:
        print(f"bringup_relock_us = {lost['figures']['relock_us']:.3f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    spice.bench_main(main)
